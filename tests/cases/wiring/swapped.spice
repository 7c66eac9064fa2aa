* The hand-made cell with the two nets of each pair swapped: the same ratios
.subckt swapped A A_N Y Y_N VDD VSS VBN VBP
C0 Y_N VBP 0.5f
C1 Y_N VSS 1.0f
C2 Y Y_N 2e-16
C3 Y VBN 0.1f
C4 Y VSS 9e-16
C5 A_N VSS 1.0f
C6 A_N VBN 0.31f
C7 A VSS 1.1f
.ends swapped
