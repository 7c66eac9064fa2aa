Benches
=======

Three benches measure the extracted buf_x1, and2_x1, cmos2fscl and fscl2cmos for the specification rows. Each
is a plain ngspice deck in ``benches/`` that instantiates the cells by name and feeds them from ``{vdd}``.
signoff adds the models, the temperature, vdd and the extracted cells, then runs the bench's post script, which
reads the tables that the deck wrote in the run folder and prints the figures. A post script exits non-zero,
with the reason, when a table is missing, cut short or holds a line that is not numbers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Input
     - Output
   * - buf_x1
     - A A_N Y Y_N VDD VSS VBN VBP
     - FSCL pair
     - FSCL pair
   * - and2_x1
     - A A_N B B_N Y Y_N VDD VSS VBN VBP
     - two FSCL pairs
     - FSCL pair
   * - cmos2fscl
     - A Y Y_N VDD VSS VBN VBP
     - CMOS, 0 V or vdd
     - FSCL pair
   * - fscl2cmos
     - A A_N Y VDD VSS VBN VBP
     - FSCL pair
     - CMOS, rail to rail

Every deck carries the bias fixture of ``signoff/dustack.toml`` line for line (bias_ref's topology with an ideal
20 uA reference, on its own supply BIAS_VDD), and ``tests/python/test_benches.py`` holds the decks to it. Every
device under test with an FSCL output drives one buf_x1 (fanout 1). fscl2cmos drives one CMOS gate in the
toggle bench and nothing in the dc bench, where a gate draws no current.

Each cell has its own groups in a deck, placed after those of buf_x1, and its own table (``restore.txt`` for
buf_x1, ``restore_and2_x1.txt`` for and2_x1, and so on). A cell is added to a bench by appending its groups, one
wrdata or echo line for its table, and a function in the post script. The groups of an added cell share the
fixture, the supplies and the stimulus sources with buf_x1, but never a driver or a load, so the figures of the
cells before it keep their circuits. A cell whose table is missing fails the whole bench. The one exception is
the bias in the toggle deck, where each translator group has a fixture of its own (see Toggle rate).

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
     - Rows
   * - restore
     - DC sweep of the differential input
     - ``buf_x1_A_ratio``, ``buf_x1_swing_mv``
     - restore_buf_x1_A, restore_buf_x1_A_mismatch, swing_buf_x1
   * - restore
     - the same sweep on A and on B of and2_x1
     - ``and2_x1_A_ratio``, ``and2_x1_B_ratio``, ``and2_x1_swing_mv``
     - restore_and2_x1_A, restore_and2_x1_B, swing_and2_x1
   * - dc
     - both input states at DC
     - ``buf_x1_spread_pct``, ``buf_x1_vl_error_ua``
     - static_buf_x1, mirror_buf_x1
   * - restore
     - A of cmos2fscl at 0 V and at vdd
     - ``cmos2fscl_swing_mv``
     - swing_cmos2fscl
   * - dc
     - the four input states of and2_x1 at DC
     - ``and2_x1_spread_pct``
     - static_and2_x1
   * - dc
     - both input states of cmos2fscl and of fscl2cmos at DC
     - ``cmos2fscl_spread_pct``, ``fscl2cmos_spread_pct``
     - static_cmos2fscl, static_fscl2cmos
   * - toggle
     - square waves at eleven frequencies
     - ``buf_x1_fmax_mhz``
     - toggle_buf_x1
   * - toggle
     - the same square waves on A and on B of and2_x1
     - ``and2_x1_A_fmax_mhz``, ``and2_x1_B_fmax_mhz``
     - none (datasheet only)
   * - toggle
     - the same square wave, at CMOS levels into cmos2fscl and through a buf_x1 into fscl2cmos
     - ``cmos2fscl_fmax_mhz``, ``fscl2cmos_fmax_mhz``
     - none (datasheet only)

Restoration and swing
---------------------

* A reference buf_x1, driven fully at 2.30 V and 1.65 V, gives the corner's own output levels VH and VL.
* The device under test gets a differential input VID about (VH + VL) / 2, swept from -1.2 V to +1.2 V in 2 mV
  steps.
* The operating swing V_op is the lesser magnitude of V(Y) - V(Y_N) at VID = +(VH - VL) and -(VH - VL).
* The input span V_sw lies between the points where the output reaches -0.8 V_op and +0.8 V_op, which are the
  10 % and 90 % points of the full transition. The ratio is V_op / V_sw. Both figures come from
  ``benches/lib/measure.py``.

