* Y_N has no capacitor
.subckt missing_net A A_N Y Y_N VDD VSS VBN VBP
C0 Y VSS 1.0f
C1 A VSS 1.0f
C2 A_N VSS 1.0f
.ends missing_net
