* One pair just past each aim, one just inside
* A: 1.21 fF against A_N 1.0 fF, ratio 1.21; A to VBP 0.30 fF
* Y: 1.19 fF against Y_N 1.0 fF, ratio 1.19; Y to VBN 0.301 fF
.subckt limits A A_N Y Y_N VDD VSS VBN VBP
C0 A VSS 0.91f
C1 A VBP 0.30f
C2 A_N VSS 1.0f
C3 Y VSS 0.889f
C4 Y VBN 0.301f
C5 Y_N VSS 1.0f
.ends limits
