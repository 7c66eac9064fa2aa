Characterisation
================

``char/characterise.py`` writes the Liberty views ``lib/dustack_CORNER.lib`` of the three corners and the specify
blocks of the Verilog models. It simulates the netlists that ``signoff extract`` writes (``build/extracted``), with
the kit's corner models and the bias fixture of ``signoff/dustack.toml``, in one ngspice process for each cell and
corner. That process settles every input state, then loops over the whole table with ``alter`` and repeated
transients, so the models are loaded once. The processes run in parallel, as many as the cores that the run may
use, each in its own folder under ``build/char`` and with ngspice on one thread.

``make char`` writes the views into ``build/lib`` and ``build/verilog``, and ``make lib`` copies them over the
committed ones. Signoff's rebuilt check holds the committed views to the built ones. Nothing is written when any
cell fails at any corner: a missing netlist, an ngspice error, a measure that fails or a garbled output stops the
run with the cell, the corner and the point named.

Method
------

The stimulus and the measures follow signoff's arcs check, so that its fresh runs agree with the tables.

* Each input pair switches in complement (A rises as A_N falls) between the levels that the configuration gives
  the pins (1.65 V and 2.30 V), as a straight ramp. The table's slew is the 20% to 80% time of that ramp.
  A CMOS input (cmos2fscl's A) has no complement and switches between 0 V and the corner's supply, which the
  configuration writes as ``vdd``. A CMOS output (fscl2cmos's Y) is measured like the others, between the
  levels it settles at.
* In a cell of two or three inputs the other inputs are held at 1 (the level that lets an AND tree pass the edge).
* Both outputs of the pair carry the table's load. A delay runs from the input's 50% point to the output's
  midpoint between its settled levels, and an output slew is the 20% to 80% time of that swing.
* Every output has an arc from each pin of a pair (A and A_N), timed from that pin's own midpoint in the same
  run, and the specify blocks list the same paths, such as ``(A_N => Y)``. The complement's arc has the
  opposite sense.
* The grid is 5 input slews (0.05, 0.15, 0.4, 1.0 and 2.5 ns) by 5 loads (1, 4, 10, 20 and 40 fF). Signoff's
  arcs check simulates tables at their grid points, and the path check reads them between points. Until
  fc867bf every midpoint was run as well, and up to two of each joined the index where a table bent by more
  than 2%. On the 5 by 5 tables alone the path check kept the same three misses, each closer to ngspice
  (and2_x1 through A rising, 0.832 to 0.878 at the fast corner), and no ratio moved by more than 0.06, so the
  midpoints are no longer run. A corner of buf_x1 now takes 4.8 s on one core, and one of and2_x1 16.6 s.
* ngspice's largest time step is 20 ps, and its own error control refines every edge. With the earlier bound
  of a twentieth of the input ramp, at most 10 ps, a corner of buf_x1 took 20.4 s on one core against 10.4 s
  now, and and2_x1 85 s against 36 s; on the 5 by 5 grid of buf_x1 at the typical corner the tables moved by at
  most 0.18% in delay and 0.30% in slew (runs of 2026-12-20 on 1e3ca62's netlists).
* Every transient must end within 5% of the output's settled level. A run that does not is an error, because
  its energy would be cut short.
* A transient runs 3 ns past the input ramp and 0.25 ns more for each fF of load, and 5 ns past it for a cell
  of three levels. On the layout of and3_x1 in 3c6b2d5, Y_N carries 9.2 fF of wiring, 1.6 fF of it to VBP
  (``make check-wiring``), and it nears its low level with a time constant of about 0.8 ns. After 3 ns it was
  still 37 mV away at typ_3p30V_27C (C rising, 50 ps, 1 fF), against 2.7 mV on the schematic, and 24 mV with
  VBP held by an ideal source, so about a third of the miss comes back through VBP.
* Pin capacitance is the charge that the input source gives over the transient, divided by the level swing,
  for each edge.
* Leakage is the power of every port's source in each input state. The fixture draws from a source of its own,
  because bias_ref is a cell of its own and a row cell must not carry its power.
* The tie has no inputs. Its outputs have the functions "1" and "0" and no arcs, its one state gives
  ``cell_leakage_power`` alone, and its Verilog model has no specify block. The characteriser fails when the
  constant 1 output does not sit above the constant 0 output. Signoff's logic and liberty checks judge the tie,
  and its arcs check simulates nothing of it ("no Liberty arc to simulate: tie"), so the tie's leakage figure is
  not compared there. The dc bench measures the same supply current for the static_tie row.

An FSCL cell draws a flat supply current, so the supplies give almost nothing beyond the static power when it
switches. A timer adds C VDD\ :sup:`2` for every rising output as the load's switching energy, so the internal
energy of an edge is what the supplies give beyond the static power less C VDD\ :sup:`2` for each output that
rises, and it is negative. Both outputs of a pair switch at every edge, so the first output (Y) carries the whole
energy of the edge and its complement none, and a timer counts it once.

The Verilog delays are those of the typical tables at the first grid point (by load, then by slew) whose every
delay lies inside the range of its table at every corner, as the liberty check asks.

Agreement with signoff
----------------------

Signoff's arcs check simulates each table again at one grid point and at the bends it finds. In
``signoff run signoff/dustack.toml --only liberty,arcs,logic,rebuilt`` of 2026-12-19 every item passed. The largest
deviations of buf_x1 were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay
     - Slew
     - Pin capacitance
     - Energy at 50 ps and 1 fF
   * - typ_3p30V_27C
     - 0.2%
     - 0.5%
     - 0.1%
     - -21.77 fJ against -21.78 fJ
   * - slow_3p00V_125C
     - 0.3%
     - 0.5%
     - 0.1%
     - -15.88 fJ against -15.91 fJ
   * - fast_3p60V_m40C
     - 0.8%
     - 0.5%
     - 0.1%
     - -25.98 fJ against -25.99 fJ

Timing of differential paths
----------------------------

An FSCL stage switches when its input pair crosses, while a timer follows one net at a time. In a chain the
pair that drives a stage is the previous stage's Y and Y_N, whose edges differ, and the next stage switches
only at their crossing. With arcs from the true pins alone, as the step 2 Liberty had, a timer never sees the
later net of a pair: and2_x1 drives its Y up early and its Y_N down late, so every rising edge was timed short.

The library now has arcs from both pins of every pair, from the same runs. The timer then takes, at each
stage, the later of the two nets, which is never earlier than their crossing, so a path is timed late rather
than early. The arcs check re-simulates the complement's tables like the others, and a skewed drive is not
used, because signoff ramps a pair with one waveform.

The path check (``checks/paths``, ``make check-paths``) holds the Liberty to the chains. For every FSCL input
of every cell with a pair output, a chain of nine extracted cells runs in ngspice, each output pair driving
the next stage and, at fanout 4, three more cells through the same input, with the other inputs held at 1.
The translators sit on one path: two buf_x1, fscl2cmos into N cmos2fscl, the first of which drives N buf_x1,
and two buf_x1. The chains run at all three corners in the characteriser's worker pool, one ngspice process a
chain, and the same netlists go to OpenSTA on the committed Liberty. A stage delay in ngspice runs from the
crossing of the input pair to that of the output pair (a CMOS net at its midpoint), over stages 3 to 7 of a
chain; in OpenSTA a pair arrives with its later net. The check prints every stage, input, fanout, corner and
edge, and it fails where STA reads more than 5% below ngspice, unless a row ``plan:check:paths:ITEM`` of
``signoff/pending`` lists that miss with its figure. A listed row that is met fails too.

A chain allows each stage 0.8 ns at fanout 1 and 2 ns at fanout 4, and a chain of a cell of three levels
2.5 ns and 6 ns. and3_x1 through C takes up to 1.44 ns a stage at fanout 1 and 2.25 ns at fanout 4
(slow_3p00V_125C), so the shorter windows end before the edge leaves the chain. At fanout 4 the 33 cells of an
and3_x1 chain also kick the shared VBP by about 25 mV through Y_N's coupling, and the outputs came back within 5%
of the swing only some 30 ns after an edge. On the schematic VBP moved by 1 mV in the same chain. With 4 ns a
stage, the fanout-4 chains through B and C still ended unsettled at the typical and slow corners (runs of
2026-12-21 on the netlists of 3c6b2d5).

On the even layouts (section Even output loads below) and3_x1 through C takes up to 1.29 ns a stage at fanout 1
and 1.97 ns at fanout 4, and its Y_N carries 1.20 fF to VBP. The fanout-4 window of a three-level cell is now
4 ns a stage. At 4 ns and at 4.5 ns every and3_x1 chain settled within 5% at all three corners, and against
the 6 ns window the rises were the same and the falls, which start where the first window ends, moved by at most
10.4 ps at 4 ns (through A at the slow corner, 1064 ps) and 7.1 ps at 4.5 ns (runs of 2026-12-21 on the
netlists of 22d9f54). The shorter window takes about a third off these nine chains, which were 1,450 of the
2,770 core-seconds of the characterisation pool.

On the views of 3c6b2d5 the check times 120 stage edges, and eleven read more than 5% short, each listed in
``signoff/pending`` with its figure:

* the rise of and2_x1 through A at fanout 1 (typical and fast corners) and fanout 4 (fast), 0.872 to 0.946, as
  on the earlier layouts,
* seven edges of and3_x1, 0.832 to 0.944: through A the rise and fall at fanout 1 and the fall at fanout 4 at
  the fast corner and the fall at fanout 4 at the typical corner, and through B the fall at fanout 1 at every
  corner,
* the rise of fscl2cmos into one cmos2fscl at the slow corner, 0.949.

On the short falls of and3_x1, Y_N rises in 1.2 to 1.7 times the time that Y takes to fall, so the pair crosses
late. The least ratio is 0.832, through A at fanout 4 at the fast corner.

Even output loads
~~~~~~~~~~~~~~~~~

and2_x1 and and3_x1 now carry a load on Y_N for the drains that their trees put on Y, so every output pair of the
library is within 1.06 in total capacitance (*Layout generator*, section Even output loads). The table gives the
chains' stage delays and the ratio of STA to ngspice at the typical corner before (the views of 3231d91) and after
(the views of 3b0782b, with the 4 ns fanout-4 window of three-level chains above), from ``make char`` and ``make
check-paths`` on 2026-12-21. The first figure of a pair is the rise of the output's true net.

.. list-table::
   :header-rows: 1

   * - Stage, typ_3p30V_27C
     - ngspice before (ps)
     - ngspice after (ps)
     - STA / ngspice before
     - STA / ngspice after
   * - and2_x1 through A, fanout 1
     - 327 / 320
     - 332 / 333
     - 0.896 / 1.025
     - 0.949 / 0.966
   * - and2_x1 through A, fanout 4
     - 770 / 772
     - 771 / 773
     - 1.035 / 1.092
     - 1.051 / 1.078
   * - and2_x1 through B, fanout 1
     - 615 / 407
     - 582 / 397
     - 1.250 / 1.021
     - 1.254 / 1.019
   * - and2_x1 through B, fanout 4
     - 1137 / 929
     - 1105 / 895
     - 1.206 / 1.062
     - 1.199 / 1.060
   * - and3_x1 through A, fanout 1
     - 478 / 481
     - 445 / 436
     - 0.964 / 0.951
     - 1.024 / 0.908
   * - and3_x1 through A, fanout 4
     - 935 / 955
     - 878 / 874
     - 1.088 / 0.920
     - 1.143 / 0.909
   * - and3_x1 through B, fanout 1
     - 808 / 497
     - 724 / 440
     - 1.137 / 0.930
     - 1.123 / 0.951
   * - and3_x1 through B, fanout 4
     - 1255 / 986
     - 1171 / 900
     - 1.182 / 1.031
     - 1.169 / 0.970
   * - and3_x1 through C, fanout 1
     - 1173 / 689
     - 1042 / 598
     - 1.361 / 1.070
     - 1.328 / 1.112
   * - and3_x1 through C, fanout 4
     - 1750 / 1336
     - 1558 / 1163
     - 1.312 / 1.002
     - 1.254 / 0.962
   * - buf_x1 through A, fanout 1
     - 226 / 222
     - 226 / 222
     - 1.135 / 1.124
     - 1.135 / 1.124
   * - buf_x1 through A, fanout 4
     - 573 / 578
     - 573 / 578
     - 1.151 / 1.134
     - 1.151 / 1.134
   * - buf_x2 through A, fanout 1
     - 208 / 213
     - 210 / 215
     - 1.135 / 1.162
     - 1.157 / 1.151
   * - buf_x2 through A, into buf_x1, fanout 1
     - 183 / 186
     - 185 / 189
     - 1.238 / 1.266
     - 1.254 / 1.242
   * - buf_x2 through A, fanout 4
     - 560 / 561
     - 568 / 569
     - 1.158 / 1.109
     - 1.154 / 1.113
   * - buf_x2 through A, into buf_x1, fanout 4
     - 320 / 330
     - 323 / 333
     - 1.176 / 1.165
     - 1.185 / 1.155
   * - cmos2fscl, fanout 1
     - 122 / 238
     - 123 / 241
     - 1.755 / 1.939
     - 1.744 / 1.934
   * - cmos2fscl, fanout 4
     - 306 / 579
     - 308 / 581
     - 1.642 / 1.389
     - 1.631 / 1.391
   * - fscl2cmos, fanout 1
     - 1586 / 1276
     - 1412 / 1249
     - 0.993 / 1.055
     - 0.991 / 1.084
   * - fscl2cmos, fanout 4
     - 1622 / 1329
     - 1450 / 1308
     - 0.995 / 1.042
     - 0.992 / 1.065

The fanout-1 cost of the even loads is 5 ps on the rise and 13 ps on the fall of and2_x1 through A (332 / 333 ps
against 327 / 320 ps), and its fanout-4 stage is within 1 ps of before. Every other and2_x1 and and3_x1 stage
is faster, by up to 192 ps (and3_x1 through C at fanout 4, 1750 to 1558 ps), because and2_x1's B pair and the
chosen and3_x1 layout carry less wiring.

After the change ten of the 120 stage edges read more than 5% short, where eleven did, each listed in
``signoff/pending`` with its figure. The least ratio is 0.831 (and3_x1 through A, fanout 4, fast corner, fall,
0.832 before). The rows of and2_x1 through A at fanout 4, of and3_x1 through B at fanout 1 at the typical and
slow corners, and of fscl2cmos at the slow corner are met and left the list. Three are new: and2_x1 through A at
fanout 1, fast corner, fall (0.937), and3_x1 through A at fanout 1, typical corner, fall (0.908), and and3_x1
through B at fanout 4, fast corner, fall (0.936).

The remaining misses come from the shape of the input pair. In every stage of these chains the rising net of a
pair passes its midpoint about 190 ps before the falling net (60 ps in buf_x1's chain), and the pair's difference
moves 17 to 28% slower than its later net, whose slew indexes the Liberty. One stage of each chain was run again
on its own with its real load (and2_x1 through A at fanout 1 and and3_x1 through A at fanout 4, both at the fast
corner). Driven by the input pair recorded in the chain it gave the chain's delay within 6 ps (284 against 285 ps
and 746 against 751 ps). Driven by mirror-image ramps between the same levels at the later net's slew, as the arcs
are characterised, it gave the Liberty's figure, 268 against 267 ps and 667 against 646 ps from the later input
net to the later output net. The skew alone or the unequal slews alone account for only part of it. Single-net
arcs indexed by one net's slew cannot carry this, and signoff ramps a pair with one waveform, so these edges stay
listed.

fscl2cmos into one cmos2fscl at the slow corner now reads 0.955. A second simulation of the stage on the
layout of 3231d91 split its earlier shortfall (87 ps of 1725 ps): 62 ps come from the levels that buf_x1 drives
at the slow corner and 125 C (1.620 to 2.373 V, where the arcs are characterised between 1.65 and 2.30 V),
23 ps from the slow tail of the driving pair, 5 ps from its skew and none from the load.

The table gives the ratio of STA to ngspice before (the Liberty of 7baafe1, true-pin arcs only) and after
(the Liberty of 1e3ca62), from ``make char`` and ``make check-paths`` at 1e3ca62 on 2026-12-20. The rise of
a stage is the rise of its output's true net. The slow and fast corners are in the check's own print.

.. list-table::
   :header-rows: 1

   * - Stage, typ_3p30V_27C
     - ngspice rise / fall (ps)
     - Before, rise / fall
     - After, rise / fall
   * - buf_x1, fanout 1
     - 227 / 232
     - 0.82 / 1.13
     - 1.12 / 1.13
   * - buf_x1, fanout 4
     - 585 / 590
     - 0.83 / 1.16
     - 1.13 / 1.16
   * - and2_x1 through A, fanout 1
     - 320 / 300
     - 0.53 / 1.03
     - 0.89 / 1.03
   * - and2_x1 through A, fanout 4
     - 758 / 734
     - 0.80 / 1.12
     - 1.01 / 1.12
   * - and2_x1 through B, fanout 1
     - 547 / 357
     - 0.62 / 1.02
     - 1.20 / 1.03
   * - and2_x1 through B, fanout 4
     - 1063 / 863
     - 0.82 / 1.12
     - 1.15 / 1.12
   * - fscl2cmos, into 1 cmos2fscl
     - 1494 / 1286
     - 0.95 / 1.08
     - 0.99 / 1.08
   * - cmos2fscl, into 1 buf_x1
     - 123 / 326
     - 1.75 / 1.75
     - 1.75 / 1.75

Before, 20 of the 60 stage edges read more than 5% short, down to 0.36 (and2_x1 through A at the fast
corner). After, three do, all of them the rise of and2_x1 through A: 0.887 at the typical corner and fanout 1,
0.832 and 0.929 at the fast corner and fanout 1 and 4. They are listed in ``signoff/pending``. Y carries the
drains of A_N and B_N against Y_N's one device, so in that chain Y rises in about 720 ps while Y_N falls in
440 ps. The pair then crosses late and slowly, and the output follows the slow differential, which no
single-net arc can see: the later net's arc is read at its own fast slew. buf_x1, whose nets are alike, reads
1.05 to 1.29 with the complement arcs. Evening the loads later took that rise to 0.949 and 0.924, not past the limit,
because the pair's shape remains (section Even output loads above).

The method is pessimistic where the two nets differ most. cmos2fscl reads 1.29 to 1.91, because its Y moves well
after its Y_N (178 ps against 6 ps in the specify block), and a path through it is timed from Y. buf_x1 reads up to 1.29 at the
slow corner.

Tests
-----

``tests/python/test_char.py`` runs the characteriser on stand-in netlists in ``tests/cases/char``. An RC buffer
(each output follows A through 100 kohm into 1 fF, 5 fF on A, 33 kohm across the supply) gives figures worked out in
the test's comments: a 199.5 ps delay and a 1.21 ns slew at a 1.2 ns input slew and 1 fF, the pin capacitances, 330 uW of
leakage and an internal energy of -10.89 fJ. Other stand-ins have an unknown model, outputs that never move, and
outputs that never settle, and a garbled wrdata file is planted in a run; each stops with the cell, corner and
point named, and a failed run writes no file.
