* majolica-bias top
.subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3
xcore VDD VSS vref_core pgc vb ref_core
xstart VDD VSS vref_core pgc vb pb s startup
xfol VDD VSS vref_core VREF VREF pb pc follower
* the distribution input diode closes here: the pass device's drain, id, is pb
* law is the resistor card's body factor at tj, which ngspice drops from the card itself
xvi VDD VSS vref_core s s ng pb pb pc vtoi law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}
xmir VDD VSS pb pb pc IOUT0 IOUT1 IOUT2 IOUT3 dist_mirror

* wire loads between blocks, until the top is drawn
* floorplan sketch (um): follower 125 x 110 on the left; startup 122 x 75 to its right, with
* ref_core 37 x 26 and vtoi 54 x 50 below it; dist_mirror 99 x 26 along the bottom.
* lengths: vref_core 150 (core to follower, v-to-i and sense, with no vdd metal beside it),
* pgc and vb 50 (core to start-up), s 70, pb 270 (v-to-i to mirror, follower tails and kick),
* pc 200, ng 10; minimum-width met2 over substrate is 0.08 fF/um (the kit's magic tech file)
cw_vref_core vref_core VSS 12f
cw_pgc pgc VSS 4f
cw_vb vb VSS 4f
cw_s s VSS 5.6f
cw_pb pb VSS 21.6f
cw_pc pc VSS 16f
cw_ng ng VSS 0.8f
.ends majolica_bias
