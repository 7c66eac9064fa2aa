* A capacitor whose value is not a number
.subckt garbled_value A A_N Y Y_N VDD VSS VBN VBP
C0 Y VSS 1.0f
C1 Y_N VSS 1,0f
C2 A VSS 1.0f
C3 A_N VSS 1.0f
.ends garbled_value
