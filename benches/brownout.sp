* majolica-bias brown-out from the supply to 0.6 V for 200 us and back
.include $ROOT/benches/loads.inc
.include $ROOT/benches/wires.inc

* power-up, then the dip with 10 us edges
.param tdip=3m vdip=0.6 tlow=200u tedge=10u
vrail rail 0 pwl(0 0 100u {vdd} {tdip} {vdd} {tdip + tedge} {vdip} {tdip + tedge + tlow} {vdip} {tdip + 2*tedge + tlow} {vdd})
rrail rail rail_l 10
lrail rail_l vdd 1n

xdut vdd 0 vref iout0 iout1 iout2 iout3 majolica_bias law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}
vout0 iout0 iout0_d 0
xload0 iout0_d iout0_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.tran 2u {tdip + 2*tedge + tlow + 3m} 0 5u

* operating point at the end, for the started guard
.meas tran op_vref_core find v(xdut.vref_core) at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_vref find v(vref) at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_iout0 find i(vout0) at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_iout1 find @m.xload1.msky130_fd_pr__nfet_01v8[id] at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_iout2 find @m.xload2.msky130_fd_pr__nfet_01v8[id] at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_iout3 find @m.xload3.msky130_fd_pr__nfet_01v8[id] at={tdip + 2*tedge + tlow + 2.9m}

* start-up state at the end: dis high opens the stack, whose diodes hold k
.meas tran op_dis find v(xdut.xstart.dis) at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_k find v(xdut.xstart.k) at={tdip + 2*tedge + tlow + 2.9m}
.meas tran op_vdd find v(vdd) at={tdip + 2*tedge + tlow + 2.9m}

.control
save v(vdd) v(vref) v(xdut.vref_core) v(xdut.s) v(xdut.xstart.dis) v(xdut.xstart.k) i(vout0)
+ @m.xload1.msky130_fd_pr__nfet_01v8[id] @m.xload2.msky130_fd_pr__nfet_01v8[id] @m.xload3.msky130_fd_pr__nfet_01v8[id]
run
wrdata brownout.dat v(vdd) v(vref) v(xdut.vref_core) v(xdut.s) v(xdut.xstart.dis)
.endc
.end
