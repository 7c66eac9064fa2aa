restore: DC transfer of buf_x1, buf_x2, and2_x1 and and3_x1, the two states of cmos2fscl, the tie, and the operating swings

* BIAS FIXTURE
vbias_supply BIAS_VDD 0 {vdd}
iref BIAS_VDD VBN 20u
xbn VBN VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xleg VBP VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xbp VBP VBP BIAS_VDD BIAS_VDD sg13_hv_pmos w=2u l=1u

* SUPPLIES
vsupply VDD 0 {vdd}
vground VSS 0 0

* DEVICE UNDER TEST
xdut A A_N Y Y_N VDD VSS VBN VBP buf_x1
xload Y Y_N LOAD_Y LOAD_Y_N VDD VSS VBN VBP buf_x1

* REFERENCE LEVELS
vref_a REF_A 0 2.30
vref_a_n REF_A_N 0 1.65
xreference REF_A REF_A_N VH VL VDD VSS VBN VBP buf_x1

* STIMULUS
* The pair is driven about the common mode of the reference's levels, so that the sweep follows the corner.
vid ID 0 0
bdrive_a A 0 v='(V(VH) + V(VL))/2 + V(ID)/2'
bdrive_a_n A_N 0 v='(V(VH) + V(VL))/2 - V(ID)/2'

* AND2_X1 UNDER TEST
* Each copy has one pair on the swept nets A, A_N and the other on the reference's levels. xand2_a and xand2_b
* sweep A and B with the other input high, so that the swept pair steers, and xand2_off sweeps A with B low to
* reach the state A = B = 0. Cells are added after the buf_x1 groups, so that those keep their mismatch draws.
xand2_a A A_N VH VL AND2_A_Y AND2_A_Y_N VDD VSS VBN VBP and2_x1
xand2_a_load AND2_A_Y AND2_A_Y_N AND2_A_LOAD AND2_A_LOAD_N VDD VSS VBN VBP buf_x1
xand2_b VH VL A A_N AND2_B_Y AND2_B_Y_N VDD VSS VBN VBP and2_x1
xand2_b_load AND2_B_Y AND2_B_Y_N AND2_B_LOAD AND2_B_LOAD_N VDD VSS VBN VBP buf_x1
xand2_off A A_N VL VH AND2_OFF_Y AND2_OFF_Y_N VDD VSS VBN VBP and2_x1
xand2_off_load AND2_OFF_Y AND2_OFF_Y_N AND2_OFF_LOAD AND2_OFF_LOAD_N VDD VSS VBN VBP buf_x1

* CMOS2FSCL UNDER TEST
* A has no FSCL pair to sweep, so a second DC analysis sets it to 0 V and to vdd. During the sweep of VID it
* rests at 0 V.
vcmos2fscl_state CMOS2FSCL_STATE 0 0
bcmos2fscl_a CMOS2FSCL_A 0 v='{vdd}*V(CMOS2FSCL_STATE)'
xcmos2fscl CMOS2FSCL_A CMOS2FSCL_Y CMOS2FSCL_Y_N VDD VSS VBN VBP cmos2fscl
xcmos2fscl_load CMOS2FSCL_Y CMOS2FSCL_Y_N CMOS2FSCL_LOAD CMOS2FSCL_LOAD_N VDD VSS VBN VBP buf_x1

* BUF_X2 UNDER TEST
xbuf_x2 A A_N BUF_X2_Y BUF_X2_Y_N VDD VSS VBN VBP buf_x2
xbuf_x2_load BUF_X2_Y BUF_X2_Y_N BUF_X2_LOAD BUF_X2_LOAD_N VDD VSS VBN VBP buf_x1

* TIE UNDER TEST
* The tie holds B of an and2_x1 high while A is swept, so its swing is the one that a pair input sees, and the
* and2_x1 shows whether that input is fully switched.
xtie TIE_Y TIE_Y_N VDD VSS VBN VBP tie
xtie_and2 A A_N TIE_Y TIE_Y_N TIE_AND2_Y TIE_AND2_Y_N VDD VSS VBN VBP and2_x1
xtie_and2_load TIE_AND2_Y TIE_AND2_Y_N TIE_LOAD TIE_LOAD_N VDD VSS VBN VBP buf_x1

