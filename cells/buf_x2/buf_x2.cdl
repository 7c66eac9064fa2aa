.SUBCKT buf_x2 A A_N Y Y_N VDD VSS VBN VBP
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B VBN:I VBP:I
* OUTPUT SECTION
XPS1 Y VBP VDD VDD sg13_hv_pmos w=2.25u l=1u m=2
XPS2 Y_N VBP VDD VDD sg13_hv_pmos w=2.25u l=1u m=2
XPL1 VSS VSS Y VDD sg13_hv_pmos w=0.5u l=0.6u m=2
XPL2 VSS VSS Y_N VDD sg13_hv_pmos w=0.5u l=0.6u m=2
* LOGIC TREE
XNA Y_N A S1 VSS sg13_hv_nmos w=1.6u l=0.45u m=4
XNAN Y A_N S1 VSS sg13_hv_nmos w=1.6u l=0.45u m=4
XNT S1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u m=2
.ENDS
