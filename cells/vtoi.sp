.subckt vtoi VDD VSS IN FB S NG ID PB PC
* 47.5 nA at 0.224 V and 27 C, in four equal segments
.param lseg=160.5

* tail, 2 units with cascodes
xmt_0 tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_1 tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct_0 cs PC tail VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct_1 cs PC tail VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 4/4 for matching, well on the common source
xmina da IN cs cs sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminb NG FB cs cs sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load, long and narrow so its vgs sits near ng and the systematic offset stays under 0.5 mV
xmlda da da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmldb NG da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass device, vgs about 0.4 V below the input pair vsg
xmpass ID NG S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* resistor
* ngspice ignores the card's tc1 and tc2 on the behavioural body resistor, so the
* same polynomial scales the drawn length, with tj (junction temperature in C) set by the bench
xr_0 S r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*(1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2)}
xr_1 r1 r2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*(1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2)}
xr_2 r2 r3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*(1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2)}
xr_3 r3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*(1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2)}

* dominant pole, unity gain near 20 kHz
xcc NG VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* wire estimates
cw_tail tail VDD 1f
cw_cs cs VSS 2f
cw_da da VSS 2f
cw_ng NG VSS 3f
cw_s S VSS 3f
cw_r1 r1 VSS 1f
cw_r2 r2 VSS 1f
cw_r3 r3 VSS 1f
.ends vtoi
