* majolica-bias power-up at 100 us ramp, schematic top around the drawn block
.include $ROOT/cells/majolica_bias.sp
.include $ROOT/benches/top.sp
