* The cells of bench noise
* ref_core with its devices named as in an extraction
.subckt ref_core VDD VSS VREF_CORE PGC VB
X1 VREF_CORE VREF_CORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.6 pd=20.72 as=3.6 ps=20.72 w=10 l=0.5
X32 a VSS VREF_CORE VSS sky130_fd_pr__nfet_03v3_nvt ad=3.6 pd=20.72 as=3.6 ps=20.72 w=10 l=0.8
.ends
.subckt vtoi VDD VSS IN FB S NG ID PB PC
.param lseg=160.5
xmpass ID NG S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr_0 S VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*(1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25))}
.ends vtoi
