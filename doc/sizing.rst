Sizing of buf_x1
================

buf_x1 follows the thesis's FSCL buffer: two PMOS sources on VBP feed the outputs, each output has a PMOS load
with its gate and drain on VSS, and an NMOS pair on a tail steers the tail current out of one output. The sizes
below were chosen with the thesis's design steps on the kit's hv models and then swept at schematic level over
the three corners at -40, 27 and 125 C (``sizing_buf_x1.rst``, with the bias fixture of signoff).

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Role
   * - XNT
     - 1.6 / 1.5
     - tail, Iss1 = 20 uA from VBN; the unit tail of every cell
   * - XNA, XNAN
     - 2 x 1.6 / 0.45
     - input pair
   * - XPS1, XPS2
     - 2.25 / 1.0
     - sources, Iss2 = 22.5 uA each from VBP
   * - XPL1, XPL2
     - 0.5 / 0.6
     - loads, gate and drain on VSS

The fixture in ``signoff/dustack.toml`` has bias_ref's topology: an ideal 20 uA into an NMOS diode equal to the
tail, a mirror leg of the same device into a PMOS diode of 2 um by 1 um, whose gate is VBP. The sources are 1.125
times that diode, so the VL branch carries Iss2 - Iss1 = 2.5 uA by design.

Choices
-------

* Level 1 of every tree is unshifted, so one unit tail serves every cell on one VBN (second review, case R3).
* Restoration is measured over the full span of the output, from -0.8 to +0.8 of the operating swing, as the
  specification defines it. A pair of 3.2 um gives a least ratio of 1.66 at the slow corner and 125 C. The same
  run with 4 um pairs (``--pair 2.0``) gave 1.79 there, but a fanout-5 delay of 1048 ps before any wiring,
  against the cascade row's 1100 ps.
* The VL branch carries 2.5 uA rather than 5 uA. A lower VL raises the operating swing, and with it the ratio,
  without raising VH, which is held by the sources' headroom at 3.0 V.
* Tails and sources are long (1.5 um and 1.0 um) to hold the VL-branch current within 1 uA of its design value
  over corners; the sweep shows at most 0.6 uA at the fast corner.
* The loads are short (0.6 um) to keep their gate capacitance off the outputs.

The table in ``sizing_buf_x1.rst`` is written by ``benches/sizing/buf_x1.py``. Its delays are per stage of a
buf_x1 chain without wiring, a guide for the cascade rows that the extracted benches will judge.

buf_x2 is buf_x1 with every device doubled as parallel copies: two unit tails on VBN (the tail of review case
R3), sources, loads and pair devices of twice the multiplier. The current doubles and every node keeps its
voltage, so VBN, the mirror ratio and the output levels stay as they are. ``benches/sizing/buf_x2.py`` runs
buf_x1's sizing measures on buf_x2 at the nine points and sets buf_x1's fixed-point levels beside them
(``sizing_buf_x2.rst``). The levels agree to the printed 0.001 mV at every point, against a spread of 173 mV in
VH and 48 mV in VL over the points, and the least ratio is buf_x1's 1.662 at the slow corner and 125 C.

and2_x1 and and3_x1 keep buf_x1's output section and put two and three pairs in series gating on the unit tail,
every level unshifted. Their sizing notes are ``sizing_and2_x1.rst`` and ``sizing_and3_x1.rst``, written by
``benches/sizing/and2_x1.py`` and ``benches/sizing/and3_x1.py``. and3_x1 keeps and2_x1's pairs of three fingers
of 1.6 um, which give it a least ratio of 1.851 (input C) at the slow corner and 125 C against the goal of 1.8.
Its tail node stays at 1.083 V or more over every input state, corner and temperature.
