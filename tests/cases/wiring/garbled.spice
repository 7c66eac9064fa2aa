* A capacitor line with its value cut off
.subckt garbled A A_N Y Y_N VDD VSS VBN VBP
C0 Y VSS 1.0f
C1 Y_N VSS
C2 A VSS 1.0f
C3 A_N VSS 1.0f
.ends garbled
