* hints toward the started state of both self-biased loops, with the start-up released
.nodeset v(xdut.vref_core)=0.228 v(xdut.vb)=0.84 v(xdut.pgc)={vdd-0.74} v(xdut.s)=0.228 v(vref)=0.228
.nodeset v(xdut.xcore.a)=0.42 v(xdut.xcore.m67)=0.42
.nodeset v(xdut.pb)={vdd-1.0} v(xdut.pc)={vdd-1.12} v(xdut.ng)=0.7
.nodeset v(xdut.xmir.min)={vdd-0.18} v(xdut.xmir.mout0)={vdd-0.18} v(xdut.xmir.mout1)={vdd-0.18}
.nodeset v(xdut.xmir.mout2)={vdd-0.18} v(xdut.xmir.mout3)={vdd-0.18}
.nodeset v(xdut.xvi.cs)=1.1 v(xdut.xvi.tail)={vdd-0.18} v(xdut.xfol.common)=1.1
.nodeset v(xdut.xstart.dis)={vdd} v(xdut.xstart.y)=0 v(xdut.xstart.k)=0 v(xdut.xstart.vbn)=0
