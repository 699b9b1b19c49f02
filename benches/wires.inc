* estimated top wiring from the floorplan, for runs of the schematic top only (--at wires=1),
* since the extracted macro carries its own
* floorplan sketch (um): follower 125 x 110 on the left; startup 122 x 75 to its right, with
* ref_core 37 x 26 and vtoi 54 x 50 below it; dist_mirror 99 x 26 along the bottom.
* lengths: vref_core 150 (core to follower, v-to-i and sense, with no vdd metal beside it),
* pgc and vb 50 (core to start-up), s 70, pb 270 (v-to-i to mirror, follower tails and kick),
* pc 200, ng 10; minimum-width met2 over substrate is 0.08 fF/um (the kit's magic tech file)
.param wires=0
cw_vref_core xdut.vref_core 0 {wires*12f}
cw_pgc xdut.pgc 0 {wires*4f}
cw_vb xdut.vb 0 {wires*4f}
cw_s xdut.s 0 {wires*5.6f}
cw_pb xdut.pb 0 {wires*21.6f}
cw_pc xdut.pc 0 {wires*16f}
cw_ng xdut.ng 0 {wires*0.8f}
