* flat macro: pb carries 30 fF in all, 2 fF of it to vref_core; vref_core 5 fF more to VSS
.subckt majolica_bias VDD VSS VREF
C0 pb VSS 20f
C1 pb VDD 8e-15
C2 pb vref_core 2f
C3 vref_core VSS 5f
.ends
