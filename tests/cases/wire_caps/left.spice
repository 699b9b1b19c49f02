* left block: its two ports both on pb, 3 fF between them that the macro joins
.subckt left VDD VSS P Q
C0 P VSS 4f
C1 Q VSS 1f
C2 P Q 3f
.ends
