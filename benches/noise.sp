* majolica-bias output noise at vref and at an output's load, 1 Hz to 10 MHz
.include $ROOT/benches/loads.inc
.include $ROOT/benches/wires.inc

vrail rail 0 dc {vdd} ac 1
rrail rail rail_l 10
lrail rail_l vdd 1n
xdut vdd 0 vref iout0 iout1 iout2 iout3 majolica_bias law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}
vout0 iout0 iout0_d 0
xload0 iout0_d iout0_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ngspice refuses .noise under KLU, so the solver is held at Sparse
.option sparse

.control
* operating point from a power-up of the whole circuit, so only a working start-up gives one
optran 0 0 0 10u 4m 0
op
echo op_vref_core = $&v(xdut.vref_core)
echo op_vref = $&v(vref)
echo op_s = $&v(xdut.s)
echo op_iout0 = $&i(vout0)
echo op_iout1 = $&@m.xload1.msky130_fd_pr__nfet_01v8[id]
echo op_iout2 = $&@m.xload2.msky130_fd_pr__nfet_01v8[id]
echo op_iout3 = $&@m.xload3.msky130_fd_pr__nfet_01v8[id]

* squared densities and totals, so a device's negative noise keeps its sign
set sqrnoise

* vref, with every device's integrated share
noise v(vref) vrail dec 20 1 10meg 1
setplot noise1
wrdata noise_vref.dat onoise_spectrum
setplot noise2
print all > noise_vref_shares.txt

* the v-to-i's resistor sets the output currents, so its noise is read at iout0's load
noise v(iout0_d) vrail dec 20 1 10meg 1
setplot noise3
wrdata noise_iout0.dat onoise_spectrum
setplot noise4
print all > noise_iout0_shares.txt
.endc
.end
