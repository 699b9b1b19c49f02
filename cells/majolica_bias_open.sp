* majolica-bias top with both feedback ties opened on pins, for the loop-gain benches
.subckt majolica_bias_open VDD VSS VREF FB_FOLLOWER S FB_VTOI IOUT0 IOUT1 IOUT2 IOUT3 law=1
xcore VDD VSS vref_core pgc vb ref_core
xstart VDD VSS vref_core pgc vb pb S startup
xfol VDD VSS vref_core VREF FB_FOLLOWER pb pc follower
xvi VDD VSS vref_core FB_VTOI S ng pb pb pc vtoi law={law}
xmir VDD VSS pb pb pc IOUT0 IOUT1 IOUT2 IOUT3 dist_mirror
.ends majolica_bias_open
