* majolica-bias iout0 held from 0.2 to 1.4 V, schematic top around the drawn block
.include $ROOT/cells/majolica_bias.sp
.include $ROOT/benches/compliance.sp
