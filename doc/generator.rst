Layout generator
================

``generator/`` builds ``dustack-gen``, which turns one cell's CDL schematic into GDS and LEF on the row template.
It reads the rule values from the kit's ``sg13g2_tech_default.json`` and the layer numbers from ``sg13g2.lyp`` at
run time, so no width, space or layer number is written in its source. It links the z3 library that the
``z3-solver`` Python package installs. A missing or garbled kit file, template or schematic, or a query that z3
leaves unanswered, stops the cell with a message and removes its outputs.

Usage::

    dustack-gen --cell buf_x1 --cdl cells/buf_x1/buf_x1.cdl --template template/dustack.toml \
        --kit $PDK_ROOT/ihp-sg13g2 --gds build/gds/buf_x1.gds --lef build/lef/buf_x1.lef \
        --solver build/solver [--sites N] [--rlimit N] [--seed N] [--problem-only yes]

``--sites`` fixes the width of a cell without devices (the fill cells). ``DUSTACK_VERBOSE=1`` prints every query.

Problem
-------

Each device of the schematic becomes ``m`` times ``ng`` fingers of width ``w / ng``. A finger spans the least
number of site columns between its source and drain columns that holds its gate length, two contact spacings
and a contact (2 columns at L = 0.45 um, 3 at 1.0 um, 4 at 1.5 um). ``build/solver/CELL.problem.json`` holds
everything the search below is bound by:

* Fingers of one kind lie in one band, on columns 1 to width - 2. Two fingers either share a source/drain column,
  where they have the same width and the same net on that side, or keep two columns between their source/drain
  columns, which gives separate Activ the space Act.b asks for.
* Copies of one device keep their order (they are interchangeable).
* Every source/drain column carries Metal1 on the finger's contact tracks. Other Metal1 on band tracks belongs to
  the net of a source/drain column beyond a short finger's contacts, or is absent.
* Each gate has one contact, on an inner column of its finger and on one of its band's gate tracks. A gate on
  VBN or VBP contacts its line where the line runs on one of the band's gate tracks, and is otherwise wired to
  it like any other net.
* The rails, the ring's Metal1 line and the bias lines are fixed. Track 1 carries only VSS and track 22 only VDD.
  The VSS rail and the ring line are taken as joined through the ring's Activ.
* Routing uses Metal1 on the grid of site columns and tracks in both directions, and Metal2 on columns between
  tracks 5 and 16. A node carries at most one net. Metal2 pieces of two nets never end on neighbouring tracks of a
  column, no Metal2 piece is a single node, and no Metal1 piece is a single node (a source/drain stripe of one
  contact is drawn longer instead). A via sits wherever both layers carry the same net.
* Each net is connected: every node of a net but its root has a neighbour of the same net nearer the root.
* A net's wires stay within its terminals' columns, widened by one column on each side.
* Each signal port has a pin node on a pin track with no Metal2 on its column on that track and the two beside it.

The sizes drawn at a node follow from the rules: a Metal1 pad of 0.29 by 0.21 um around a via or contact (Via1
endcap across, side enclosure along), Metal1 wires of 0.21 um, Metal2 of 0.20 um whose end reaches the least
Metal2 area, and a poly pad of 0.30 um around a gate contact.

Search
------

The search has two stages in z3, with sources of their own: ``placement.cpp`` and ``routing.cpp``. Every query
runs under a fixed resource limit (``--rlimit``, 200 million units by default) and a fixed seed, and the cell has
a total count of units besides (``--total``, 300 million in the Makefile). The total is counted after each query,
so a cell that would go past it stops with an error and leaves no view. A rebuild gives the same layout.

1. Placement. The placement query holds the finger constraints above and the column-density cut: at every
   column, the nets that must cross it need a free Metal1 track each. A net must cross every column between the
   least and the greatest of its terminal columns, counting a gate at the inner column of its finger that is
   nearest the other terminals and leaving out nets with a line of their own. A free track is one that Metal2
   reaches (7 to 11, 13 and 15), or track 21 for a net with PMOS stripes on both sides of the column, because
   track 21 is reached only through the net's own PMOS stripes. The band tracks count zero: two stripes of one
   band are never on neighbouring columns, so no net crosses a column on them. The cut is a necessary condition
   of every routing on the grid, which the crossing constraints of the routing query below state again.
   Of the placements that pass it, the search first lowers the load of the NMOS channel (the most nets without
   a PMOS terminal that cross one column), then the spread (the sum over nets of the column span of their
   terminals), each in a few steps under a sixteenth of the per-query limit. Where those steps leave the spread
   unproven, the PMOS band alone takes the same steps with every NMOS finger held at its column and flip (goal
   ``pmos`` in the record). That search is small and answers where the whole row's ends unknown, so a
   three-level cell's outputs no longer run the length of the row to their PMOS stripes. The encoding is
   described under "Placement encoding" below.
