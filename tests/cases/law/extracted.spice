* vtoi, extracted by Magic
.subckt vtoi VDD VSS IN FB S NG ID PB PC
X0 S r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.145
X1 ID NG S VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 r1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35
+ l=12.5
X3 NG VSS sky130_fd_pr__cap_mim_m3_1 l=21 w=21
C0 NG VSS 4.2f
.ends
