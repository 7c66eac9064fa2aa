toggle: highest input frequency at which buf_x1 and each input of and2_x1 at fanout 1 still swing 400 mV each way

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

* FREQUENCY LOOP
* Each frequency runs ten periods with edges of a twentieth of the period, and the peaks of V(Y) - V(Y_N) are
* taken over the last two. Samples before that window are moved 10 V out of reach of vecmax and vecmin.
* The line "end" closes each table only after the last frequency, so that a loop cut short is seen.
.control
echo frequency_hz positive_v negative_v > toggle.txt
echo frequency_hz a_positive_v a_negative_v b_positive_v b_negative_v > toggle_and2_x1.txt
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
  destroy all
end
echo end >> toggle.txt
echo end >> toggle_and2_x1.txt
.endc

.end
