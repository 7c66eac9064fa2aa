toggle: highest input frequency at which buf_x1, and2_x1, cmos2fscl, buf_x2 and and3_x1 still swing 400 mV and fscl2cmos reaches its rails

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

* STIMULUS
vsquare SQUARE 0 pulse(-1 1 0 50p 50p 450p 1n)
bsquare_a IN_A 0 v='1.975 + 0.325*V(SQUARE)'
bsquare_a_n IN_A_N 0 v='1.975 - 0.325*V(SQUARE)'
xdriver IN_A IN_A_N A A_N VDD VSS VBN VBP buf_x1

* AND2_X1 UNDER TEST
* Each copy toggles one input from its own driver on the square wave, and a buf_x1 on static levels holds the
* other input high. Cells are added after the buf_x1 groups.
vhold HOLD_IN 0 2.30
vhold_n HOLD_IN_N 0 1.65
xhold HOLD_IN HOLD_IN_N HOLD HOLD_N VDD VSS VBN VBP buf_x1
xand2_a_driver IN_A IN_A_N AND2_A AND2_A_N VDD VSS VBN VBP buf_x1
xand2_a AND2_A AND2_A_N HOLD HOLD_N AND2_A_Y AND2_A_Y_N VDD VSS VBN VBP and2_x1
xand2_a_load AND2_A_Y AND2_A_Y_N AND2_A_LOAD AND2_A_LOAD_N VDD VSS VBN VBP buf_x1
xand2_b_driver IN_A IN_A_N AND2_B AND2_B_N VDD VSS VBN VBP buf_x1
xand2_b HOLD HOLD_N AND2_B AND2_B_N AND2_B_Y AND2_B_Y_N VDD VSS VBN VBP and2_x1
xand2_b_load AND2_B_Y AND2_B_Y_N AND2_B_LOAD AND2_B_LOAD_N VDD VSS VBN VBP buf_x1

* TRANSLATOR BIAS
* Each translator group has a copy of the fixture on nets of its own. Their full-swing edges couple into VBN
* and VBP through the gates of the tails and sources. On the shared fixture, cmos2fscl alone more than doubled
* the ripple on VBN at 800 MHz and moved buf_x1_fmax_mhz from 858.5 to 846.8 MHz (tt, 27 C).
vcmos2fscl_bias_supply CMOS2FSCL_BIAS_VDD 0 {vdd}
icmos2fscl_ref CMOS2FSCL_BIAS_VDD CMOS2FSCL_VBN 20u
xcmos2fscl_bn CMOS2FSCL_VBN CMOS2FSCL_VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xcmos2fscl_leg CMOS2FSCL_VBP CMOS2FSCL_VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xcmos2fscl_bp CMOS2FSCL_VBP CMOS2FSCL_VBP CMOS2FSCL_BIAS_VDD CMOS2FSCL_BIAS_VDD sg13_hv_pmos w=2u l=1u
vfscl2cmos_bias_supply FSCL2CMOS_BIAS_VDD 0 {vdd}
ifscl2cmos_ref FSCL2CMOS_BIAS_VDD FSCL2CMOS_VBN 20u
xfscl2cmos_bn FSCL2CMOS_VBN FSCL2CMOS_VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xfscl2cmos_leg FSCL2CMOS_VBP FSCL2CMOS_VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xfscl2cmos_bp FSCL2CMOS_VBP FSCL2CMOS_VBP FSCL2CMOS_BIAS_VDD FSCL2CMOS_BIAS_VDD sg13_hv_pmos w=2u l=1u

* CMOS2FSCL UNDER TEST
bcmos2fscl_a CMOS2FSCL_A 0 v='{vdd}*(1 + V(SQUARE))/2'
xcmos2fscl CMOS2FSCL_A CMOS2FSCL_Y CMOS2FSCL_Y_N VDD VSS CMOS2FSCL_VBN CMOS2FSCL_VBP cmos2fscl
xcmos2fscl_load CMOS2FSCL_Y CMOS2FSCL_Y_N CMOS2FSCL_LOAD CMOS2FSCL_LOAD_N VDD VSS CMOS2FSCL_VBN CMOS2FSCL_VBP buf_x1

