* majolica-bias vref from 0 to 70 C, schematic top around the drawn block
.include $ROOT/cells/majolica_bias.sp
.include $ROOT/benches/tc.sp
