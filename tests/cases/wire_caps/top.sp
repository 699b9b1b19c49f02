.subckt majolica_bias VDD VSS VREF
xa VDD VSS pb pb left
xb VDD VSS vref_core pb right law={law}
.ends
