.SUBCKT fill_2 VDD VSS VBN VBP
*.PININFO VDD:B VSS:B VBN:I VBP:I
.ENDS
