buf_x1
======

Figures of ``buf_x1`` after extraction, from the sign-off run of 2026-12-21 on commit c455b51
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches), from ``make char`` on
the same netlists (the DC states) and from ``make check-paths`` (the delays).
Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating swing (mV), -40 / 27 / 125 C
     - Tail current (uA), -40 / 27 / 125 C
     - Restoration of A, -40 / 27 / 125 C
     - Static current (uA)
     - Delay, fanout 1, rise / fall (ps)
     - Delay, fanout 4, rise / fall (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 568 / 640 / 751
     - 20.0 / 20.0 / 20.1
     - 2.06 / 1.86 / 1.69
     - 45.4
     - 226 / 222 (STA 257 / 250)
     - 573 / 578 (STA 659 / 655)
     - 746 / 744 / 727
   * - slow_3p00V_125C
     - 579 / 650 / 751
     - 19.9 / 20.0 / 20.0
     - 2.05 / 1.86 / 1.66
     - 43.7
     - 282 / 278 (STA 364 / 355)
     - 696 / 702 (STA 892 / 891)
     - 745 / 739 / 713
   * - fast_3p60V_m40C
     - 557 / 627 / 738
     - 20.1 / 20.1 / 20.1
     - 2.05 / 1.86 / 1.69
     - 46.3
     - 190 / 187 (STA 202 / 198)
     - 489 / 494 (STA 534 / 529)
     - 742 / 743 / 730

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.

.. figure:: buf_x1_transfer.svg

   DC transfer from A, A_N to Y, Y_N at typ_3p30V_27C and 27 C, about
   the common mode of the cell's own levels.
