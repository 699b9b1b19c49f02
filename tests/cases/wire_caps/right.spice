.subckt right VDD VSS IN B
C0 B VDD 6f
C1 IN VSS 1f
.ends
