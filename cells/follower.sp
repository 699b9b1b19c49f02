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
* 4 x w=8 l=2 a side: 64 um2 for matching, wide enough for high gm/id at 9.5 nA
xin_0 mirror IN common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_1 mirror IN common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_2 mirror IN common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_3 mirror IN common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_0 OUT FB common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_1 OUT FB common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_2 OUT FB common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_3 OUT FB common common sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
* Each side is a series composite on one gate. The long bottom device sets the
* current and the matching, and the top device (100 times its W/L) holds both
* bottom drains near 0.11 V, so the 0.23 V output no longer unbalances the
* mirror. A plain mirror left 1.4 mV of systematic offset from drain bias alone.
xmirror_0 diode_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_1 sink_mid mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_top_0 mirror mirror diode_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirror_top_1 OUT mirror sink_mid VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* output capacitor
* 6 x 28.7 um square, 9.99 pF, the dominant pole
xcf_0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcf_5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* wire estimates
cw_common common VSS 5f
cw_tail_0 tail_0 VSS 1f
cw_tail_1 tail_1 VSS 1f
cw_mirror mirror VSS 3f
cw_diode_mid diode_mid VSS 1f
cw_sink_mid sink_mid VSS 1f
cw_pb PB VDD 2f
cw_pc PC VDD 2f
.ends follower