The post script also fails when VH or VL moves by more than 0.1 mV along the sweep, when the curve falls
anywhere, or when the sweep misses either input state.

and2_x1 has three copies on the same sweep, each with one pair on the swept nets A, A_N and the other on the
reference's VH and VL, and each loaded by a buf_x1:

.. list-table::
   :header-rows: 1

   * - Copy
     - Swept pin
     - Held pin
     - States at VID = -(VH - VL) and +(VH - VL)
   * - xand2_a
     - A
     - B high
     - (A, B) = (0, 1) and (1, 1)
   * - xand2_b
     - B
     - A high
     - (1, 0) and (1, 1)
   * - xand2_off
     - A
     - B low
     - (0, 0) and (1, 0)

* ``and2_x1_A_ratio`` and ``and2_x1_B_ratio`` come from xand2_a and xand2_b as for buf_x1, with the held input at
  the level that lets the swept pair steer.
* ``and2_x1_swing_mv`` is the least magnitude of V(Y) - V(Y_N) over the six end points of the three copies,
  which cover the four input states.
* The post script fails when a steering copy does not give Y low at the low end and Y high at the high end, or
  when xand2_off gives Y high at either end.

cmos2fscl has no FSCL input to sweep. A copy loaded by a buf_x1 takes A from a state source through
``{vdd} * V(state)``, and a second DC analysis after the sweep sets the state to 0 and 1. The figure
``cmos2fscl_swing_mv`` is the lesser of V(Y) - V(Y_N) with A at vdd and V(Y_N) - V(Y) with A at 0 V, written to
``restore_cmos2fscl.txt``. The post script fails when the table lacks either state or when the output does not
follow A. There is no restoration ratio, because the input is a CMOS level.

The mismatch row runs the same deck for 30 samples at the typical corner and 27 C. Note that a sample's
mismatch draws are dealt to the devices in the order of the deck's lines, so a deck with its groups reordered
draws other samples. On 2026-12-19 reordering the groups moved the least of the 30 ratios from 1.786 to 1.784.
The and2_x1 groups therefore follow every buf_x1 group. On 2026-12-20 the deck before and after they were added
gave the same 30 buf_x1 ratios on the schematic (1.7728 to 1.9641, the least at sample 22).

Static current and mirror error
-------------------------------

* A driver buf_x1 switches the input pair. A DC sweep of a state source over 0 and 1 sets the driver's inputs to
  1.65 V and 2.30 V in one order and then the other.
* The device under test has a supply of its own (VDD_DUT), so its current holds no other device. The spread is
  (largest - least) / mean x 100 over the two states.
* The load on the low output carries Iss2 - Iss1 = 22.5 - 20 = 2.5 uA by design. After extraction the load has
  no name to probe, so each output has a replica: an sg13_hv_pmos of 0.5 um by 0.6 um with gate and drain on
  VSS and body on VDD, whose source is held at that output by a unity voltage-controlled source. In each state
  the replica of the lower output counts, and the figure is the largest deviation from 2.5 uA, of either sign.

The bench also prints ``buf_x1_tail_ua``, which no row judges and the datasheet reads: the current that the
device's supply gives and neither replica takes, the mean of the two states. Every current that enters the cell
from VDD leaves through a load or through the tail, so at DC this is the tail's own current. The same test runs
the schematic with an ammeter in the tail's source and holds the figure to it within 0.1 %.

The spread reads 0 at every point because the two states of buf_x1 are mirror images of one circuit. The
extracted netlist differs between its sides only in diffusion areas and coupling capacitance, which carry no DC
current. The figure moves only for cells whose branches differ (and2_x1 onwards) or under mismatch, which the
row does not sample.

and2_x1 has its own supply (VDD_AND2), its own load replicas and a driver buf_x1 on each input. A nested DC
sweep of two state sources takes it through its four input states, and its table carries both states as
columns. The spread is taken over the four states, and ``and2_x1_tail_ua`` is taken as for buf_x1. The post
script fails when a state is missing, when Y = A & B is wrong in a state, or when the output is within 100 mV
of balance. On the schematic the spread stays under 0.003 %, because the supply current is that of the two
sources, which moves only with the few millivolts by which the output levels differ between the states.

