* deck that reads the top from its schematic file
.include $ROOT/cells/majolica_bias.sp
.include $ROOT/benches/loads.inc
xdut vdd 0 vref iout0 iout1 iout2 iout3 majolica_bias
.end
