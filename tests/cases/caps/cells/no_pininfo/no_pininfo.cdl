.SUBCKT no_pininfo A A_N Y Y_N VDD VSS VBN VBP
.ENDS