* FSCL2CMOS UNDER TEST
* Y is loaded by one CMOS gate, an inverter of the size of the cell's own output stage.
xfscl2cmos_driver IN_A IN_A_N FSCL2CMOS_A FSCL2CMOS_A_N VDD VSS FSCL2CMOS_VBN FSCL2CMOS_VBP buf_x1
xfscl2cmos FSCL2CMOS_A FSCL2CMOS_A_N FSCL2CMOS_Y VDD VSS FSCL2CMOS_VBN FSCL2CMOS_VBP fscl2cmos
xfscl2cmos_load_p FSCL2CMOS_LOAD FSCL2CMOS_Y VDD VDD sg13_hv_pmos w=2u l=0.4u
xfscl2cmos_load_n FSCL2CMOS_LOAD FSCL2CMOS_Y VSS VSS sg13_hv_nmos w=1u l=0.45u

* BUF_X2 UNDER TEST
xbuf_x2_driver IN_A IN_A_N BUF_X2_A BUF_X2_A_N VDD VSS VBN VBP buf_x1
xbuf_x2 BUF_X2_A BUF_X2_A_N BUF_X2_Y BUF_X2_Y_N VDD VSS VBN VBP buf_x2
xbuf_x2_load BUF_X2_Y BUF_X2_Y_N BUF_X2_LOAD BUF_X2_LOAD_N VDD VSS VBN VBP buf_x1

* AND3_X1 UNDER TEST
* As for and2_x1, each copy toggles one input from its own driver, and xhold holds the other two high.
xand3_a_driver IN_A IN_A_N AND3_A AND3_A_N VDD VSS VBN VBP buf_x1
xand3_a AND3_A AND3_A_N HOLD HOLD_N HOLD HOLD_N AND3_A_Y AND3_A_Y_N VDD VSS VBN VBP and3_x1
xand3_a_load AND3_A_Y AND3_A_Y_N AND3_A_LOAD AND3_A_LOAD_N VDD VSS VBN VBP buf_x1
xand3_b_driver IN_A IN_A_N AND3_B AND3_B_N VDD VSS VBN VBP buf_x1
xand3_b HOLD HOLD_N AND3_B AND3_B_N HOLD HOLD_N AND3_B_Y AND3_B_Y_N VDD VSS VBN VBP and3_x1
xand3_b_load AND3_B_Y AND3_B_Y_N AND3_B_LOAD AND3_B_LOAD_N VDD VSS VBN VBP buf_x1
xand3_c_driver IN_A IN_A_N AND3_C AND3_C_N VDD VSS VBN VBP buf_x1
xand3_c HOLD HOLD_N HOLD HOLD_N AND3_C AND3_C_N AND3_C_Y AND3_C_Y_N VDD VSS VBN VBP and3_x1
xand3_c_load AND3_C_Y AND3_C_Y_N AND3_C_LOAD AND3_C_LOAD_N VDD VSS VBN VBP buf_x1

