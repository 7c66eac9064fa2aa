Design review
=============

Two reviews of the plan came before the design work. The first one's nine findings are folded into the plan; the
second added four cases, each checked here by the shortest simulation that shows it
(``benches/studies/review_cases.py``, run on 2026-12-19, and ``benches/sizing/buf_x1.py`` for case R2). The table
gives each finding in our own words, what was done, and what covers it now. A row of ``signoff/pending`` is named
where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - fscl2cmos with a plain mirror load leaves its output near 0.8 V in one state, so the inverter draws static
       current in that state only.
     - high
     - A symmetrical mirror stage into the inverter. R4 below shows that the plan's stage still draws twice the
       current in one state, so fscl2cmos has a matching leg (XPM into the diode XNM) on the pull-up side. Its
       VDD current differs by 0.003% between the states, and the inverter's input sits 3.5 uV above VSS
       against a threshold of 0.362 V at the fast corner and 125 C (``doc/sizing_translators.rst``).
     - the sizing run, and the static_fscl2cmos rows at every corner and temperature
   * - 2
     - Tie strips at the cell edge break TGO.a, NW.e1 and pSD.b when a cell stands alone or at a row end.
     - high
     - Fixed overhangs of ThickGateOx, NWell and the ties' pSD past every edge, ring sides centred on the edges
       (``doc/template.rst``).
     - signoff drc of every cell alone and abutment of every pair and flip (both pass), and the template check's
       NWell, ThickGateOx and pSD items on every cell, and the routed block's DRC (``doc/block.rst``), whose
       rows end in taps on both sides
   * - 3
     - Fault copies that rebuild every cell and a characterisation of thousands of transients overrun the CI hour.
     - high
     - Each fault rebuilds one cell, with the generator left as built (``make -o``); one ngspice process for
       each cell and corner; ``make corners`` stays out of CI; the budget is measured.
     - the measured CI table in ``doc/ci.rst`` (11 minutes on two cores with characterisation and two faults);
       the block, the studies and two faults are not built yet
   * - 4
     - ao21_x1 and oa21_x1 as first planned steer input C to the wrong output.
     - medium
     - C high pulls its current from Y_N in ao21_x1, C low from Y in oa21_x1.
     - not built yet: ``plan:cell:ao21_x1``, ``plan:cell:oa21_x1``, ``plan:fault:ao21_inputs_swapped``
   * - 5
     - Pairs sized by equation (6) fail restoration, and restoration is tightest at 125 C.
     - medium
     - Pairs sized by simulation of the full-span measure at every corner and temperature: 3.2 um, least ratio
       1.66 at the slow corner and 125 C (``doc/sizing.rst``).
     - the sizing run, and the restoration rows of buf_x1 and and2_x1 at every corner and temperature
       (``doc/benches.rst``); the other cells are not built yet: ``dustack:spec:restore_*``. The plan's factor
       of 2.5 over equation (6) is short: the ratio grows about with the square root of the pair width, and
       and2_x1 needs about 11 times the equation (6) width for 1.9 at the slow corner and 125 C
       (``doc/sizing_and2_x1.rst``). Its pairs of three 1.6 um fingers reach 1.88 there, against the limit of
       1.5, because four fingers did not build within the generator's limits.
   * - 6
     - A level-1 source follower cannot shift far enough at a useful current and starves the tail.
     - high
     - Level 1 is unshifted. The three-level tree keeps its tail node at 1.04 V or more over every corner,
       temperature and input state (R3).
     - the review-case run; no follower is drawn
   * - 7
     - The swing rests on a small current difference, and a fixture of ideal bias currents hides the mirror errors.
     - medium
     - The fixture has bias_ref's topology (``signoff/dustack.toml``); tails 1.5 um long, sources 1 um long; the
       VL branch carries 2.5 uA by design and the sizing run shows 2.48 to 3.08 uA.
     - the sizing run, and the mirror and swing rows of buf_x1 through that fixture (``doc/benches.rst``, at most
       0.58 uA at the fast corner and -40 C, swing at least 557 mV)
   * - 8
     - The planned connectivity fault may drop a constraint that diffusion sharing satisfies anyway.
     - medium
     - The fault drops the connectivity of Y_N, which only wiring meets (finding 12), and its build compares
       the GDS.
     - the ``dropped_connectivity`` fault, caught by lvs
   * - 9
     - One-site fill and one-site gaps break TGO.f, TGO.e and NW.b and cut the bias lines.
     - high
     - Fill of two sites or more (``fill_2``, ``fill_3``, ``fill_4``); the generator refuses narrower. The block
       flow fills every gap and stops where a row is not fully covered, so no one-site gap is left; fill_3 takes
       the odd gaps that the odd-width cells leave.
     - the generator's template tests, the template check's one-site fill case, and the routed block's DRC
       (``doc/block.rst``)
   * - R1
     - Nothing bounds the VSS drop along a populated row, and a one-cell tail-error bench passes anyway.
     - held
     - With the cell's VSS 33 mV above the reference, its tail current falls by 10.9 % (8.4 % at the slow corner
       and 125 C); 5 mV costs 1.7 %. The routed block must keep the static drop of VSS or VDD from bias_ref to
       any cell within 10 mV, with every cell drawing its static current, and the tail-error bench must load
       the rails with full rows between straps.
     - the specification row ``rail_drop_block`` (``raildrop.block_mv``, at most 10 mV); not built yet:
       ``dustack:spec:rail_drop_block*``, ``dustack:spec:bias_tail_error*``
   * - R2
     - A restoration bench measuring from +0.1 to +0.9 of the swing reads about twice the true ratio.
     - held
     - The sizing run reads 1.66 at the slow corner and 125 C over the full span (-0.8 to +0.8 of the swing), where
       the half curve reads 2.97. Every restoration bench measures the full span, which is how the
       specification's restoration rows now define it.
     - the restoration bench ``benches/restore.sp``, which measures the full span, and its hand-worked test
       ``test_restore_matches_hand_calculation``
   * - R3
     - Choosing level-1 followers after step 2 would change the shared tail device and VBN.
     - held
     - Chosen now: no follower, one unit tail (1.6 um by 1.5 um) for every cell on one VBN.
     - the review-case run (least tail node 1.04 V at the slow corner and 125 C)
   * - R4
     - The plan's four-mirror fscl2cmos draws twice the supply current in one state.
     - held
     - Shown at 60.4 uA against 80.6 uA with the fixture's 40 uA included (20 uA against 40 uA for the stage). The
       stage needs a matching mirror leg into a diode on the pull-up side, and a static-current bench before
       layout.
     - fscl2cmos has the matching leg; the static_fscl2cmos rows at every corner and temperature
   * - 10
     - A routability cut counted per channel is unsound, and one counted over every free track never raises the
       width of and3_x1.
     - high
     - The cut counts every free Metal1 track of a column (Metal2 reaches tracks 7 to 11, 13 and 15; track 21
       only for nets with PMOS stripes on both sides) and charges each net at its own terminal columns. It is a
       pruning aid and a necessary condition, stated again in the routing query as crossings.
     - the unit test ``Cut.RejectedPlacementDoesNotRoute`` (a placement the cut rejects, whose routing query is
       unsatisfiable too); and3_x1's z3.json (31 sites, least by the span bound)
   * - 11
     - The CP-SAT check could pass a cell one site too wide whose proof is open.
     - high
     - z3.json records the proof as span, cut, exclusion or fixed, or as open with its reason, and the solver
       check fails on an open proof and re-decides an exclusion proof's placements in its own routing model.
     - the solver check's test ``test_open_proof_fails``; ``make check-solver`` in CI
   * - 12
     - Dropping the tail gate's tie to VBN changes nothing, so that fault would not be caught.
     - medium
     - The fault drops stage 2's connectivity of Y_N instead, and the generator's own check of Y_N's
       connectivity with it, since that check would refuse the layout before LVS.
     - the ``dropped_connectivity`` fault, caught by lvs; its build stops where the rebuilt GDS equals the old
       one (``tests/faults/rebuild_differs.sh``)
   * - 13
     - Parent choices without an order, or unary steps, make an exclusion a statement about the encoding.
     - high
     - Integer labels, one a node, exact for any length; bit-vector labels were measured far slower.
     - the unit test ``Exact.DetachedRingIsUnsatisfiable``; the measurement in *Layout generator*
   * - 14
     - A capped routing query per placement spends the CI row on the three-level cells, and an exclusion of one
       placement lets the same NMOS order come back with its PMOS islands shifted.
     - medium
     - A total of 300 million units a cell, about four times and3_x1's measured 72 million; the router tries
       placements before z3 searches; a placement whose NMOS part alone has no routing is excluded with every
       PMOS arrangement.
     - the unit tests ``Budget.TotalJustPastTheLimitStops`` and ``Budget.SpentTotalLeavesNoOutput``; the gds step
       in *CI time*
   * - 15
     - Counted by its units, the CI run would reach 69 to 88 minutes with the step 3 cells, before the path
       check, the ao21 fault and the studies.
     - high
     - ngspice's largest step of 20 ps and the 5 by 5 grid took a pair run of characterisation to a quarter or
       less, the chains run in the characteriser's pool, the restoration sweep takes 2 mV steps, the toggle
       loop stops after every output misses, and the Python tests run on two workers. The run of 22057df took
       13 minutes on two cores where 5de6941 took 18 on the same machine.
     - the forecast by unit in *CI time*: 64 minutes for steps 3 and 4 and the studies at today's windows, 52
       with chain and cascade windows tied to the stage delay; each landing checks its run against it
   * - 16
     - A skewed characterisation drive cannot pass signoff's arcs check, and the true-pin arcs left STA short on
       every rising edge of a chain, by up to 45%.
     - medium
     - Arcs from both pins of every pair, from the same runs, and the same paths in the specify blocks, so that
       STA takes the later net. signoff's liberty and arcs checks pass with them (544 of 544 arcs). STA now
       reads 0.83 to 1.91 of ngspice; the three edges still short are and2_x1's rise through A at the typical
       and fast corners, listed in ``signoff/pending`` (*Characterisation*).
     - the path check ``checks/paths`` (``make check-paths``), on every cell, input, fanout 1 and 4 and corner,
       and its tests ``tests/python/test_paths.py``
   * - 17
     - Mirror symmetry breaking would make a proof by exclusion rest on placements that the CP-SAT check finds
       again, and constraints kept across widths would cut placements that are their own mirror at another width.
     - medium
     - The placement encoding cuts no mirror image and keeps nothing from one width to the next: every width is a
       query of its own. Its speed comes from order literals of the columns and from two bounds that every
       placement keeps, the islands a band can hold and an island end at every net of odd degree, which take
       and3_x1's queries at 43 to 46 sites to 4 to 12 million units where 200 million gave no answer
       (*Layout generator*). CP-SAT states the same bounds, written afresh.
     - the unit tests ``Islands.LeastIslandsOfTheCells``, ``Islands.OddEndsTakeABreak`` (a least width that
       rests on the odd ends alone) and ``test_island_bounds_cut_no_placement`` (the same least width with and
       without the bounds on four cells); the solver check on every cell (``make check-solver``) and on the study
       cells (``make study``)
   * - 18
     - A follower-fed level 1 would need about five fingers a side and a wide tail of its own to reach the
       restoration goal, near 90 sites.
     - medium
     - Every level is unshifted. and3_x1's sizing run gives a least ratio of 1.851 (C, at slow_3p00V_125C and
       125 C) with three fingers of 1.6 um on every pair device, over the goal of 1.8, and its tail node stays at
       1.083 V or more (*Sizing of and3_x1*). The cell builds at 47 sites.
     - the sizing run ``benches/sizing/and3_x1.py``, and the restore_and3_x1_A, _B and _C rows at every corner
       and temperature
   * - 19
     - An AND tree puts the drains of every complement branch on Y and only the top pair's on Y_N, so the pair's
       nets carry unequal loads (and2_x1 9.76 against 7.14 fF, 1.37) and cross late. STA on single-net arcs
       then reads and2_x1's rise through A at 0.878 of ngspice (fast corner, fanout 1, run of 70565b5;
       0.872 at 3231d91).
     - high
     - A load on Y_N for the drains that Y carries: in and2_x1 the held-off XNDB, a copy of XNBN, and in
       and3_x1 a PMOS gate XPCY in the PMOS band. Every output pair of the library is within 1.10 (and2_x1
       1.056, and3_x1 1.048). The path check still reads ten edges short (eleven before), listed in ``signoff/pending``,
       because the rising net of every pair leads the falling one (*Layout generator*, section Even output loads,
       and *Characterisation*, section Even output loads).
     - the capacitance measure ``checks/wiring/output_caps.py`` (``make check-caps``) on every cell, with its
       tests ``tests/python/test_output_caps.py``, and the path check (``make check-paths``)
