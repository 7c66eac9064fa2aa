First block
===========

``block/dustack_block.v`` is a two-bit magnitude comparator built from every row cell. Its CMOS inputs a1, a0
(a) and b1, b0 (b) enter through cmos2fscl, and its CMOS outputs gt (a > b), eq (a == b) and lt (a < b) leave
through fscl2cmos. Between them the logic is FSCL: and2_x1 as AND, as NOR of the complements and as OR (both
input pairs and the output pair swapped, ``doc/or_from_and.rst``), buf_x1 as output drivers and buf_x2 on the
net that feeds both low-bit gates. eq comes from one and3_x1, which takes the two bit equalities on A and B and
the tie on C and drives its fscl2cmos directly, so that every row cell is placed and routed. The constant sits on
C, the input at level 1, whose stage is the slowest of the three.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Levels
   * - a1, a0, b1, b0
     - input
     - 3.3 V CMOS
   * - gt, eq, lt
     - output
     - 3.3 V CMOS
   * - VDD, VSS
     - supply
     - 3.3 V and ground, on Metal4 straps
   * - VBN, VBP
     - bias
     - from bias_ref, on Metal2 at the upper die edge

Flow
----

``make block`` runs ``block/flow.tcl`` in OpenROAD on the committed LEF and the typical Liberty, then
``block/merge.py`` reads the routed DEF into KLayout and places the cells' GDS from ``build/gds`` in it. The flow
stops before it reads anything when a cell's LEF is missing or the netlist names a cell that the library does
not have, and says which (``tests/python/test_block.py``).

* Floorplan: six rows of 200 dustack_site, rows flipped in turn so that neighbours share their rails.
* Taps: the tap cell at both ends of every row and every 40 um between them.
* Power: the cells' Metal1 rails, with Metal4 straps 1.2 um wide every 30 um, via stacks down to the rails, and
  the VDD and VSS pins on the straps.
* Bias: VBN and VBP are special nets. The cells' Metal1 lines join them along each row. A Metal2 strap over a
  column of every row-end tap joins the rows, with a Via1 onto the line of each row, and the left straps carry
  the block pins. Taps hold no Metal2 of their own, so the straps meet no cell wiring.
* Placement: global and detailed placement, then fill with fill_2, fill_3 and fill_4. Every row must end fully
  covered, which rules out a one-site gap (its ThickGateOx and NWell would break, finding 9 of the plan's
  review). fill_3 is there for odd gaps, since buf_x1, and2_x1, and3_x1 and fscl2cmos have odd widths.
* Routing: global and detailed routing on Metal2 to Metal5.

signoff's routed check runs the kit's KLayout DRC deck and LVS on the merged GDS (``[routed]`` in
``signoff/dustack.toml``). The block's timing, antennas, density and rail drop are not checked yet; the
rail-drop bench stays on the pending list (``dustack:spec:rail_drop_block*``).

Results
-------

From ``make block`` on 2026-12-21 at commit b69a837, with and3_x1 placed and every cell on the layouts of the
new placement encoding, and ``signoff run signoff/dustack.toml`` at d43eec5 on its output (the routed check).
The flow ran with four threads on four cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 105.60 by 77.28 um (8,161 um2)
   * - Core
     - 96.00 by 57.96 um (5,564 um2), six rows
   * - Cells
     - 22 logic cells (4 cmos2fscl, 10 and2_x1, 1 and3_x1, 2 buf_x1, 1 buf_x2, 3 fscl2cmos, 1 tie), 20 taps,
       107 fill (16 fill_2, 4 fill_3, 87 fill_4)
   * - Utilisation
     - 54.0% logic cells, 67.3% with the taps
   * - Routed wire length
     - 1,619 um (610 um Metal2, 1,009 um Metal3)
   * - Flow time
     - 78 s, of which detailed routing took 77 s
   * - Routed check
     - DRC clean in the kit's KLayout deck, LVS matches (242 devices), every row cell used as drawn

The flow at 82b3a83 took 16 s with two threads, with 23 logic cells and 1,440 um of wire. Detailed routing now
takes most of the time. Its log shows one violation at 50% and 60% of the first pass and none after.
