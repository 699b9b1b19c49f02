* majolica-bias retention variant top
.subckt majolica_bias_ret VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS vref_core pgc vb ref_core_ret
xstart VDD VSS vref_core pgc vb pb s startup_ret
xfol VDD VSS vref_core VREF VREF pb follower_ret
* the mirror's input diode is pb itself, so the pass device's drain ties there
* law is the resistor card's body factor at tj, which ngspice drops from the card itself
xvi VDD VSS vref_core s s ng pb pb TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vtoi_ret law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}
xmir VDD VSS pb IOUT0 IOUT1 IOUT2 IOUT3 dist_mirror_ret

* wire loads between blocks, taken over from the main top's floorplan sketch until this top is drawn
cw_vref_core vref_core VSS 12f
cw_pgc pgc VSS 4f
cw_vb vb VSS 4f
cw_s s VSS 5.6f
cw_pb pb VSS 21.6f
cw_ng ng VSS 0.8f
.ends majolica_bias_ret
