.SUBCKT fscl2cmos A A_N Y VDD VSS VBN VBP
*.PININFO A:I A_N:I Y:O VDD:B VSS:B VBN:I VBP:I
* INPUT PAIR
XNA P2 A S1 VSS sg13_hv_nmos w=1.6u l=0.45u m=2
XNAN P1 A_N S1 VSS sg13_hv_nmos w=1.6u l=0.45u m=2
XNT S1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
* PULL-UP MIRROR
XPD1 P1 P1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XPU Z P1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
* MATCHING LEG
XPM N2 P1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XNM N2 N2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* PULL-DOWN MIRROR
XPD2 P2 P2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XPF N1 P2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XND N1 N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XNDN Z N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* OUTPUT INVERTER
XIP Y Z VDD VDD sg13_hv_pmos w=2u l=0.4u
XIN Y Z VSS VSS sg13_hv_nmos w=1u l=0.45u
.ENDS
