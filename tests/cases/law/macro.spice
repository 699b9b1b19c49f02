* majolica_bias, flat
.subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3
X0 xvi_s xvi_r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.145
X1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
.ends
