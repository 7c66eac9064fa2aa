.SUBCKT tap VDD VSS VBN VBP
*.PININFO VDD:B VSS:B VBN:I VBP:I
XCN VSS VBN VSS VSS sg13_hv_nmos w=1.6u l=2u
XCP VDD VBP VDD VDD sg13_hv_pmos w=2.25u l=2u
.ENDS
