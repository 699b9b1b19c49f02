.subckt vtoi VDD VSS IN FB S NG ID PB PC law=1
* 47.5 nA at 0.224 V and 27 C, in sixteen equal segments
* lseg allows for each segment's heads and end loss, 4.734 Mohm in all at tt
.param lseg=40.145

* tail, 2 units with cascodes
xmt_0 tail_0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_1 tail_1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct_0 cs PC tail_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct_1 cs PC tail_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 4/4 a side in two units for the centroid, well on the common source
xmina_0 da IN cs cs sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmina_1 da IN cs cs sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminb_0 NG FB cs cs sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminb_1 NG FB cs cs sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* end dummies share the outer drains, gates off on the well
xmind_0 da cs da cs sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmind_1 da cs da cs sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load, long and narrow so its vgs sits near ng and the systematic offset stays under 0.5 mV
* each side is two l = 8 halves in series, since w = 0.5 has no narrower unit to split into
xmlda_0 da da la VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlda_1 la da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmldb_0 NG da lb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmldb_1 lb da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* end dummies on the shared gate
xmldd_0 VSS da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmldd_1 VSS da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass device, vgs about 0.4 V below the input pair vsg
xmpass ID NG S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* resistor
* ngspice ignores the card's tc1 and tc2 on the behavioural body resistor, so every instance
* passes law, the card's body factor at tj (junction temperature in C), and it scales the length
xr_0 S r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_1 r1 r2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_2 r2 r3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_3 r3 r4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_4 r4 r5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_5 r5 r6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_6 r6 r7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_7 r7 r8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_8 r8 r9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_9 r9 r10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_10 r10 r11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_11 r11 r12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_12 r12 r13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_13 r13 r14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_14 r14 r15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}
xr_15 r15 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={lseg*law}

* dominant pole, unity gain near 20 kHz
xcc NG VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends vtoi
