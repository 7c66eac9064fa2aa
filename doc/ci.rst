CI time
=======

``.ci/run`` runs ``make check``, which runs the set-up when a Debian package or the Python environment is
missing and prints the time of each step. Every step takes its number of workers from the machine: ``make -jN``
for the cells, the generator build and the extraction, N workers of pytest, N ngspice processes in the
characteriser's pool (one thread each) and N threads in OpenROAD, where N is what ``nproc`` gives for the cores
that the run may use. ``make check JOBS=2`` sets N by hand. The sign-off run chooses its own parallelism.

Machines of the same kind differ about twofold in speed, so every table below names the machine by its speed
reference: the toggle deck of the sign-off at typ_3p30V_27C and 27 C (``spec/toggle/typ_3p30V_27C_temp_27`` of
the sign-off folder) run alone with ngspice on one idle core.

All cores and two cores
-----------------------

``.ci/run`` of 047c25d in two fresh clones on 2026-12-21, with an empty HOME, on one machine with 8 cores whose
speed reference is 93 s: first on all 8 cores with nothing else running, then held to two cores by ``taskset -c
0,1`` while other runs (generator builds and a characterisation) used cores 2 to 7. The Debian packages had
been installed by an earlier run on the machine, so the environment step timed only the Python environment.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Limit on more workers
   * - environment
     - 35
     - 39
     - the Python environment installs on one core
   * - unit
     - 208
     - 315
     - one worker runs the toggle deck of the typical corner and then a long transient of the same deck, about
       twice the speed reference
   * - gds
     - 295
     - 373
     - and2_x1 builds on one core in about 290 s at this commit, and every other cell is done before it
   * - check-template, check-solver, extract, check-wiring
     - 50
     - 51
     - the solver check runs its cells one after another
   * - char
     - 100
     - 449
     - none: 45 runs of 5 to 60 s each
   * - check-paths, block, pending
     - 24
     - 48
     - OpenROAD's steps on a block of 22 cells gain little from threads
   * - signoff
     - 333
     - 859
     - its own
   * - total
     - 1045 (17 minutes)
     - 2133 (36 minutes)
     -

On all cores the run takes 49% of the run on two cores. The characterisation gains the full factor of four,
the sign-off 2.6 and the unit tests 1.5. The gds step is held by one cell, so it gains only 21%.

Earlier runs
------------

The runs below were held to two cores by ``taskset -c 0,1`` while other runs used the other cores, in fresh
clones of main with an empty HOME, on a machine about 1.8 times as fast as the one above: the nine toggle decks
of the sign-off took 453 core-seconds in the run of 55d2a00 there and 800 in the two-core run of 047c25d here,
each from the deck's writing to its post script's log. The runs are 5de6941
(the eight row cells of build step 2, the block and the path check) and 22057df (the same after the cuts below)
on 2026-12-20, and 55d2a00 (buf_x2 and the tie added) on 2026-12-21. Every step ran under ``make -j2``. The run
of 7baafe1, on a slower machine, took 30 minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - 5de6941 (s)
     - 22057df (s)
     - 55d2a00 (s)
   * - environment (Python environment)
     - 16
     - 25
     - 16
   * - unit: generator build, its 28 tests and the Python tests on two workers
     - 181
     - 124
     - 115
   * - gds: the row cells and the site LEF; and2_x1 takes most of it
     - 145
     - 185
     - 193
   * - check-template
     - 1
     - 0
     - 0
   * - check-solver
     - 14
     - 19
     - 28
   * - extract
     - 4
     - 6
     - 8
   * - check-wiring
     - 1
     - 0
     - 0
   * - char: Liberty at three corners and the chains of the path check, in one pool
     - 378
     - 142
     - 213
   * - check-paths
     - 1
     - 1
     - 2
   * - block
     - 13
     - 14
     - 21
   * - pending
     - 0
     - 0
     - 0
   * - signoff run: every check, with the three faults
     - 332
     - 287
     - 438
   * - total
     - 1086 (18 minutes)
     - 803 (13 minutes)
     - 1034 (17 minutes)

