* A cell without a differential pair
.subckt no_pair VDD VSS VBN VBP
C0 VBN VSS 1.0f
.ends no_pair
