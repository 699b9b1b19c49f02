* run at tt, 1.8 V, 27 C
.param vdd=1.8
.include cells.spice
.subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3
xcore VDD VSS vref_core pgc vb ref_core
xvi VDD VSS vref_core s s ng pb pb pc vtoi
.ends majolica_bias
vrail rail 0 dc {vdd} ac 1
rrail rail rail_l 10
lrail rail_l vdd 1n
xdut vdd 0 vref iout0 iout1 iout2 iout3 majolica_bias
vout0 iout0 iout0_d 0
xload0 iout0_d iout0_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.end