The cuts, each with its figures in the notes named: ngspice's largest step of 20 ps in characterisation and in
the chains, and the 5 by 5 grid without midpoints (``characterisation.rst``); the 2 mV restoration sweep and a
toggle loop that stops after every output misses (``benches.rst``); the Python tests on two workers. The gds
step moved by 40 s between the runs with no change to the generator.

Sign-off share
--------------

Each group of checks was also run alone on two cores on 2026-12-20 (``signoff run signoff/dustack.toml --only
...``): the drawn and models groups in the clone of 22057df, the spec check in a copy of the clone of fc867bf,
whose benches are the same, and each logic cell alone in a scratch copy of the clone of 22057df whose
configuration lists only that cell (``--only logic,arcs,drc,lvs,pex``). The bench runs are summed from the
folders of the run of 22057df, from each deck's writing to its post script's log, in core-seconds.

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds on two cores
     - Ours to shorten
   * - drc, abutment, lvs, pex, lef, original, routed, rebuilt
     - 32
     - no: the kit's decks on our layouts
   * - liberty, logic, arcs
     - 15
     - no: fresh runs of our tables
   * - one logic cell alone (drc, lvs, pex, logic, arcs)
     - 18 to 19, the same for buf_x1 and and2_x1
     - no
   * - spec: the restore, dc and toggle benches at nine points and 30 samples
     - 218 (toggle 244 to 265, restore 125 to 177, dc 13 core-seconds)
     - yes: our decks
   * - faults, within the whole run
     - 56
     - the patch builds are ours

The whole run overlaps its checks, so its parts add up to more than its 287 s. The benches are the part we can
shorten, and the toggle deck is most of it.

Forecast
--------

Units measured on this machine on 2026-12-20. A figure on one core is halved where the step runs two at a time.

.. list-table::
   :header-rows: 1

   * - Unit
     - Measured
     - Two cores
   * - pair run of characterisation, three corners, 5 by 5
     - 4.8 s a corner for buf_x1, 16.6 s for and2_x1's two pairs, on one core
     - 7 s (one-level), 12 s (two-level)
   * - chain input, fanout 1 and 4, three corners
     - fanout 1: 1.5 s (buf_x1), 3.0 s (and2_x1); fanout 4: 13 s, 28 s; one core a corner
     - 22 s (one-level), 46 s (two-level), 9 s (the translator path)
   * - bench point, typ_3p30V_27C, 27 C
     - restore 2.0 s, dc 1.5 s, toggle 22.4 s on one core
     - 218 s for the nine points and 30 samples
   * - logic cell in the sign-off (drawn and models checks)
     - 18 to 19 s alone
     - about 15 s in the whole run
   * - cell rebuild in a fault copy
     - buf_x1 about 20 s; and2_x1 155 s on one core
     - the same: one cell builds on one core
   * - study point, typ_3p30V_27C, 27 C, 2.5 ns allowed a stage
     - 23-stage cascade of buf_x1: fanout 1 9.7 s, 3 41 s, 5 99 s; 39-stage ring about 40 s (the chains' rate
       of 0.012 core-seconds a cell and nanosecond, not run)
     - 675 s (cascade) and 180 s (ring) for nine points

The forecast adds to the run of 22057df. Three-level cells are taken at 1.5 times and2_x1 in every unit.

.. list-table::
   :header-rows: 1

   * - Growth
     - Seconds
   * - gds: and3_x1, ao21_x1, oa21_x1 at 240 s each on one core, buf_x2 and tie (560 s at the generator's budget
       of 6 minutes a cell)
     - 380
   * - check-solver and extract for five cells
     - 23
   * - char: buf_x2 (1 pair), nine three-level pairs at 18 s, tie, the AO and OA side states
     - 180
   * - chains: buf_x2 (22 s) and nine three-level inputs at 69 s
     - 643
   * - block
     - 10
   * - sign-off: five cells at 15 s, abutment of 13 row cells (about 90 s against 34 s), the benches with the
       step 3 cells (toggle three times, restore twice its deck), the ao21 fault's rebuild (240 s) and check
     - 704
   * - step 4: bias_ref's layout, its tail-error and settling benches, rail drop in the routed block
     - 93
   * - studies: cascade (675 s), ring (180 s), power against frequency (about 90 s), supply spikes (about 45 s)
     - 990
   * - run of 22057df
     - 803
   * - total
     - 3826 (64 minutes)

