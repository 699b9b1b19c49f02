* unity-gain vref follower
.subckt follower VDD VSS IN OUT FB PB PC

* tail
* 2 units, 19 nA
xtail_0 tail_0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_1 tail_1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* distribution cascodes
xcascode_0 common PC tail_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_1 common PC tail_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 8 x w=20 l=2.5 a side: 400 um2 at gm/id near 27, for offset
* the pair's 0.75 pF also couples VREF_CORE to common above a few hundred hertz and
* costs phase margin at ss_cold, so it is not made larger, and lengths of 5 um and up
* raise the systematic offset through the drain conductance of this model.
xin_0 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_1 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_2 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_3 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_4 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_5 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_6 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_7 mirror IN common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_0 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_1 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_2 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_3 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_4 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_5 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_6 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfb_7 OUT FB common common sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
* each side is a series composite on one gate, the long bottom devices set the
* current and the matching, and the top devices (125 times their W/L) hold both
* bottom drains near 0.11 V, so the 0.22 V output no longer unbalances the mirror
* bottom and top share the output voltage and the split moves with temperature,
* which leaves each about 0.1 V at the corner ends. Retune the top width if VREF moves.
* 4 x w=4 l=20 a side: 320 um2 for matching, l at the model's limit
xdiode_0 diode_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_1 diode_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_2 diode_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_3 diode_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_0 sink_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_1 sink_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_2 sink_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_3 sink_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 x w=25 l=1 a side, sets the bottom drains
xdiode_top_0 mirror mirror diode_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdiode_top_1 mirror mirror diode_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdiode_top_2 mirror mirror diode_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdiode_top_3 mirror mirror diode_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsink_top_0 OUT mirror sink_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsink_top_1 OUT mirror sink_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsink_top_2 OUT mirror sink_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsink_top_3 OUT mirror sink_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* output capacitor
* 6 x 28.7 um square, 9.99 pF, the dominant pole
xcf_0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

.ends follower
