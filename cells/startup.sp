* diode-stack start-up, released on the pair current and on the v-to-i's regulated node
.subckt startup VDD VSS VREF_CORE PGC PB SC S

* stack: pmos diode, disable switch, natives over thick-oxide diodes
* the natives and their diodes replicate the core pair, so the stack current
* tracks the pair current over process and temperature (about 5 x)
xmsp_0 g1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsp_1 g1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsd t2 DIS g1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn_0 t2 VSS K VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsn_1 t2 VSS K VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsn_2 t2 VSS K VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsn_3 t2 VSS K VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsk_0 K K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsk_1 K K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsk_2 K K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsk_3 K K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsk_4 K K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* kicks, stack copies whose sources ride on the nodes they start
* each fades by about 700 x once its loop is up, so a late release leaves vref_core and iout alone
xmkc_0 PGC K VREF_CORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkc_1 PGC K VREF_CORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkc_2 PGC K VREF_CORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkc_3 PGC K VREF_CORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkc_4 PGC K VREF_CORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkb_0 PB K S VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkb_1 PB K S VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmkb_2 PB K S VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* sense: y falls once the pair current and s are both up
* y's pull-up is 1/512 of the stack, so the chain wins at about a tenth of its final current
xmsy Y g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss_0 Y S SC VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss_1 Y S SC VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* release latch: dis is held low by a stack copy until y falls
xmdu DIS Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd DIS K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-on state: y rides up with the rail while dis stays down, so every rising
* edge of the rail, the first one and the one after a brown-out, re-arms the kick
xcy VDD Y sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdis DIS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire estimates
cw_g1 g1 VDD 2f
cw_t2 t2 VSS 2f
cw_k K VSS 4f
cw_y Y VSS 2f
cw_dis DIS VSS 1f
.ends startup