The forecast misses the hour by 4 minutes, and two units make it miss: the fanout-4 chains of the three-level
cells (643 s) and the 23-stage cascade (675 s). Both run windows of a fixed time a stage (2.0 ns at fanout 4,
2.5 ns in the cascade) that cover the slowest stage measured so far by 1.5 to 3.5 times. Windows tied to each
cell's own stage delay, which the fanout 1 chain gives first, would take about 300 s off the chains and 380 s
off the cascade, for 52 minutes. The gds row rests on the placement stage of the three-level cells, which is
not built yet: at the generator's budget it adds another 180 s. Each landing from now on checks its measured
run against this table and says so in its closing note.

The landing of buf_x2 and the tie (55d2a00) took 231 s more than 22057df. The forecast's units give about 90 s
for these two cells (a pair run, a chain input and its drive path, two cells in the sign-off, a fifth of the
bench growth). The units that ran over are the toggle deck and the characterisation pool. The toggle deck's
nine runs took 453 core-seconds against 244, because buf_x2 toggles faster than the other cells and the loop's
stop moved up one frequency, so every group now runs 1.13 GHz too. The pool took 71 s more for about 45 s of
added runs, as the two cores idle at its end. At the measured rates the forecast for the rest of steps 3 and 4
and the studies is 67 minutes, and 56 with the windows tied to the stage delay: the toggle groups of the nine
three-level inputs take about 325 s where the table gives 243 s.

Forecast on a slow machine
~~~~~~~~~~~~~~~~~~~~~~~~~~

On a machine with the speed reference of 93 s every unit above takes about twice as long. The table restates
the growth at twice the units, added to the two-core run of 047c25d there (2133 s), which already holds buf_x2
and the tie. The gds row uses the placement stage of 07b02da as measured on that machine, one cell alone on one
core: and2_x1 106 s and and3_x1 124 s, every row cell 369 s in all, with ao21_x1 and oa21_x1 taken at and3_x1's
time.

.. list-table::
   :header-rows: 1

   * - Growth on two cores at the slow rate
     - Seconds
   * - gds: every cell at 07b02da and the two AO and OA cells, 619 s on one core, against 373 s today
     - -63
   * - check-solver and extract for three cells
     - 28
   * - char: nine three-level pairs, the AO and OA side states
     - 340
   * - chains: nine three-level inputs at 138 s
     - 1242
   * - block
     - 20
   * - sign-off: the three cells, abutment of 13 row cells, the benches with the step 3 cells, the ao21 fault
     - 1350
   * - step 4: bias_ref and its benches
     - 186
   * - studies: cascade (1350 s), ring (360 s), power against frequency and supply spikes
     - 1980
   * - two-core run of 047c25d
     - 2133
   * - total
     - 7216 (120 minutes)

On two cores of a slow machine the forecast is twice the hour. The windows tied to the stage delay take about
600 s off the chains and 760 s off the cascade, which leaves 97 minutes, so the units that must fall besides are
the studies and the sign-off's benches, together about 3330 s, by about two thirds. On all eight cores of the
same machine the measured run took 49% of the two-core run, and at that ratio the forecast is 59 minutes.

