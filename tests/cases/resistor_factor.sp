vtoi resistor against its forced node, pass device and amplifier held off
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include KIT/continuous/parameters_fet_tt.spice
.include KIT/continuous/parameters_res_RES.spice
.include KIT/continuous/parameters_cap_nom.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_fet.spice
.include KIT/continuous/models_resistors.spice
.include KIT/continuous/models_capacitors.spice
.include ROOT/cells/vtoi.sp
.option num_threads=1 reltol=1e-5 abstol=1e-15 gmin=1e-15
.temp 27
.param tj=TJ

vdd vdd 0 1.8
vs s 0 0.228
vng ng 0 0
vpb pb 0 1.8
xvi vdd 0 vdd s s ng id pb pb vtoi law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}
vid id 0 1.0

.control
op
let resistance = 0.228 / -i(vs)
echo resistance = $&resistance
.endc
.end
