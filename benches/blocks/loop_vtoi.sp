* majolica-bias v-to-i loop gain, broken at fb, schematic top around the drawn block
.include $ROOT/cells/majolica_bias_open.sp
.include $ROOT/benches/loop_vtoi.sp