Each translator has its own supply (VDD_CMOS2FSCL and VDD_FSCL2CMOS) and its own state source, and each is
taken through its two states by a DC analysis of its own:

* cmos2fscl takes A at 0 V and at vdd, drives a buf_x1 and has load replicas on both outputs. Its supply also
  feeds the divider that makes REF, and no port shows that current. A second copy with VBN on VSS has no tail,
  so its supply less the current of its own two load replicas is the divider's alone. ``cmos2fscl_tail_ua`` is
  the supply less both loads and the divider, the mean of the two states, and ``cmos2fscl_supply_ua`` is the
  mean supply current.
* fscl2cmos is switched by a driver buf_x1 from 1.65 V and 2.30 V, like the other cells. The bench prints
  ``fscl2cmos_supply_ua`` and the levels of Y in the two states, ``fscl2cmos_y_low_v`` and
  ``fscl2cmos_y_high_v``.

The spread of each is taken over its two states. The post script fails when a state is missing, when cmos2fscl
does not give Y = A at least 100 mV from balance, or when Y of fscl2cmos is on the wrong side of half the
supply. On the schematic the spread of cmos2fscl stays under 0.05 % and that of fscl2cmos under 0.003 %, and
both agree with ``sizing_translators.rst`` to the digits given there.

Five checks stand behind the figures:

* ``test_dc_replica_carries_the_load_current`` runs the deck on the schematic, flattened with an ammeter in each
  load's drain, at tt, 3.3 V, 27 C and at ff, 3.6 V, -40 C. The replicas must equal the loads within 0.1 %. A run
  of the same comparison on 2026-12-19, with ss, 3.0 V, 125 C added, found them equal within 2e-6 of the
  current, and the schematic's mirror error equal to the extracted one (0.274, 0.578 and 0.016 uA).
* The same test holds the current of the device under test to 45 uA within 5 % (two sources of Iss2). The
  fixture, the driver or the load counted in it would add 40 uA or more.
* ``test_dc_and2_replica_and_tail_against_ammeters`` does the same for and2_x1 in its four states, with an
  ammeter in its tail, and holds its spread on the schematic under 0.1 %.
* ``test_dc_cmos2fscl_replicas_and_tail_against_ammeters`` flattens cmos2fscl with ammeters in its loads, its
  tail and the upper diode of its divider, at the same two points. The replicas, the divider current from the
  copy and the tail figure must equal them within 0.1 %.
* ``test_dc_translators_agree_with_the_sizing_run`` holds the supply currents of both translators to those of
  ``benches/sizing/translators.py`` within 0.1 %, and the levels of Y within 1 mV.

Toggle rate
-----------

* A differential square wave between 1.65 V and 2.30 V, with edges of a twentieth of the period, drives a
  buf_x1, which drives the device under test.
* One ngspice run loops over up to eleven frequencies: 100, 141, 200, 283, 400, 566 and 800 MHz, and 1.13, 1.6,
  2.26 and 3.2 GHz. Each runs ten periods at a time step of a hundredth of the period, and the positive and
  negative peaks of V(Y) - V(Y_N) are taken over the last two periods. The loop stops after the first frequency
  at which every output of the deck misses, since no figure needs a frequency above its own first miss.
* fmax is the first frequency at which either peak falls inside +-400 mV, interpolated linearly in log
  frequency between that point and the one below.

The post script fails, and says which, when the lowest frequency already misses 400 mV or when no frequency
misses it. It also fails when the table lacks the line that the deck writes after its last frequency.

and2_x1 has two copies, each driven on one input by a driver buf_x1 of its own from the same square wave. A
buf_x1 on the static levels 2.30 V and 1.65 V holds the other input high. The loop writes the peaks of both
copies to ``toggle_and2_x1.txt``, and the post script gives ``and2_x1_A_fmax_mhz`` and ``and2_x1_B_fmax_mhz``
in the same way as for buf_x1. It fails when that table holds other frequencies than ``toggle.txt``.

The and2_x1 copies share the transient's time steps with buf_x1. On the schematic at tt and 27 C they moved
``buf_x1_fmax_mhz`` from 858.97 MHz to 858.48 MHz, and the run took about 29 s where it took under 10 s. In the
restore and dc benches the buf_x1 figures moved by less than 1e-8 of their value.

The translators run in the same loop, each in a group of its own:

