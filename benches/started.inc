* hints toward the started state of both self-biased loops
.nodeset v(xdut.vref_core)=0.228 v(xdut.vb)=0.84 v(xdut.pgc)={vdd-0.74}
.nodeset v(xdut.s)=0.228 v(vref)=0.228
