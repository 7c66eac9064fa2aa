.SUBCKT and3_x1 A A_N B B_N C C_N Y Y_N VDD VSS VBN VBP
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O VDD:B VSS:B VBN:I VBP:I
* OUTPUT SECTION
XPS1 Y VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPS2 Y_N VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPL1 VSS VSS Y VDD sg13_hv_pmos w=0.5u l=0.6u
XPL2 VSS VSS Y_N VDD sg13_hv_pmos w=0.5u l=0.6u
* LEVEL 3
XNA Y_N A N3 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
XNAN Y A_N N3 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
* LEVEL 2
XNB N3 B N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
XNBN Y B_N N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
* LEVEL 1
XNC N2 C N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
XNCN Y C_N N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
* EVEN LOAD: a gate on Y_N for the drains of XNBN and XNCN on Y, so that both outputs carry the same load
XPCY VDD Y_N VDD VDD sg13_hv_pmos w=1.0u l=1.1u
* TAIL
XNT N1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
.ENDS
