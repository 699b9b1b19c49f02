* majolica-bias top
.subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3 law=1
xcore VDD VSS vref_core pgc vb ref_core
xstart VDD VSS vref_core pgc vb pb s startup
xfol VDD VSS vref_core VREF VREF pb pc follower
* the distribution input diode closes here: the pass device's drain, id, is pb
* law is the resistor card's body factor at tj, which ngspice drops from the card itself;
* the benches pass it on the top's instance, so the drawn macro keeps plain sizes
xvi VDD VSS vref_core s s ng pb pb pc vtoi law={law}
xmir VDD VSS pb pb pc IOUT0 IOUT1 IOUT2 IOUT3 dist_mirror
.ends majolica_bias