* cmos2fscl takes A from the square wave scaled to 0 V and vdd, as from an ideal CMOS driver with the bench's
  edges, and drives a buf_x1.
* fscl2cmos is driven by a buf_x1 of its own from the square wave. Y drives one CMOS gate, an inverter of the
  size of the cell's output stage (sg13_hv_pmos 2 / 0.4 um over sg13_hv_nmos 1 / 0.45 um).
* Each group has a copy of the fixture on nets of its own (CMOS2FSCL_VBN, CMOS2FSCL_VBP and the same for
  FSCL2CMOS). The translators swing internal nodes from rail to rail, and the edges couple into VBN and VBP
  through the gates of the tails and sources. On the shared fixture the ripple on VBN at 800 MHz rose from
  2.3 mV to 5.3 mV peak to peak, nearly all of it from cmos2fscl, and cmos2fscl alone moved
  ``buf_x1_fmax_mhz`` from 858.5 MHz to 846.8 MHz (tt, 27 C). Note that cells sharing a bias_ref in a row will
  see the same coupling.

``fscl2cmos_fmax_mhz`` is the first frequency at which Y, over the last two periods, no longer comes within 10 %
of VDD of both rails, that is where the lesser of V(Y) at its highest and VDD - V(Y) at its lowest falls under
0.9 VDD. The loop writes VDD with the peaks, and the interpolation is that of buf_x1.

The peaks do not fit cmos2fscl. Every edge of A kicks Y_N through the gate-drain capacitance of XNA, and the
kick adds to the peak on the side that the edge leaves. At tt and 27 C the negative peak at 800 MHz was -359 mV
where the output held -305 mV, and the peaks would give 714 MHz against 630 MHz. We therefore read cmos2fscl at
the start of each input edge of the last two periods, where the output holds the level of the half period
before. The loop linearizes the output onto the bench's step, so those points are samples 800, 850, 900 and 950
of 1001. ``cmos2fscl_fmax_mhz`` is the first frequency at which either held level falls inside +-400 mV,
interpolated as for buf_x1.

Both translator tables must hold the frequencies of ``toggle.txt`` and end with the closing line, or the post
script fails. The translator groups share the transient's time steps with the FSCL cells. On the schematic at
the typical corner they moved ``buf_x1_fmax_mhz`` and the and2_x1 figures by at most 2.5e-5 of their value
(``and2_x1_A_fmax_mhz`` from 790.056 MHz to 790.036 MHz at -40 C), and the run at 27 C took about 43 s where it
took about 30 s. The restore figures of buf_x1 and and2_x1 did not move in the six printed digits, including
the 30 mismatch samples, and in the dc bench only the spreads moved, by less than 1e-10 of the current.

The list is fine enough for the interpolation. At tt and 27 C, the deck with its list replaced by 500 to 780 MHz
in 40 MHz steps, 20 periods and a step of a 400th of the period put the crossing at 653 MHz, against 653.3 MHz
from the list (``signoff sim signoff/dustack.toml toggle --corner typ_3p30V_27C --at temp=27 -j 2`` on
2026-12-19, with the deck changed for that run only).

``test_toggle_agrees_with_long_transients`` runs the deck on the schematic at tt and 27 C, then 24-period
transients at 0.9 and 1.1 times the fmax found, at a step of a 400th of the period, and reads the peaks from the
waveform. On 2026-12-19 the schematic gave 859 MHz, and the peaks were +-439 mV and +-364 mV. The extracted
cells give 653 MHz at the same point, because of their wiring capacitance. The test does the same for input B
of and2_x1, the slower input, and for both translators, reading the held levels of cmos2fscl and the rails of
fscl2cmos from the waveform as the bench does. Each long transient keeps only the cell under test with its
driver, load and held input, to keep the test short.

Cost
----

