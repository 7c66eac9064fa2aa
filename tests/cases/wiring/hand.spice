* Hand-made cell for the pair capacitance measurement
* Y   = 0.5 + 1.0 + 0.2 fF = 1.7 fF, to VBP 0.5 fF
* Y_N = 0.2 + 0.1 + 0.9 fF = 1.2 fF, to VBN 0.1 fF; pair ratio 1.7 / 1.2 = 1.417
* A   = 1.0 + 0.31 fF = 1.31 fF, to VBN 0.31 fF (just past 0.3 fF)
* A_N = 1.1 fF; pair ratio 1.31 / 1.1 = 1.191 (just inside 1.20)
.subckt hand A A_N Y Y_N VDD VSS VBN VBP
X0 Y_N A s1 VSS sg13_hv_nmos w=1.6u l=0.45u
X1 Y A_N s1 VSS sg13_hv_nmos w=1.6u l=0.45u
C0 Y VBP 0.5f
C1 Y VSS 1.0f
C2 Y Y_N 2e-16
C3 Y_N VBN 0.1f
C4 Y_N VSS 9e-16
C5 A VSS 1.0f
C6 A VBN 0.31f
C7 A_N VSS 1.1f
C8 VBN VSS 5f
.ends hand
