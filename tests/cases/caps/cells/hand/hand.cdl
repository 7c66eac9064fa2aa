.SUBCKT hand A A_N Y Y_N VDD VSS VBN VBP
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B VBN:I VBP:I
.ENDS
