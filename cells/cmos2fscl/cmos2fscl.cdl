.SUBCKT cmos2fscl A Y Y_N VDD VSS VBN VBP
*.PININFO A:I Y:O Y_N:O VDD:B VSS:B VBN:I VBP:I
* OUTPUT SECTION
XPS1 Y VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPS2 Y_N VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPL1 VSS VSS Y VDD sg13_hv_pmos w=0.5u l=0.6u
XPL2 VSS VSS Y_N VDD sg13_hv_pmos w=0.5u l=0.6u
* REFERENCE DIVIDER
XPD REF REF VDD VDD sg13_hv_pmos w=1.2u l=2u
XND REF REF VSS VSS sg13_hv_nmos w=0.3u l=2u
* LOGIC TREE
XNA Y_N A S1 VSS sg13_hv_nmos w=0.5u l=0.45u
XNR Y REF S1 VSS sg13_hv_nmos w=1.6u l=0.45u m=4
XNT S1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
.ENDS