The benches run at nine points, and restore 30 times more for the mismatch row, so their cost is set at one
point. At typ_3p30V_27C and 27 C, on one core, on the extracted cells of 5de6941 (the decks that signoff wrote,
rerun on 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before (s)
     - After (s)
     - Figures
   * - restore
     - sweep step 1 mV to 2 mV
     - 3.35
     - 1.99
     - ratios +0.008% (``buf_x1_A_ratio`` 1.86113 to 1.86127), swings the same
   * - dc
     - none
     - 1.5
     - 1.5
     - the same
   * - toggle
     - stop after the first frequency at which every output misses
     - 40.8
     - 22.4
     - the same in every printed digit

Over the nine points and the 30 samples of the sign-off run of fc867bf against that of 5de6941, only the
restoration ratios moved, by at most 0.016% (``restore_and2_x1_B`` at the typical corner and -40 C, 2.3868 to
2.3872); every swing, static, mirror and toggle figure was the same. Other changes were tried and not taken.
A 5 mV sweep step took 1.10 s and moved the ratios by 0.05%. A toggle step of a fiftieth of the period took
14.4 s with the stop and moved the toggle rates by up to 0.6%, where a step of a 200th moved them by 0.16%
from today's. Six periods in place of ten doubled ``fscl2cmos_fmax_mhz`` (809 MHz against 414 MHz), because
fscl2cmos drifts over several periods.

buf_x2 and tie
--------------

Each bench has a group of its own for buf_x2 and for the tie, after every earlier group, so the mismatch draws
of buf_x1 stay as they were.

* restore: buf_x2 sits on the swept nets A, A_N and drives a buf_x1, and the post script gives
  ``buf_x2_A_ratio`` and ``buf_x2_swing_mv`` as for buf_x1. The tie holds B of an and2_x1 high while A of that
  and2_x1 is swept. ``tie_swing_mv`` is V(Y) - V(Y_N) of the tie, the swing that B sees, and
  ``tie_and2_x1_swing_mv`` and ``tie_and2_x1_A_ratio`` are that and2_x1's swing and ratio from A. The post
  script fails when the tie's output moves by more than 1 mV along the sweep, when Y is not above Y_N, or when
  the and2_x1 does not give Y = A.
* dc: buf_x2 has its own supply, a driver buf_x1 on the state sources of buf_x1 and replicas of its two unit
  loads in parallel. ``buf_x2_vl_error_ua`` is taken against 2 (Iss2 - Iss1) = 5 uA. The tie has its own supply
  and one state, which a one-point sweep of a source of its own writes as a table. Its spread is over that one
  state and reads 0, and the post script fails when the table holds another number of states or when Y is not
  100 mV above Y_N. Both print their tail current.
* toggle: buf_x2 is driven by a buf_x1 of its own and drives a buf_x1, and ``buf_x2_fmax_mhz`` is read as for
  buf_x1. The loop's stop counts buf_x2 among the outputs.

On the schematic buf_x2 gives buf_x1's figures in every digit at DC, because its devices are buf_x1's in
parallel. The tie's swing lies 9 to 18 mV above buf_x1's over the nine points of the run below, because its tail
works at the VL level and not at the pair's common source, so its drain sits higher. The and2_x1 on the tie
reaches the swing that it reaches with B on the reference's levels (638.6 mV at the typical corner and 27 C).

and3_x1
-------

and3_x1 has groups of its own in each bench, after those of the tie, and each copy drives a buf_x1.

* restore: six copies share the sweep. xand3_a, xand3_b and xand3_c sweep A, B and C with the other two pairs on
  the reference's VH and VL, and give ``and3_x1_A_ratio``, ``and3_x1_B_ratio`` and ``and3_x1_C_ratio`` as for
  and2_x1. The three blocked copies sweep A with B low, with C low and with both low. Their end points and those
  of the steering copies cover the eight input states, and ``and3_x1_swing_mv`` is the least magnitude of
  V(Y) - V(Y_N) over the twelve end points. The post script fails when a steering copy does not give both output
  states, or when a blocked copy gives Y high at either end.
* dc: and3_x1 has its own supply (VDD_AND3), load replicas and a driver buf_x1 on each input. ngspice nests two
  sweep sources at most, so the outer source counts B and C as 2 B + C from 0 to 3, two behavioural sources
  decode it, and the inner source sweeps A. The table carries the three states as columns, and the post script
  fails when a state is missing, when Y = A & B & C is wrong in any of the eight states, or when the output is
  within 100 mV of balance. The spread is taken over the eight states, and ``and3_x1_tail_ua`` as for and2_x1.
* toggle: three copies, each driven on one input by a buf_x1 of its own, with the other two inputs on the buf_x1
  that holds and2_x1's side input high. The loop writes ``toggle_and3_x1.txt`` and counts the copies in its
  stop, and the post script gives ``and3_x1_A_fmax_mhz``, ``and3_x1_B_fmax_mhz`` and ``and3_x1_C_fmax_mhz``. No
  row judges them, and the datasheet prints them.

Note that the decode uses no names of one letter. ngspice reads a vector named ``c`` as its constant for the
speed of light, and wrdata then refuses the table.

On the schematic at tt, 3.3 V and 27 C (runs of 2026-12-21 on the decks of dbaa05c) the benches agree with the
sizing run (``sizing_and3_x1.rst``): ratios of 2.107, 2.144 and 2.107 for A, B and C, a swing of 636.6 mV and a
spread of 0.0017%. ``test_restore_and3_agrees_with_the_sizing_run`` holds the ratios and the swing to that run
within 0.5%, and ``test_dc_and3_replica_and_tail_against_ammeters`` holds the replicas and the tail figure to
ammeters in the flattened cell within 0.1%, as for and2_x1. The and3_x1 groups share the toggle transient's time
steps and moved ``buf_x1_fmax_mhz`` from 858.56 MHz to 857.71 MHz at that point. The restore figures of the
earlier cells did not move in the six printed digits, and in the dc bench only the spread of and2_x1 moved, by
2e-9 of the current.

Results
-------

The full sign-off run of 2026-12-21 at commit d43eec5 (``signoff run signoff/dustack.toml``, every cell
extracted from the layouts of the new placement encoding) met every row of buf_x1, buf_x2, and2_x1, and3_x1,
cmos2fscl, fscl2cmos and the tie at every corner and temperature, and ended SIGNOFF OPEN. The least and greatest value of each row over its nine
points, from that run's ``spec/values.csv``:

====================  =========  ======================  =========  ======================
Row                   Least      At                      Greatest   At
====================  =========  ======================  =========  ======================
restore_buf_x1_A      1.662      slow_3p00V_125C, 125 C  2.056      typ_3p30V_27C, -40 C
restore_buf_x2_A      1.662      slow_3p00V_125C, 125 C  2.056      typ_3p30V_27C, -40 C
restore_and2_x1_A     1.881      slow_3p00V_125C, 125 C  2.341      slow_3p00V_125C, -40 C
restore_and2_x1_B     1.902      slow_3p00V_125C, 125 C  2.388      slow_3p00V_125C, -40 C
restore_and3_x1_A     1.875      slow_3p00V_125C, 125 C  2.339      slow_3p00V_125C, -40 C
restore_and3_x1_B     1.898      slow_3p00V_125C, 125 C  2.386      slow_3p00V_125C, -40 C
restore_and3_x1_C     1.850      slow_3p00V_125C, 125 C  2.359      slow_3p00V_125C, -40 C
swing_buf_x1 (mV)     556.7      fast_3p60V_m40C, -40 C  751.1      typ_3p30V_27C, 125 C
swing_buf_x2 (mV)     556.7      fast_3p60V_m40C, -40 C  751.1      typ_3p30V_27C, 125 C
swing_and2_x1 (mV)    555.7      fast_3p60V_m40C, -40 C  749.5      typ_3p30V_27C, 125 C
swing_and3_x1 (mV)    554.3      fast_3p60V_m40C, -40 C  746.9      typ_3p30V_27C, 125 C
swing_cmos2fscl (mV)  539.0      slow_3p00V_125C, -40 C  717.6      fast_3p60V_m40C, 125 C
swing_tie (mV)        569.4      fast_3p60V_m40C, -40 C  765.1      slow_3p00V_125C, 125 C
static_buf_x1 (%)     0          fast_3p60V_m40C, -40 C  0.0002     typ_3p30V_27C, 27 C
static_buf_x2 (%)     0          fast_3p60V_m40C, -40 C  0.00004    typ_3p30V_27C, 27 C
static_and2_x1 (%)    0.0006     fast_3p60V_m40C, -40 C  0.0028     slow_3p00V_125C, 125 C
static_and3_x1 (%)    0.0010     fast_3p60V_m40C, -40 C  0.0049     slow_3p00V_125C, 125 C
static_cmos2fscl (%)  0.006      fast_3p60V_m40C, -40 C  0.050      slow_3p00V_125C, 125 C
static_fscl2cmos (%)  0.000005   slow_3p00V_125C, -40 C  0.0028     fast_3p60V_m40C, 125 C
static_tie (%)        0          every point             0          every point
mirror_buf_x1 (uA)    0.016      slow_3p00V_125C, 125 C  0.578      fast_3p60V_m40C, -40 C
toggle_buf_x1 (MHz)   711.5      slow_3p00V_125C, 125 C  742.8      typ_3p30V_27C, -40 C
====================  =========  ======================  =========  ======================

The restore and dc rows of buf_x2 equal buf_x1's after extraction too, since they are DC figures and the two
cells differ only in their wiring capacitance. The and2_x1 with B on the tie swung 555.7 mV at the least
(fast_3p60V_m40C, -40 C), and its ratio from A was at least 1.881 (slow_3p00V_125C, 125 C), as with B on the
reference. Each into one buf_x1, buf_x2 toggles at 797 to 880 MHz and buf_x1 at 711 to 743 MHz. and3_x1
toggles at 482 to 507 MHz from A, 402 to 435 MHz from B and 315 to 334 MHz from C, the least of each at
slow_3p00V_125C and 125 C. Its tail current lies between 19.93 and 20.13 uA.

The DC rows of the earlier cells read as in the run of 82b3a83 on the layouts before the new placement encoding,
except the greatest spread of and2_x1, which fell from 0.034% to 0.0028%. toggle_buf_x1 rose from 692.5 to
729.5 MHz in that run to 711.5 to 742.8 MHz.

Over the 30 mismatch samples the buf_x1 ratio lay between 1.780 and 1.947, where it lay between 1.782 and 1.977
in the run of 82b3a83. The tables below are older: each names its own run.

The figures below come from ``signoff run signoff/dustack.toml --only spec -j 2`` on 2026-12-19 at commit
9dd3a1b, on the extracted cells. Every buf_x1 row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Ratio
     - Swing (mV)
     - Spread (%)
     - VL error (uA)
     - fmax (MHz)
   * - typ_3p30V_27C
     - -40
     - 2.056
     - 568
     - 0
     - 0.34
     - 640
   * - typ_3p30V_27C
     - 27
     - 1.861
     - 640
     - 0
     - 0.27
     - 653
   * - typ_3p30V_27C
     - 125
     - 1.691
     - 751
     - 0
     - 0.21
     - 635
   * - slow_3p00V_125C
     - -40
     - 2.054
     - 579
     - 0
     - 0.09
     - 640
   * - slow_3p00V_125C
     - 27
     - 1.856
     - 650
     - 0
     - 0.04
     - 650
   * - slow_3p00V_125C
     - 125
     - 1.662
     - 751
     - 0
     - 0.02
     - 624
   * - fast_3p60V_m40C
     - -40
     - 2.054
     - 557
     - 0
     - 0.58
     - 637
   * - fast_3p60V_m40C
     - 27
     - 1.858
     - 627
     - 0
     - 0.49
     - 652
   * - fast_3p60V_m40C
     - 125
     - 1.691
     - 738
     - 0
     - 0.41
     - 638
   * - limit
     -
     - at least 1.5
     - at least 400
     - at most 5
     - at most 1
     - at least 200

Over the 30 mismatch samples at the typical corner and 27 C the ratio lies between 1.784 and 2.009.

and2_x1 has no extracted netlist yet. Its figures below come from the schematics, with
``signoff sim signoff/dustack.toml BENCH --schematic -j 3`` for each of the three benches on 2026-12-20, on the
uncommitted working tree that added the cell. Every and2_x1 row is met there. The buf_x1 figures of the same
runs agree with ``sizing_buf_x1.rst`` to the digits given there.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Ratio A
     - Ratio B
     - Swing (mV)
     - Spread (%)
     - Tail (uA)
     - fmax A (MHz)
     - fmax B (MHz)
   * - typ_3p30V_27C
     - -40
     - 2.337
     - 2.387
     - 567
     - 0.0008
     - 20.04
     - 790
     - 594
   * - typ_3p30V_27C
     - 27
     - 2.109
     - 2.145
     - 639
     - 0.0010
     - 20.04
     - 770
     - 585
   * - typ_3p30V_27C
     - 125
     - 1.911
     - 1.937
     - 750
     - 0.0014
     - 20.06
     - 742
     - 563
   * - slow_3p00V_125C
     - -40
     - 2.340
     - 2.387
     - 578
     - 0.0012
     - 19.94
     - 787
     - 593
   * - slow_3p00V_125C
     - 27
     - 2.107
     - 2.141
     - 649
     - 0.0016
     - 19.95
     - 766
     - 581
   * - slow_3p00V_125C
     - 125
     - 1.881
     - 1.902
     - 749
     - 0.0028
     - 19.97
     - 731
     - 557
   * - fast_3p60V_m40C
     - -40
     - 2.331
     - 2.384
     - 556
     - 0.0006
     - 20.13
     - 788
     - 591
   * - fast_3p60V_m40C
     - 27
     - 2.103
     - 2.141
     - 626
     - 0.0007
     - 20.13
     - 769
     - 584
   * - fast_3p60V_m40C
     - 125
     - 1.909
     - 1.937
     - 737
     - 0.0009
     - 20.14
     - 743
     - 564
   * - limit
     -
     - at least 1.5
     - at least 1.5
     - at least 400
     - at most 5
     -
     -
     -

Over the 30 mismatch samples at the typical corner and 27 C the and2_x1 ratios lie between 2.020 and 2.226 (A)
and 2.073 and 2.290 (B), and the swing between 559 and 671 mV. The fmax of input B is about 25 % below that of
A, because a switch of B must also move the level-2 node N2 before the current reaches the output.

The translator figures below come from the schematics, with
``signoff sim signoff/dustack.toml BENCH --schematic -j 2`` for each bench, at the typical corner and then at
the slow and fast corners together, on 2026-12-20 on the working tree over commit b1c939d. Every row of theirs
is met there.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - cmos2fscl swing (mV)
     - cmos2fscl spread (%)
     - cmos2fscl current (uA)
     - cmos2fscl tail (uA)
     - fscl2cmos spread (%)
     - fscl2cmos current (uA)
     - cmos2fscl fmax (MHz)
     - fscl2cmos fmax (MHz)
   * - typ_3p30V_27C
     - -40
     - 543
     - 0.011
     - 56.97
     - 19.91
     - 0.0000
     - 40.93
     - 596
     - 574
   * - typ_3p30V_27C
     - 27
     - 612
     - 0.012
     - 54.68
     - 19.88
     - 0.0001
     - 40.90
     - 630
     - 545
   * - typ_3p30V_27C
     - 125
     - 715
     - 0.015
     - 52.71
     - 19.83
     - 0.0008
     - 40.91
     - 656
     - 468
   * - slow_3p00V_125C
     - -40
     - 539
     - 0.023
     - 51.74
     - 19.67
     - 0.0000
     - 40.36
     - 563
     - 749
   * - slow_3p00V_125C
     - 27
     - 600
     - 0.030
     - 50.33
     - 19.60
     - 0.0000
     - 40.36
     - 588
     - 710
   * - slow_3p00V_125C
     - 125
     - 680
     - 0.050
     - 48.69
     - 19.47
     - 0.0004
     - 40.37
     - 600
     - 630
   * - fast_3p60V_m40C
     - -40
     - 541
     - 0.006
     - 63.36
     - 20.07
     - 0.0001
     - 41.52
     - 625
     - 426
   * - fast_3p60V_m40C
     - 27
     - 610
     - 0.006
     - 59.77
     - 20.05
     - 0.0002
     - 41.45
     - 663
     - 422
   * - fast_3p60V_m40C
     - 125
     - 718
     - 0.006
     - 56.73
     - 20.02
     - 0.0029
     - 41.43
     - 693
     - 414
   * - limit
     -
     - at least 400
     - at most 5
     -
     -
     - at most 5
     -
     -
     -

Y of fscl2cmos sits at VDD in the high state and within 0.71 uV of VSS in the low state. Its fmax is lowest at
the fast corner and highest at the slow corner. Over the 30 mismatch samples at the typical corner and 27 C the
swing of cmos2fscl lies between 572 and 691 mV.

The spec check took 110 s on two cores (204 s of CPU): 39 restore runs of 2.4 s each on average, 9 dc runs of
0.7 s and 9 toggle runs of 11.9 s. A whole ``signoff run signoff/dustack.toml -j 2`` at commit 0cf3a03 on the
same day took 197 s, with the spec check at 122 s, and ended SIGNOFF OPEN. Both runs were held to two cores by
signoff's ``-j 2``, not by taskset. The unit tests (``.venv/bin/python -m pytest -q tests/python``) passed, 82
of them in 32 s. With the translators, ``test_benches.py`` alone took 140 s and 175 s in two runs, most of it
in the toggle deck at 44 s and the eight long transients.
