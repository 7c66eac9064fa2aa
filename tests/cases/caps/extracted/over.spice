* a pair of outputs that follow A through 10k each, with 11.05f on Y and 10f on Y_N
.subckt over A A_N Y Y_N VDD VSS VBN VBP
BY YD VSS v = V(A) > V(A_N) ? 2.3 : 1.65
BYN YND VSS v = V(A) > V(A_N) ? 1.65 : 2.3
RY YD Y 10k
RYN YND Y_N 10k
CY Y VSS 11.05f
CYN Y_N VSS 10f
.ends
