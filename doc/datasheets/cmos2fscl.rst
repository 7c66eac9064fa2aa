cmos2fscl
=========

Figures of ``cmos2fscl`` after extraction, from the sign-off run of 2026-12-22 on commit ff0e48e
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches), from ``make char`` on
the same netlists (the DC states) and from ``make check-paths`` (the delays).
Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating swing (mV), -40 / 27 / 125 C
     - Tail current (uA), -40 / 27 / 125 C
     - Static current (uA)
     - Delay, into 1 buf_x1, rise / fall (ps)
     - Delay, into 4 buf_x1, rise / fall (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 543 / 612 / 715
     - 19.9 / 19.9 / 19.8
     - 54.7
     - 123 / 241 (STA 214 / 467)
     - 308 / 581 (STA 503 / 809)
     - 550 / 589 / 619
   * - slow_3p00V_125C
     - 539 / 600 / 680
     - 19.7 / 19.6 / 19.5
     - 48.7
     - 175 / 265 (STA 284 / 546)
     - 437 / 665 (STA 633 / 968)
     - 507 / 545 / 569
   * - fast_3p60V_m40C
     - 541 / 610 / 718
     - 20.1 / 20.0 / 20.0
     - 63.4
     - 92 / 221 (STA 166 / 385)
     - 251 / 529 (STA 412 / 681)
     - 586 / 625 / 660

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The delays are for A driven by an fscl2cmos, as in the path check's chain, in which the fscl2cmos drives as many cmos2fscl as each cmos2fscl drives buf_x1. A CMOS gate usually drives A with a faster edge, and from a faster edge Y falls later than the table gives.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
