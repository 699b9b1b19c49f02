.subckt dist_mirror VDD VSS ID PB PC IOUT0 IOUT1 IOUT2 IOUT3

* input, 4 units with cascodes, carries i_r
* four units of w = 2.5 a branch rather than five of w = 2, because an even count
* lets the abcde edcba row give every branch the input's centroid
xmin_0 min PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmin_1 min PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmin_2 min PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmin_3 min PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcin_0 ID PC min VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcin_1 ID PC min VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcin_2 ID PC min VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcin_3 ID PC min VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* the input diode closes at the top, where id and pb are one net

* output 0, 4 units, 1:1 with the input
xmout0_0 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout0_1 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout0_2 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout0_3 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout0_0 IOUT0 PC mout0 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout0_1 IOUT0 PC mout0 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout0_2 IOUT0 PC mout0 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout0_3 IOUT0 PC mout0 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output 1, 4 units, 1:1 with the input
xmout1_0 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout1_1 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout1_2 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout1_3 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout1_0 IOUT1 PC mout1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout1_1 IOUT1 PC mout1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout1_2 IOUT1 PC mout1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout1_3 IOUT1 PC mout1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output 2, 4 units, 1:1 with the input
xmout2_0 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout2_1 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout2_2 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout2_3 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout2_0 IOUT2 PC mout2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout2_1 IOUT2 PC mout2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout2_2 IOUT2 PC mout2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout2_3 IOUT2 PC mout2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output 3, 4 units, 1:1 with the input
xmout3_0 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout3_1 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout3_2 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmout3_3 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout3_0 IOUT3 PC mout3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout3_1 IOUT3 PC mout3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout3_2 IOUT3 PC mout3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcout3_3 IOUT3 PC mout3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cascode bias, 1 unit sourced and sunk again through the long diode
* the source unit has no cascode, so a pull on pb alone starts pc
xmpcs pcn PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 nfet mirror
xmpcn pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpck PC pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w/l about 1/140 of a cascode, for a unit vsd of 0.15 to 0.24 V over corners
* split in three because the pfet bins stop at l = 20, so the upper two run in triode
* w = 0.5, since the w = 0.42, l = 20 bin has a negative pclm at ss and stops the simulation
xmpcd_0 pcd1 PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpcd_1 pcd2 PC pcd1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpcd_2 PC PC pcd2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bypass to vdd, about 0.2 pF each, bottom plates on vdd
xcpb PB VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpc PC VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dist_mirror
