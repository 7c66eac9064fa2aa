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
* In a cell of two inputs the other input is held at 1 (the level that lets an AND tree pass the edge).
* Both outputs of the pair carry the table's load. A delay runs from the input's 50% point to the output's
  midpoint between its settled levels, and an output slew is the 20% to 80% time of that swing.
* The grid is 5 input slews (0.05 to 2.5 ns) by 5 loads (1 to 40 fF). The same process also runs every
  midpoint between them. Where the centre of a grid cell is off the bilinear value of its corners by more than
  2%, that midpoint's slew and load join the index, up to two of each, so most tables are 7 by 7.
* Every transient must end within 5% of the output's settled level. A run that does not is an error, because
  its energy would be cut short.
* Pin capacitance is the charge that the input source gives over the transient, divided by the level swing,
  for each edge.
* Leakage is the power of every port's source in each input state. The fixture draws from a source of its own,
  because bias_ref is a cell of its own and a row cell must not carry its power.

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

Single-ended arcs of a differential pair
----------------------------------------

Liberty describes each output against the true input pin, and the tables ramp A and A_N alike, as signoff's arcs
check does. In a chain the pair that drives a stage is the previous stage's Y and Y_N, whose edges differ, so a
single edge of a chain differs from its arc. A chain of eight extracted buf_x1 at the typical corner
(``tests/python/built/test_datasheet_chain.py``, run on 2026-12-19) gave these stage delays against the tables
at the same load and at the slew the cell gives itself:

.. list-table::
   :header-rows: 1

   * - Fanout
     - Edge
     - Tables (ps)
     - Chain (ps)
   * - 1
     - Y rise, Y fall, Y_N rise, Y_N fall
     - 249, 333, 186, 262
     - 269, 257, 246, 258
   * - 1
     - mean
     - 257
     - 258
   * - 4
     - Y rise, Y fall, Y_N rise, Y_N fall
     - 528, 727, 491, 687
     - 641, 670, 603, 597
   * - 4
     - mean
     - 608
     - 628

The mean of the four edges agrees within 3%, and a timer's path delay through a chain of like stages is right on
average, but one edge can read up to 30% high or 20% low. The datasheet gives the mean, and the test holds it to
the chain within 10%.

Tests
-----

``tests/python/test_char.py`` runs the characteriser on stand-in netlists in ``tests/cases/char``. An RC buffer
(each output follows A through 100 kohm into 1 fF, 5 fF on A, 33 kohm across the supply) gives figures worked out in
the test's comments: a 199.5 ps delay and a 1.21 ns slew at a 1.2 ns input slew and 1 fF, the pin capacitances, 330 uW of
leakage and an internal energy of -10.89 fJ. Other stand-ins have an unknown model, outputs that never move, and
outputs that never settle, and a garbled wrdata file is planted in a run; each stops with the cell, corner and
point named, and a failed run writes no file.
