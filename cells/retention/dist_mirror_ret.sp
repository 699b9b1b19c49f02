.subckt dist_mirror_ret VDD VSS PB IOUT0 IOUT1 IOUT2 IOUT3
* unit w=8 l=20 lvt, about 12 nA, with 640 um2 a branch for 1% sigma on each output
* the lvt bins stop at l = 20.2, so a longer unit has no model

* input diode, 4 units, carries i_r
xmin_0 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output 0, 4 units
xmout0_0 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout0_1 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout0_2 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout0_3 mout0 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcout0 IOUT0 PC mout0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output 1, 4 units
xmout1_0 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout1_1 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout1_2 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout1_3 mout1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcout1 IOUT1 PC mout1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output 2, 4 units
xmout2_0 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout2_1 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout2_2 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout2_3 mout2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcout2 IOUT2 PC mout2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output 3, 4 units
xmout3_0 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout3_1 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout3_2 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout3_3 mout3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcout3 IOUT3 PC mout3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias, 1 unit
xmpcs pcn PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4:1 nfet mirror, so the diode below draws a quarter unit
xmpcn_0 pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcn_1 pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcn_2 pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcn_3 pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpck PC pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, its vsg exceeds a cascode's by the outputs' vsd
xmpcd_0 pcd1 PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpcd_1 PC PC pcd1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* bypass to vdd, bottom plates on vdd
xcpb PB VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpc PC VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dist_mirror_ret