* AND3_X1 UNDER TEST
* xand3_a, xand3_b and xand3_c sweep one input each with the other two high. The three blocked copies sweep A
* with B or C or both low, so that the six copies reach all eight input states at the ends of the sweep.
xand3_a A A_N VH VL VH VL AND3_A_Y AND3_A_Y_N VDD VSS VBN VBP and3_x1
xand3_a_load AND3_A_Y AND3_A_Y_N AND3_A_LOAD AND3_A_LOAD_N VDD VSS VBN VBP buf_x1
xand3_b VH VL A A_N VH VL AND3_B_Y AND3_B_Y_N VDD VSS VBN VBP and3_x1
xand3_b_load AND3_B_Y AND3_B_Y_N AND3_B_LOAD AND3_B_LOAD_N VDD VSS VBN VBP buf_x1
xand3_c VH VL VH VL A A_N AND3_C_Y AND3_C_Y_N VDD VSS VBN VBP and3_x1
xand3_c_load AND3_C_Y AND3_C_Y_N AND3_C_LOAD AND3_C_LOAD_N VDD VSS VBN VBP buf_x1
xand3_off_b A A_N VL VH VH VL AND3_OFF_B_Y AND3_OFF_B_Y_N VDD VSS VBN VBP and3_x1
xand3_off_b_load AND3_OFF_B_Y AND3_OFF_B_Y_N AND3_OFF_B_LOAD AND3_OFF_B_LOAD_N VDD VSS VBN VBP buf_x1
xand3_off_c A A_N VH VL VL VH AND3_OFF_C_Y AND3_OFF_C_Y_N VDD VSS VBN VBP and3_x1
xand3_off_c_load AND3_OFF_C_Y AND3_OFF_C_Y_N AND3_OFF_C_LOAD AND3_OFF_C_LOAD_N VDD VSS VBN VBP buf_x1
xand3_off_bc A A_N VL VH VL VH AND3_OFF_BC_Y AND3_OFF_BC_Y_N VDD VSS VBN VBP and3_x1
xand3_off_bc_load AND3_OFF_BC_Y AND3_OFF_BC_Y_N AND3_OFF_BC_LOAD AND3_OFF_BC_LOAD_N VDD VSS VBN VBP buf_x1

.control
dc vid -1.2 1.2 2m
let vout = v(Y) - v(Y_N)
let vh = v(VH)
let vl = v(VL)
set wr_singlescale
set wr_vecnames
wrdata restore.txt vout vh vl
let a_vout = v(AND2_A_Y) - v(AND2_A_Y_N)
let b_vout = v(AND2_B_Y) - v(AND2_B_Y_N)
let off_vout = v(AND2_OFF_Y) - v(AND2_OFF_Y_N)
wrdata restore_and2_x1.txt a_vout b_vout off_vout
let vout = v(BUF_X2_Y) - v(BUF_X2_Y_N)
wrdata restore_buf_x2.txt vout
let tie = v(TIE_Y) - v(TIE_Y_N)
let and2_vout = v(TIE_AND2_Y) - v(TIE_AND2_Y_N)
wrdata restore_tie.txt tie and2_vout
let a_vout = v(AND3_A_Y) - v(AND3_A_Y_N)
let b_vout = v(AND3_B_Y) - v(AND3_B_Y_N)
let c_vout = v(AND3_C_Y) - v(AND3_C_Y_N)
let off_b_vout = v(AND3_OFF_B_Y) - v(AND3_OFF_B_Y_N)
let off_c_vout = v(AND3_OFF_C_Y) - v(AND3_OFF_C_Y_N)
let off_bc_vout = v(AND3_OFF_BC_Y) - v(AND3_OFF_BC_Y_N)
wrdata restore_and3_x1.txt a_vout b_vout c_vout off_b_vout off_c_vout off_bc_vout
dc vcmos2fscl_state 0 1 1
let vout = v(CMOS2FSCL_Y) - v(CMOS2FSCL_Y_N)
wrdata restore_cmos2fscl.txt vout
.endc

.end