2. Routing. The placements found on the way are routed in turn, the least spread first. A negotiated-congestion
   router (``router.cpp``, PathFinder's costs: history and the nets present on a node, 150 rounds) looks for a
   routing that keeps every rule of the grid model, and z3 decides that routing in the exact query, with its
   nodes, contacts and pins as assumptions. Where the router gets within a few nodes of a routing, z3 routes the
   nets in conflict afresh with the others held, and frees the nets of each unsatisfiable core in turn. Where
   both fail, the NMOS part of the placement is asked alone (below); a placement whose NMOS part has no routing
   is excluded with every placement of the same NMOS columns and flips. The others are set aside, and only once
   the width has no placement left does z3 search each of them itself.
3. Wire. Queries that may only drop nodes of the routing found, until one is unsatisfiable, so that no node is
   left that the routing can do without.
4. Balance. The cell's differential pairs (every port X with a port X_N) are evened out at the width found, as
   described under "Differential balance" below.

The exact query states connectivity with an integer label per node: every node of a net but its root has a
neighbour of the same net with a smaller label. Any routing has such labels (each node's distance from the root
within its net), and no labelling exists where a piece of a net is apart from its root, because the labels along
the piece would have to fall forever, so an unsatisfiable answer holds for every routing. Boolean parent choices
without an order would accept a ring detached from its root, and the unit test ``Exact.DetachedRingIsUnsatisfiable``
shows that this encoding does not. The plan named a 10-bit bit-vector label. Measured on the study's and2_x1, with
the connectivity of one net alone stated (VDD or N1), z3 answered in 0.9 s and 1.6 s with integer labels and not
within 120 s with bit-vectors, so the labels are integers. They need no bound, so no net is too long for them.

The query also states two things that every routing keeps, because they let z3 count instead of search:

* Crossings: each net that must cross a column (as in the cut) has a Metal1 node on a free track there, and the
  nets with one at a column are no more than its free tracks.
* Reserved nodes: a free node that one net must take (without it a terminal of the net, or every option of one of
  its contacts or its pin, is cut off from its root) is kept for that net alone.

The NMOS part of a placement is the grid below the ring's line (track 12), which only Metal2 crosses. It has no
PMOS contact and no pin, every net may leave it across the line without limit, a net with a PMOS terminal must,
and such a net may take any column. Every rule of this grid follows from the whole grid whatever the PMOS
fingers' columns, so where it has no routing, no placement with these NMOS columns has one.

Placement encoding
~~~~~~~~~~~~~~~~~~

The column of each finger is held in order literals, one for each column c of its range, true where the finger
starts at c or right of it. Every constraint of the placement is then a clause or a pseudo-Boolean bound over
literals, which z3 decides without searching the integers:

* Apart or shared. For two fingers of a band, a literal that puts one at least its span and the break right of
  the other implies, column by column, the other's order literal; a literal that shares a column pins the two
  columns to each other and forbids the flips whose facing nets differ.
* Terminals. Whether a net's least terminal lies at or left of column c is an OR of the fingers' order literals
  (a source or drain column through the finger's flip), and likewise its greatest terminal at or right of c. A
  net crosses c where both hold and the two ends are apart.
* Cut. The nets crossing a column are counted in one pseudo-Boolean bound against its free tracks, with the
  tracks beyond a band added through a literal that may hold only where a crossing net has stripes of that band
  on both sides. The NMOS load of the density steps is a count of the same literals.
* Spread and pair gap. Each net's least and greatest terminal are integers tied to the same literals, so that
  the spread and the gap of a pair are sums of integers. The spread bound is also stated as a count of the
  columns that nets span, which z3 takes better on some cells and worse on others.

The query also states two bounds that every placement keeps, because z3 does not find them itself and they
decide the least width of the series-gated cells:

* Islands. Islands of a band stand apart by the break, so a band of width W holds at most (W - 3 - S) / 2 + 1
  islands, with S its fingers' spans (one edge column each side and the closing column).
* Odd ends. Fingers share a column only with equal width and net, so within a class of equal width the sides
  that share a column pair up at their net, and a net with an odd count of sides in the class ends at least
  one island. and2_x1's NMOS band leaves Y_N, N2, N1 and VSS odd (3, 9, 7 and 1 sides), so it needs two
  islands and one break more than the spans; and3_x1's leaves six nets odd, three islands and two breaks.

Without them the placement queries of and2_x1 at 31 and 32 sites took 105 and 166 million units to come back
unsatisfiable, and and3_x1 gave no answer at 43 sites within 200 million. With them each is unsatisfiable
within 2 to 12 million units. The least islands of a band, from the odd nets of each connected part of each
class, are given by ``least_islands`` and tested on the cells (``Islands.LeastIslandsOfTheCells``);
``tests/cases/generator/star.cdl`` is a cell whose least width, 11 sites against a span bound of 9, rests on
the odd ends alone (``Islands.OddEndsTakeABreak``).

The search keeps no symmetry breaking beyond the order of a device's copies: neither the row's mirror image nor
interchangeable pairs are cut, and every width is a query of its own, so nothing that holds at one width is
carried to the next. No proof therefore rests on a mirrored exclusion (design review finding 17).

``proof.least`` of ``build/solver/CELL.z3.json`` records how the width is least, or that its proof is open:

.. list-table::
   :header-rows: 1

   * - Record
     - The width is least because
   * - ``span``
     - it is the least width that the finger spans allow
   * - ``cut``
     - every narrower width has no placement that passes the column-density cut
   * - ``exclusion``
     - every narrower placement that passes the cut was excluded by a routing query answered unsatisfiable
   * - ``fixed``
     - the width is given (the fill cells)
   * - ``open``
     - a narrower placement was not decided, with the reason in ``proof.open``

``CELL.z3.json`` also records every query (stage, goal, width, bound, result, whether it decided a given routing,
units and seconds), the units of each stage and in all, the placement, the pins and the routing grid.
``DUSTACK_VERBOSE=1`` prints every query and placement, and ``DUSTACK_ROUTER=1`` the router's last round where
it found no routing.

Results
-------

Each cell was built alone on one core (``taskset``) on 2026-12-21, with the limits of the Makefile (200 million
units a query, 300 million in all, seed 1), before the change of the placement encoding with the generator of
70565b5 and after it with the generator of 07b02da, both on the machine whose speed reference is 93 s
(``ci.rst``) while other runs used other cores. Units and seconds include the balance stage, and the seconds are
the wall time of the whole run. The CP-SAT column is the solver check's time on the problem file of the run
after, with the island bounds below. The study cells are ``template/study/and2_x1.cdl`` and
``template/study/and3_x1.cdl`` (buf_x1's output section over two and three pairs of two fingers of 1.6 um) and
``template/study/and2_x1_four_fingers.cdl`` (and2_x1 with four fingers of 1.3 um on every pair device, the width
that the restoration goal once asked for). Every width below is the same before and after where both built.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Least by
     - Before: million units, placement / routing
     - Before: seconds
     - After: million units, placement / routing
     - After: seconds
     - CP-SAT deterministic seconds
   * - buf_x1
     - 17
     - cut
     - 0.98 / 3.08
     - 6.1
     - 4.38 / 7.22
     - 10.4
     - 0.024
   * - buf_x2
     - 29
     - cut
     - 12.8 / 3.50
     - 25.2
     - 42.0 / 13.9
     - 40.8
     - 0.082
   * - and2_x1
     - 33
     - cut
     - 318 / 9.54
     - 383
     - 81.6 / 15.5
     - 106
     - 0.300
   * - and3_x1
     - 47
     - cut
     - 200 / 0, no answer at 43
     - 267
     - 121 / 4.93
     - 124
     - 2.894
   * - cmos2fscl
     - 26
     - cut
     - 4.87 / 7.79
     - 30.0
     - 8.82 / 5.54
     - 31.5
     - 0.048
   * - fscl2cmos
     - 29
     - cut
     - 33.7 / 2.87
     - 30.1
     - 47.5 / 13.4
     - 50.2
     - 0.901
   * - tie
     - 17
     - cut
     - 0.32 / 2.21
     - 5.5
     - 1.08 / 5.49
     - 5.7
     - 0.008
   * - tap
     - 8
     - span
     - 0.00 / 0.15
     - 0.4
     - 0.00 / 0.15
     - 0.3
     - below 0.001
   * - fill_2, fill_3, fill_4
     - 2, 3, 4
     - fixed
     - 0.00 / 0.03 to 0.07
     - 0.1
     - 0.00 / 0.03 to 0.07
     - 0.1
     - below 0.001
   * - and2_x1 (study, two fingers)
     - 23
     - span
     - 23.3 / 6.71
     - 57.8
     - 15.0 / 10.8
     - 21.8
     - 0.166
   * - and3_x1 (study, two fingers)
     - 31
     - span
     - 82.6 / 3.69
     - 106
     - 71.1 / 3.36
     - 94.0
     - 1.129
   * - and2_x1 (study, four fingers)
     - 41
     - cut
     - 200 / 0, no answer at 39
     - 359
     - 120 / 4.22
     - 168
     - 0.455

The cells that the placement stage held back now build. and3_x1 (three levels, three fingers of 1.6 um on every
pair device) is 47 sites wide, least by the cut: its placement queries at 43, 44, 45 and 46 sites are
unsatisfiable after 4.7, 4.4, 12.3 and 9.8 million units, where the generator of 70565b5 gave no answer at 43
after 200 million. The study's four-finger and2_x1 is 41 sites wide, least by the cut, with 39 and 40 sites
unsatisfiable after 2.1 and 2.5 million units (the tail's 1.6 um fingers share no column with the 1.3 um pairs,
so the tail is an island of its own). and2_x1 spends 3.4 million units on 31 and 32 sites where it spent 271
million, and builds in 106 s where it took 383 s.

Most of what is left of a three-level cell's time is the steps towards a lower NMOS load and spread, each at a
sixteenth of the per-query limit, which end unknown on and3_x1 (the second load step, all four spread steps and
the pair-gap step, 72 s of its 124 s). The small
cells take longer than before, by up to 20 s, because the balance stage now routes further placements of pair
gap 0 once the gap has reached 0 (38 queries for buf_x1 where it ran 20). That is what kept buf_x1's pairs at
no node beside a bias line and no rail imbalance (``Balance.BufferKeepsItsWidthAndEvensItsPairs``) after the
new first placement came out with a gap of 0.

To separate the two parts of the change, the generator of 07b02da was also run with the island bounds left out
(a build of our own that is not committed). The order literals alone take and2_x1's queries at 31 and 32 sites
to 5.8 and 4.4 million units, but and3_x1's query at 43 sites still gave no answer after 200 million units
(313 s). CP-SAT behaves the same way: without the island bounds its least placement width of and2_x1 takes 5.6
deterministic seconds instead of 0.3, and for and3_x1 it stops at its limit of 60 s with a placement of 47 sites
that it has not proven least.

Differential balance
--------------------

An FSCL stage draws a flat supply current only while both nets of each pair carry the same load to VDD, the
rails and the bias lines, because an edge charges one net as it discharges the other. Coupling to VBN or VBP
also kicks the bias line of every cell that shares it. The first buf_x1 ran Y along track 15 beside VBP for 15
columns (1.51 fF to VBP), and Y carried 3.99 fF of wiring against 1.84 fF on Y_N.

The generator evens the pairs at the least width, after the wire stage. Every port X with a port X_N forms a
pair. Two measures are used:

* A cost. A Metal1 node of any signal net on a track beside a bias line (tracks 5, 7, 13 and 15) costs 4 nodes
  more than other wire, and a node of a pair's net beside a rail line (track 21 under the VDD rail, tracks 2 and
  11 beside the VSS rail and the ring) costs 2 more. The router routes with these costs, z3 decides its routing,
  and the wire stage trims it within the same cost. The tail node S1 carries the bias weight too, because its
  run along VBN gave the largest VBN kick of the balanced layouts (table below).
* A placement. The pair gap is the largest difference of terminal column spans within a pair, taken as in
  the spread. Placements of the same width with a smaller gap (a z3 placement query with the bound, up to 8)
  are routed the same way.

Of the routings found, the one kept has the fewest pair nodes beside a bias line, then the least difference of
nodes beside each rail within a pair, then the least wire difference within a pair, then the least cost. These
queries run under a sixteenth of the per-query limit each, outside the cell's total, and are limited by their
count. Nothing of the balance is proven least. ``balance`` in ``CELL.z3.json`` records the figures before and
after, the weights, the placements routed and each pair's wire and nodes beside a bias line.

We chose routings that the router finds over bounds in z3, because fresh z3 routing queries of buf_x1 with a
bound on the nodes beside a bias line or on the wire difference ended unknown at 50 million units (44 s and
99 s), and with the supply nets held they took 10 to 50 s for each step of one node. The placement measure is
needed because buf_x1's PMOS devices share their diffusion in two pairs, loads (Y, VSS, Y_N) and sources (Y_N,
VDD, Y). In the least-spread order one output lies at both ends of the band and the other in its middle. The
interleaved order gives both outputs the same span at the same spread. A mirrored placement of the two halves
needs a diffusion break in each band, which is two sites more.

Wiring capacitance of each pair, from ``make check-wiring`` (``checks/wiring/pair_caps.py`` on the extracted
netlists; total wiring capacitance of the net, and the part of it to each bias line) on 2026-12-21, on the cells
as the generator of 07b02da builds them. The aim is a ratio of 1.20 at most and 0.3 fF at most to each bias line.

=========  ====  ========  =========  =========  ==========  ===============================================================
Cell       Net   Total fF  To VBN fF  To VBP fF  Pair ratio  Aim
=========  ====  ========  =========  =========  ==========  ===============================================================
buf_x1     A     1.101     0.150      0.000      1.06        met
buf_x1     A_N   1.164     0.144      0.000
buf_x1     Y     2.879     0.079      0.145      1.12        met
buf_x1     Y_N   2.572     0.122      0.147
buf_x2     A     2.372     0.326      0.000      1.05        miss: A to VBN 0.326 fF, A_N to VBN 0.335 fF
buf_x2     A_N   2.270     0.335      0.008
buf_x2     Y     5.184     0.212      0.222      1.24        miss: ratio 1.24
buf_x2     Y_N   4.174     0.152      0.219
and2_x1    A     1.708     0.238      0.000      1.06        met
and2_x1    A_N   1.807     0.232      0.000
and2_x1    B     1.741     0.232      0.000      1.36        miss: ratio 1.36
and2_x1    B_N   2.363     0.140      0.005
and2_x1    Y     4.475     0.272      0.143      1.21        miss: ratio 1.21
and2_x1    Y_N   3.700     0.232      0.158
and3_x1    A     1.764     0.232      0.000      1.73        miss: ratio 1.73, A_N to VBN 0.315 fF
and3_x1    A_N   3.043     0.315      0.003
and3_x1    B     2.715     0.180      0.000      1.47        miss: ratio 1.47, B_N to VBN 0.501 fF
and3_x1    B_N   1.843     0.501      0.000
and3_x1    C     3.079     0.108      0.000      1.11        miss: C_N to VBN 0.302 fF
and3_x1    C_N   2.767     0.302      0.000
and3_x1    Y     8.612     0.394      0.349      1.07        miss: Y to VBN 0.394 fF, Y to VBP 0.349 fF, Y_N to VBP 1.639 fF
and3_x1    Y_N   9.240     0.188      1.639
cmos2fscl  Y     2.690     0.545      0.451      1.67        miss: ratio 1.67, Y to VBN 0.545 fF, Y to VBP 0.451 fF
cmos2fscl  Y_N   1.614     0.073      0.190
fscl2cmos  A     1.487     0.103      0.000      1.05        met
fscl2cmos  A_N   1.561     0.089      0.000
tie        Y     1.583     0.061      0.147      1.26        miss: ratio 1.26
tie        Y_N   2.002     0.236      0.145
tap        none
fill_2     none
fill_3     none
fill_4     none
=========  ====  ========  =========  =========  ==========  ===============================================================

The ratios of the layouts before the change of the placement encoding (commit b1c939d, and 82b3a83 for buf_x2
and the tie) were: buf_x1 A 1.02 and Y 1.18, and2_x1 A 1.23, B 1.18 and Y 1.41, cmos2fscl Y 1.29, fscl2cmos A
1.01, buf_x2 A 1.14 and Y 1.19, the tie 1.28. buf_x1 and fscl2cmos meet the aim. The misses:

* and2_x1's Y comes down from 1.41 to 1.21 and A from 1.23 to 1.06, with no pair node beside a bias line, but
  B_N now carries 1.36 times B's wiring (2.36 against 1.74 fF).
* and3_x1 misses on every pair but C. Y_N runs beside VBP and takes 1.64 fF to it, and A_N carries 1.73 times
  A's wiring. Its placement is the first that the cut admits (the spread steps end unknown), and its pair-gap
  step ended unknown too, so the balance stage routed only that placement.
* cmos2fscl's Y carries 1.67 times Y_N's wiring, where the earlier layout carried 1.29, because the new first
  placement leaves Y_N shorter. Y keeps 0.55 fF to VBN and 0.45 fF to VBP as before. Its routing comes from
  z3's repair of the router's last round, so the balance stage changes little.
* buf_x2's Y carries 1.24 times Y_N's wiring (1.19 before), and A and A_N a little over 0.3 fF to VBN. The tie's
  nets never switch, so its ratio of 1.26 moves no edge, and its coupling to the bias lines is that of a constant.

The layouts of buf_x2, and2_x1, and3_x1 and fscl2cmos changed again with the PMOS step and the even output
loads (section Even output loads). On them the same check gives pair ratios of 1.04 for buf_x2's A and Y, 1.05,
1.01 and 1.00 for and2_x1's A, B and Y, 1.52, 1.12, 1.28 and 1.44 for and3_x1's A, B, C and Y, and 1.08 for
fscl2cmos's A. and3_x1's Y_N runs 1.20 fF beside VBP (1.64 fF before) and its Y 0.49 fF beside VBN, and
and2_x1's Y_N 0.34 fF beside VBN.

The same measure on earlier buf_x1 layouts, for comparison:

=====================================  ============  ===========  ==========  ==========
Layout                                 Y / Y_N fF    Ratio        Y to VBP    A / A_N fF
=====================================  ============  ===========  ==========  ==========
Before balancing (commit 38c7c19)      3.99 / 1.84   2.17         1.51        1.34 / 1.66
Pairs balanced, S1 not weighted (*)    2.14 / 2.53   1.18         0.15        1.29 / 1.30
=====================================  ============  ===========  ==========  ==========

(*) The working tree between commits 3837b1e and c46604b, not committed, measured the same day.

The study cells are not extracted. Their balance records from the runs after the change in the table of results
above:

=============================  ==================  ====================  =================  ==========================
Cell                           Beside a bias line  Rail imbalance        Largest wire diff  Wire of Y / Y_N (nodes)
=============================  ==================  ====================  =================  ==========================
and2_x1 (study, two fingers)   18 to 5             0 to 0                14 to 7            39 / 32
and3_x1 (study, two fingers)   19 to 17            7 to 6                19 to 30           50 / 20
and2_x1 (study, four fingers)  30 to 8             11 to 1               32 to 19           49 / 30
=============================  ==================  ====================  =================  ==========================

All three are misses. The two-finger and3_x1's pair-gap placement query ended unknown at a sixteenth of the
limit, so only its first placement was routed again, and its Y keeps 50 nodes of wire against 20 on Y_N.

Chain figures
~~~~~~~~~~~~~

``benches/studies/chain.py`` measures buf_x1 in a chain at the typical corner and 27 C with the bias fixture:
eight stages driven by a ninth, the stage delay from the midpoint crossings of stages 3 and 7 at fanout 1 and 3,
and the VDD current of stage 5 on its own source. The current is taken peak to peak within -0.5 to 1.5 ns of
stage 5's output crossing, at the larger of its two edges, once with the fixture and once with ideal sources at
the fixture's operating voltages. The kick is the peak-to-peak movement of VBN and VBP over the run with three
cells (driver, device, load) on one fixture. The input edges are tanh steps of 50 ps time constant, not PULSE
corners, which give the PSP models a current step of a few ps that is no part of the cell.

Run on 2026-12-20 with ``.venv/bin/python benches/studies/chain.py --netlists before=... balanced=...``, the
``before`` netlist extracted from buf_x1 built at commit 38c7c19 and ``balanced`` from buf_x1 built at commit
c46604b:

=========  ============  ============  ============  ==========  =============  ===========  ===========
Netlist    Delay fo1 ps  Rise-fall ps  Delay fo3 ps  VDD p-p uA  Ideal bias uA  VBP kick mV  VBN kick mV
=========  ============  ============  ============  ==========  =============  ===========  ===========
schematic  199           1             456           1.18        1.20           3.3          4.1
before     247           4             519           2.50        1.33           46.7         8.2
balanced   230           1             464           1.35        1.36           3.1          4.7
=========  ============  ============  ============  ==========  =============  ===========  ===========

The review's own bench gave 199 ps, 452 ps and 3 and 4 mV on the schematic, where ours gives 199 ps, 456 ps and
3.3 and 4.1 mV, and 256 ps and 495 ps on the layout before balancing, where ours gives 247 ps and 519 ps. Its
VDD current was 0.72 uA on the schematic, against 1.18 uA here, so its window or edge differs from ours, and
its 1.64 uA after extraction is not comparable with ours. On our bench the supply spike of the balanced layout
is 1.35 uA against 2.50 uA before, and the part that came back through the bias lines (the gap between the
fixture and ideal sources, 1.17 uA before) is gone. A run of the same day on the layout with the pairs balanced
and S1 not weighted (working tree between commits 3837b1e and c46604b, not committed) gave 220 ps and 454 ps,
1.50 uA, and kicks of 5.1 and 9.6 mV, so weighting S1 off VBN costs 10 ps of delay at fanout 1 and halves the
VBN kick.

Even output loads
-----------------

A pair output switches the next stage at the crossing of its two nets, so a net that carries more capacitance
than its partner moves the crossing late, slows it, and leaves a step in the supply current at every edge. In
the series-gated cells the logic tree puts the drains of every complement branch on Y and only the top pair's
drain on Y_N. Each of them now carries a load on Y_N in the CDL for the drains that Y carries:

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Connection
     - Stands for
   * - and2_x1
     - XNDB
     - 3 x 1.6 / 0.45
     - drain Y_N, gate VSS, source N1 (held off)
     - XNBN's three fingers on Y
   * - and3_x1
     - XPCY
     - 1.0 / 1.1
     - gate Y_N, source, drain and well on VDD
     - the drains of XNBN and XNCN on Y

XNDB is a copy of XNBN that never conducts, so its junction and overlap track XNBN's over the corners and the
sizing run's figures are unchanged (least ratio 1.881 for and2_x1, 1.851 for and3_x1). and3_x1 would need six
such fingers. With them its least placement width was 57 sites, and no routing was found within the cell's
budget, whether the copies took their sources from N2 and N1, all from N1 or all from VSS. A gate in the PMOS
band, where and3_x1 has free columns, costs no site. Its capacitance does not track the junctions it stands
for. With the gate at 1.6 and 2.3 V it is 5.18 and 4.91 fF at typ_3p30V_27C, 5.45 and 5.35 fF at
fast_3p60V_m40C, and 4.89 and 4.08 fF at slow_3p00V_125C, where the gate at the high level nears the PMOS
threshold (one AC run a point, ``sg13_hv_pmos`` alone, on 2026-12-21).

The capacitance measure (``checks/wiring/output_caps.py``, ``make check-caps``) gives the total capacitance of
each output net on the extracted netlist, which is the wiring, the drain junctions and overlaps, and the cell's
own gates. In ngspice, each input state gets one operating point and one AC run at 100 MHz with a unit current
into the net, every input on its own source, and reads C = Im(1/V) / w. An edge's figure for a net is the mean
over the two states that the edge joins. The check fails where one net of a pair carries more than 1.10 times
the other at any edge, and it runs at typ_3p30V_27C. Its tests read back a lone 10 fF capacitor as 10.000 fF
and 10.9 fF as 10.900 fF, and cases at 1.105 with either net the heavier fail.

Totals in fF (true / complement) and the ratio, from ``make check-caps``. Before: the layouts of 3231d91,
measured on 2026-12-21 with the same script. After: the layouts of 22d9f54.

=========  ==============  =============  ======  =============  ======
Cell       Edge of         Before fF      Ratio   After fF       Ratio
=========  ==============  =============  ======  =============  ======
buf_x1     A               5.55 / 5.49    1.011   5.55 / 5.49    1.011
buf_x2     A               10.66 / 9.40   1.134   10.26 / 9.81   1.046
and2_x1    A with B=1      9.50 / 7.14    1.331   9.09 / 8.78    1.036
and2_x1    B with A=1      9.76 / 7.14    1.367   9.29 / 8.79    1.056
and3_x1    A with B=1 C=1  15.26 / 13.77  1.108   13.56 / 14.21  1.048
and3_x1    B with A=1 C=1  15.83 / 13.79  1.148   13.69 / 14.13  1.032
and3_x1    C with A=1 B=1  16.04 / 13.74  1.167   14.12 / 14.13  1.000
cmos2fscl  A               6.90 / 7.39    1.072   6.90 / 7.39    1.072
=========  ==============  =============  ======  =============  ======

buf_x2 evens by the PMOS step of the placement search alone. and2_x1 goes from 33 to 37 sites, and its wiring
ratios come to 1.05 (A), 1.01 (B) and 1.00 (Y). and3_x1 stays at 47 sites. Its Y_N carried 9.2 fF of wiring
before, 1.64 fF of it beside VBP, which is what held its ratio near 1.1. With the PMOS step alone Y_N carries
3.7 fF and the ratio is 2.0 (15.14 against 7.59 fF).

Each of the trials below was built with seed 1 and the Makefile's limits, extracted and measured the same way.
Gates of one width often gave one layout over several lengths (0.6 to 0.8 um at 2.25 um, 1.1 to 1.5 um at
1.0 um), while 1.0 / 1.0 um and 1.5 / 1.0 um spent the total without a routing.

.. list-table::
   :header-rows: 1

   * - Trial
     - Sites
     - Ratio
     - Outcome
   * - and2_x1, XNDB with its source on VSS
     - 37
     - 1.056
     - the same ratio as the chosen one
   * - and2_x1, PMOS gate of 0.8 to 1.2 um by 0.45 to 0.55 um
     - 33
     - 1.005 to 1.046
     - Y carries 5.43 fF of wiring (3.98 fF in the chosen one), the totals are 10.2 to 10.75 fF, and Y_N runs
       0.46 fF beside VBP
   * - and2_x1, PMOS gate of 1.0 / 0.6 um
     - 33
     - 1.139
     - Y_N the heavier (10.33 against 9.06 fF)
   * - and3_x1, six held-off fingers
     - 57
     - none
     - no routing within 300 million units
   * - and3_x1, NMOS gate of 1.6 / 0.9 um
     - 50
     - 1.109
     - Y runs 3.2 fF beside VBP
   * - and3_x1, PMOS gate of 2.25 / 0.6 to 0.8 um
     - 47
     - 1.253 to 1.481
     - Y runs 3.1 fF beside VBP
   * - and3_x1, PMOS gate of 2 x 1.0 / 0.75 um
     - 47
     - 1.037
     - C_N carries 8.65 fF of wiring, 2.54 fF of it beside VBN
   * - and3_x1, PMOS gate of 1.0 / 1.2 um
     - 47
     - 1.083
     - the chosen layout with a longer gate

The chosen and3_x1 takes 281 million of its 300 million units, because the first placement at 47 sites finds
no routing and is excluded. Its input pairs' wiring ratios are 1.52 (A), 1.12 (B) and 1.28 (C), and Y_N runs
beside VBP for 1.20 fF, both misses of the wiring aim.

Solver check
------------

``checks/solver/check_solver.py`` holds each cell's ``CELL.z3.json`` to a model of its own in OR-Tools CP-SAT,
built from ``CELL.problem.json`` alone: the grid, the boxes, the contacts, the pins, the metal rules and the
connectivity (an integer label a node) are written again in Python. Each solve has one worker, seed 1 and a limit
of 60 deterministic seconds. The check passes only where:

* the placement with the column-density cut, minimised in width, is OPTIMAL at z3's width (span and cut proofs),
  or below it (exclusion proofs), and for an exclusion proof every excluded placement of a narrower width is
  INFEASIBLE in CP-SAT's routing and no other placement is left at that width;
* the kept placement and routing of ``z3.json``, fixed in CP-SAT's routing model, is OPTIMAL, so it meets every
  constraint of the problem file.

A proof recorded open, a solve that ends UNKNOWN or FEASIBLE or at its limit, a missing or garbled file and any
disagreement fail with the cell and the reason. An exclusion of an NMOS part is not re-decided yet (no cell has
one), and the check fails where it meets one. ``make check-solver`` runs it over every cell after ``make gds``.

CP-SAT's placement model states the island bounds of the placement encoding as well, written afresh from the
problem file: the islands of a band bounded by the width, and an island end at every net with an odd count of
sides in a class of equal width. Both follow from the finger constraints, so they cut no placement, which
``test_island_bounds_cut_no_placement`` shows on four test cells, each of the same least width with and without
them. On 2026-12-21 the check passed on the records of every row cell and study cell in the table of results
above, in the times given there.

Open points
-----------

* The router finds no routing for most compact placements of a three-level cell, and z3 does not decide them
  within the limit when it searches alone. Where a cell's narrower widths hold such placements, the proof stays
  open with that reason. No cell built so far needs it: every width is least by the span or the cut.
* The steps towards a lower NMOS load and spread end unknown on and3_x1. The PMOS step lowers the spread of
  the PMOS band alone, and the first placement at 47 sites finds no routing, so the cell takes 281 million of
  its 300 million units. A small change to the search or to the cell can leave it without a layout.
