.SUBCKT shared A B Y Z VDD VSS VBN VBP
XN1 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u
XN2 Z B VSS VSS sg13_hv_nmos w=1.6u l=0.45u
.ENDS
