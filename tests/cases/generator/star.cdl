.SUBCKT star A B C P Q R VDD VSS VBN VBP
XN1 P A N VSS sg13_hv_nmos w=1.6u l=0.45u
XN2 Q B N VSS sg13_hv_nmos w=1.6u l=0.45u
XN3 R C N VSS sg13_hv_nmos w=1.6u l=0.45u
.ENDS
