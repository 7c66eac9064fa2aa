OR and NOR from and2_x1
=======================

Every FSCL signal comes as a pair, so a signal is inverted by swapping the two nets of its pair, at no cost in
devices, current or delay. By De Morgan, A | B = !(!A & !B), so an OR gate is and2_x1 with both input pairs
swapped and its output pair swapped. The thesis makes the same point for its NAND/AND gate (section 3.3): the
connection from the previous stage decides whether the gate performs AND/NAND or OR/NOR. The library therefore
has no OR cell.

Connection
----------

An OR gate with inputs A, B and outputs Y = A | B, Y_N = !(A | B) is one and2_x1 placed with these connections:

.. list-table::
   :header-rows: 1

   * - and2_x1 pin
     - OR gate net
   * - A
     - A_N
   * - A_N
     - A
   * - B
     - B_N
   * - B_N
     - B
   * - Y
     - Y_N (NOR)
   * - Y_N
     - Y (OR)

With both inputs low, and2_x1 sees A = B = 1 and steers its tail current out of its Y_N pin through XNA, so the
OR output is low. Any input high turns one of its pairs to the side that pulls from and2_x1's Y, so the OR
output is high.

The four functions of two inputs that the cell gives:

.. list-table::
   :header-rows: 1

   * - Function
     - Input pairs
     - Output taken from
   * - A & B (AND)
     - as drawn
     - Y
   * - !(A & B) (NAND)
     - as drawn
     - Y_N
   * - A | B (OR)
     - both swapped
     - Y_N
   * - !(A | B) (NOR)
     - both swapped
     - Y

Swapping one input pair alone gives A & !B or !A & B in the same way.

Consequences
------------

* Each input keeps its own level. The OR gate's A still drives the level-2 pair and its B the level-1 pair, so
  the restoration ratio, swing and toggle rate of each input are those of and2_x1 for that input.
* A netlist writes an OR as an and2_x1 instance with the pins connected as above. Liberty and the Verilog model
  describe and2_x1 only.

Check
-----

``benches/studies/or_from_and.py`` runs the schematic of and2_x1 wired as above at tt, 3.3 V and 27 C, with the
bias fixture of the sign-off configuration. Each input is driven by a buf_x1 from 2.30 V and 1.65 V, and the
output drives one buf_x1. A nested DC sweep takes the gate through its four input states. The study prints the
truth table with both output levels and exits 1 when a state has the wrong sense or an output swing under
400 mV. ``tests/python/test_or_from_and.py`` runs it, and also runs and2_x1 as drawn at the same nets, which
the study must reject in the states (0, 1) and (1, 0).

Run on 2026-12-20 with ``.venv/bin/python benches/studies/or_from_and.py``:

.. list-table::
   :header-rows: 1

   * - A
     - B
     - A | B
     - OR (V)
     - NOR (V)
     - OR - NOR (mV)
   * - 0
     - 0
     - 0
     - 1.657
     - 2.295
     - -639
   * - 0
     - 1
     - 1
     - 2.295
     - 1.654
     - +641
   * - 1
     - 0
     - 1
     - 2.295
     - 1.657
     - +639
   * - 1
     - 1
     - 1
     - 2.295
     - 1.654
     - +641

Every state is right. The low level is 3 mV higher where the current passes XNB and a level-2 device in series
than where it passes XNBN alone, because the tail node then sits lower and the tail carries a little less
current.
