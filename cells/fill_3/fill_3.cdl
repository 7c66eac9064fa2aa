.SUBCKT fill_3 VDD VSS VBN VBP
*.PININFO VDD:B VSS:B VBN:I VBP:I
.ENDS
