buf_x2
======

Figures of ``buf_x2`` after extraction, from the sign-off run of 2026-12-21 on commit c455b51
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
     - Delay, into 1 buf_x1, rise / fall (ps)
     - Delay, into 4 buf_x1, rise / fall (ps)
     - buf_x1 at fanout 4, rise / fall (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 568 / 640 / 751
     - 40.1 / 40.1 / 40.1
     - 2.06 / 1.86 / 1.69
     - 90.9
     - 210 / 215 (STA 243 / 247)
     - 568 / 569 (STA 656 / 633)
     - 185 / 189 (STA 232 / 234)
     - 323 / 333 (STA 382 / 384)
     - 573 / 578 (STA 659 / 655)
     - 880 / 860 / 813
   * - slow_3p00V_125C
     - 579 / 650 / 751
     - 39.9 / 39.9 / 39.9
     - 2.05 / 1.86 / 1.66
     - 87.5
     - 262 / 267 (STA 341 / 342)
     - 687 / 689 (STA 889 / 853)
     - 232 / 236 (STA 333 / 335)
     - 397 / 407 (STA 525 / 528)
     - 696 / 702 (STA 892 / 891)
     - 879 / 854 / 796
   * - fast_3p60V_m40C
     - 557 / 627 / 738
     - 40.3 / 40.3 / 40.3
     - 2.05 / 1.86 / 1.69
     - 92.6
     - 177 / 181 (STA 192 / 197)
     - 487 / 488 (STA 532 / 517)
     - 155 / 158 (STA 180 / 184)
     - 274 / 283 (STA 306 / 309)
     - 489 / 494 (STA 534 / 529)
     - 878 / 860 / 817

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
