.SUBCKT and2_x1 A A_N B B_N Y Y_N VDD VSS VBN VBP
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B VBN:I VBP:I
* OUTPUT SECTION
XPS1 Y VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPS2 Y_N VBP VDD VDD sg13_hv_pmos w=2.25u l=1u
XPL1 VSS VSS Y VDD sg13_hv_pmos w=0.5u l=0.6u
XPL2 VSS VSS Y_N VDD sg13_hv_pmos w=0.5u l=0.6u
* LEVEL 2
XNA Y_N A N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
XNAN Y A_N N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
* LEVEL 1
XNB N2 B N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
XNBN Y B_N N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
* EVEN LOAD: held off, drains on Y_N that mirror those of XNBN on Y, so that both outputs carry the same load
XNDB Y_N VSS N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3
* TAIL
XNT N1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
.ENDS
