.SUBCKT tie Y Y_N VDD VSS VBN VBP
*.PININFO Y:O Y_N:O VDD:B VSS:B VBN:I VBP:I
* OUTPUT SECTION
XPS1 Y VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPS2 Y_N VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPL1 VSS VSS Y VDD sg13_hv_pmos w=0.5u l=0.6u
XPL2 VSS VSS Y_N VDD sg13_hv_pmos w=0.5u l=0.6u
* FIXED TAIL
* The unit tail pulls its current from Y_N alone, so Y sits at VH and Y_N at VL as in every logic cell.
XNT Y_N VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
.ENDS