* FREQUENCY LOOP
* Each frequency runs ten periods with edges of a twentieth of the period and a step of a hundredth, and the
* peaks of V(Y) - V(Y_N) are taken over the last two. fscl2cmos needs the ten periods, because its off-side
* diode drifts for several periods; at six it read twice its toggle rate. Samples before that window are moved
* 10 V out of reach of vecmax and vecmin. cmos2fscl is read instead where each input edge of those two periods
* starts, at points 800, 850, 900 and 950 of its output linearized onto the step. A's full swing kicks Y_N at
* every edge, and a peak would count the kick as swing.
* The loop stops after the first frequency at which every output misses (400 mV, or 10% of VDD from a rail),
* because the toggle rates need only the frequency on each side of their crossing. The line "end" closes each
* table only after the loop, so that a run cut short is seen.
.control
echo frequency_hz positive_v negative_v > toggle.txt
echo frequency_hz a_positive_v a_negative_v b_positive_v b_negative_v > toggle_and2_x1.txt
echo frequency_hz held_positive_v held_negative_v > toggle_cmos2fscl.txt
echo frequency_hz high_v low_v rail_v > toggle_fscl2cmos.txt
echo frequency_hz positive_v negative_v > toggle_buf_x2.txt
echo frequency_hz a_positive_v a_negative_v b_positive_v b_negative_v c_positive_v c_negative_v > toggle_and3_x1.txt
foreach frequency 100e6 141e6 200e6 283e6 400e6 566e6 800e6 1.13e9 1.6e9 2.26e9 3.2e9
  let period = 1/$frequency
  let edge = period/20
  let width = period/2 - edge
  let step = period/100
  let stop = 10*period
  let start = 8*period
  set start = "$&start"
  alter @vsquare[pulse] = [ -1 1 0 $&edge $&edge $&width $&period ]
  tran $&step $&stop 0 $&step
  let vout = v(Y) - v(Y_N)
  let positive = vecmax(vout - 10*(time lt $start))
  let negative = vecmin(vout + 10*(time lt $start))
  echo $frequency $&positive $&negative >> toggle.txt
  let and2_a = v(AND2_A_Y) - v(AND2_A_Y_N)
  let a_positive = vecmax(and2_a - 10*(time lt $start))
  let a_negative = vecmin(and2_a + 10*(time lt $start))
  let and2_b = v(AND2_B_Y) - v(AND2_B_Y_N)
  let b_positive = vecmax(and2_b - 10*(time lt $start))
  let b_negative = vecmin(and2_b + 10*(time lt $start))
  echo $frequency $&a_positive $&a_negative $&b_positive $&b_negative >> toggle_and2_x1.txt
  let high = vecmax(v(FSCL2CMOS_Y) - 10*(time lt $start))
  let low = vecmin(v(FSCL2CMOS_Y) + 10*(time lt $start))
  let rail = vecmax(v(VDD))
  echo $frequency $&high $&low $&rail >> toggle_fscl2cmos.txt
  let buf_x2 = v(BUF_X2_Y) - v(BUF_X2_Y_N)
  let x2_positive = vecmax(buf_x2 - 10*(time lt $start))
  let x2_negative = vecmin(buf_x2 + 10*(time lt $start))
  echo $frequency $&x2_positive $&x2_negative >> toggle_buf_x2.txt
  let and3_a = v(AND3_A_Y) - v(AND3_A_Y_N)
  let and3_a_positive = vecmax(and3_a - 10*(time lt $start))
  let and3_a_negative = vecmin(and3_a + 10*(time lt $start))
  let and3_b = v(AND3_B_Y) - v(AND3_B_Y_N)
  let and3_b_positive = vecmax(and3_b - 10*(time lt $start))
  let and3_b_negative = vecmin(and3_b + 10*(time lt $start))
  let and3_c = v(AND3_C_Y) - v(AND3_C_Y_N)
  let and3_c_positive = vecmax(and3_c - 10*(time lt $start))
  let and3_c_negative = vecmin(and3_c + 10*(time lt $start))
  echo $frequency $&and3_a_positive $&and3_a_negative $&and3_b_positive $&and3_b_negative $&and3_c_positive $&and3_c_negative >> toggle_and3_x1.txt
  let reached = (positive ge 0.4) and (negative le -0.4)
  let reached = reached or ((a_positive ge 0.4) and (a_negative le -0.4))
  let reached = reached or ((b_positive ge 0.4) and (b_negative le -0.4))
  let reached = reached or ((high ge 0.9*rail) and (low le 0.1*rail))
  let reached = reached or ((x2_positive ge 0.4) and (x2_negative le -0.4))
  let reached = reached or ((and3_a_positive ge 0.4) and (and3_a_negative le -0.4))
  let reached = reached or ((and3_b_positive ge 0.4) and (and3_b_negative le -0.4))
  let reached = reached or ((and3_c_positive ge 0.4) and (and3_c_negative le -0.4))
  set reached = "$&reached"
  let translated = v(CMOS2FSCL_Y) - v(CMOS2FSCL_Y_N)
  linearize translated
  let held_positive = min(translated[850], translated[950])
  let held_negative = max(translated[800], translated[900])
  echo $frequency $&held_positive $&held_negative >> toggle_cmos2fscl.txt
  let reached = $reached or ((held_positive ge 0.4) and (held_negative le -0.4))
  if reached eq 0
    break
  end
  destroy all
end
echo end >> toggle.txt
echo end >> toggle_and2_x1.txt
echo end >> toggle_cmos2fscl.txt
echo end >> toggle_fscl2cmos.txt
echo end >> toggle_buf_x2.txt
echo end >> toggle_and3_x1.txt
.endc

.end
