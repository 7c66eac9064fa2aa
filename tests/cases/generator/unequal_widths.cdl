.SUBCKT two A B Y Z VDD VSS VBN VBP
XN1 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u
XN2 Z B Y VSS sg13_hv_nmos w=1u l=0.45u
.ENDS