The landing of and3_x1
~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` of e564f1c (and3_x1 in every view, bench, chain and the block, on the placement stage of 07b02da) in
a fresh clone on 2026-12-21, with an empty HOME, held to two cores by ``taskset -c 0,1`` on the machine of the
speed reference of 93 s while other runs used cores 2 to 7, beside the two-core run of 047c25d on the same
machine:

.. list-table::
   :header-rows: 1

   * - Step
     - 047c25d (s)
     - e564f1c (s)
   * - environment
     - 39
     - 37
   * - unit
     - 315
     - 435
   * - gds: every cell at most 124 s on one core (and3_x1), against and2_x1's 383 s before
     - 373
     - 190
   * - check-template, check-solver, extract, check-wiring
     - 51
     - 54
   * - char
     - 449
     - 1086
   * - check-paths, block, pending
     - 48
     - 87
   * - signoff
     - 859
     - 1306
   * - total
     - 2133 (36 minutes)
     - 3195 (53 minutes)

The run fits the hour on two cores of this machine. Against the forecast above, and3_x1's share is a third of the
three-level growth: about 113 s of characterisation and 414 s of chains, 450 s of sign-off and its part of the gds
row. The sign-off grew by 447 s, as forecast. The char step grew by 637 s where 527 s were forecast, because
three-level cells get longer windows: 5 ns to settle in characterisation, and 2.5 ns a stage at fanout 1 and 6 ns
at fanout 4 in the chains. and3_x1's fanout-4 chains took 146 to 156 s a corner on one core in a run on four cores
(``taskset -c 4-7``, ``JOBS=4``), about 1,500 core-seconds for the three inputs. A trial with 3 ns a stage at
fanout 4, on an and3_x1 of a working tree (not committed) whose Y_N no longer runs beside VBP, left the fanout-4
chain through C 37 mV short of its level at the slow corner, so the bias lines' recovery, not the cell, sets that
window. The unit step grew by 120 s with the tests of the new benches and chains. With the AO and OA cells taken
at and3_x1's measured share, the forecast for the rest of steps 3 and 4 and the studies on two cores of this
machine is about 3195 + 2 x 1060 + 186 + 1980 = 7481 s, 125 minutes, so the units named above must fall before
they land.

The even output loads
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` of c455b51 (the even loads, with the chain windows of e564f1c) and of a1aa6ad (the same with the
three-level fanout-4 chains at 4 ns a stage, and3_x1 built first in the gds step and ctest on every worker),
each in a fresh clone on 2026-12-21 with an empty HOME, held to two cores by ``taskset -c 0,1`` on the machine
of the earlier runs. During the run of c455b51 characterisations of six workers and the Python tests on two ran
on cores 2 to 7; during the run of a1aa6ad those cores were idle. The speed reference deck of 047c25d took
96.5 s on core 7 during the first run (93 s before). The toggle deck of this library takes 160.8 s alone on one
core, against 151.6 s for that of e564f1c run beside it on another, as and2_x1 and and3_x1 carry more devices.

.. list-table::
   :header-rows: 1

   * - Step
     - e564f1c (s)
     - c455b51, cores 2 to 7 busy (s)
     - a1aa6ad, cores 2 to 7 idle (s)
   * - environment
     - 37
     - 47
     - 38
   * - unit
     - 435
     - 494
     - 283
   * - gds: and3_x1 takes 281 million units and starts first in a1aa6ad
     - 190
     - 328
     - 213
   * - check-template, check-solver, extract, check-wiring, check-caps
     - 54
     - 63
     - 39
   * - char
     - 1086
     - 1396
     - 977
   * - check-paths, block, pending
     - 87
     - 63
     - 57
   * - signoff
     - 1306
     - 1692
     - 1555
   * - total
     - 3195 (53 minutes)
     - 4083 (68 minutes)
     - 3162 (52 minutes)

The run of c455b51 missed the hour. Of its char step's 419 s more than a1aa6ad's, the shorter chain window
accounts for about 240 s (some 480 core-seconds off the pool) and the load on the other cores for the rest. The
sign-off, whose decks are the same in both runs, took 137 s (9%) more under that load. The capacitance check adds 5 s. Against the forecast above, the rest of steps 3
and 4 and the studies on two cores of this machine now comes to about 3162 + 2 x 820 + 186 + 1980 = 6968 s,
116 minutes, taking the AO and OA cells at and3_x1's share less the shorter chains, so the units named above
must still fall before those cells land.
