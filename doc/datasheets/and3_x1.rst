and3_x1
=======

Figures of ``and3_x1`` after extraction, from the sign-off run of 2026-12-21 on commit d43eec5
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches), from ``make char`` on
the same netlists (the DC states) and from ``make check-paths`` (the delays).
Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating swing (mV), -40 / 27 / 125 C
     - Tail current (uA), -40 / 27 / 125 C
     - Restoration of A, -40 / 27 / 125 C
     - Restoration of B, -40 / 27 / 125 C
     - Restoration of C, -40 / 27 / 125 C
     - Static current (uA)
     - Delay from A, fanout 1, rise / fall (ps)
     - Delay from A, fanout 4, rise / fall (ps)
     - Delay from B, fanout 1, rise / fall (ps)
     - Delay from B, fanout 4, rise / fall (ps)
     - Delay from C, fanout 1, rise / fall (ps)
     - Delay from C, fanout 4, rise / fall (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
     - Toggle rate of B (MHz), -40 / 27 / 125 C
     - Toggle rate of C (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 565 / 637 / 747
     - 20.0 / 20.0 / 20.0
     - 2.34 / 2.11 / 1.91
     - 2.39 / 2.14 / 1.93
     - 2.36 / 2.11 / 1.89
     - 45.4
     - 478 / 481 (STA 460 / 457)
     - 935 / 955 (STA 1017 / 878)
     - 808 / 497 (STA 919 / 462)
     - 1255 / 986 (STA 1484 / 1017)
     - 1173 / 689 (STA 1597 / 738)
     - 1750 / 1336 (STA 2296 / 1338)
     - 507 / 500 / 489
     - 435 / 431 / 413
     - 334 / 330 / 320
   * - slow_3p00V_125C
     - 576 / 647 / 746
     - 19.9 / 19.9 / 20.0
     - 2.34 / 2.10 / 1.88
     - 2.39 / 2.14 / 1.90
     - 2.36 / 2.10 / 1.85
     - 43.7
     - 569 / 573 (STA 613 / 610)
     - 1136 / 1155 (STA 1480 / 1243)
     - 1006 / 634 (STA 1168 / 599)
     - 1589 / 1272 (STA 1835 / 1409)
     - 1442 / 873 (STA 1853 / 890)
     - 2246 / 1654 (STA 2745 / 1663)
     - 505 / 497 / 482
     - 435 / 429 / 402
     - 333 / 328 / 315
   * - fast_3p60V_m40C
     - 554 / 624 / 734
     - 20.1 / 20.1 / 20.1
     - 2.33 / 2.10 / 1.90
     - 2.38 / 2.14 / 1.93
     - 2.35 / 2.10 / 1.89
     - 46.3
     - 414 / 415 (STA 358 / 364)
     - 795 / 815 (STA 790 / 678)
     - 674 / 404 (STA 776 / 368)
     - 1040 / 790 (STA 1242 / 779)
     - 979 / 556 (STA 1408 / 612)
     - 1450 / 1094 (STA 1980 / 1113)
     - 507 / 501 / 491
     - 433 / 430 / 416
     - 333 / 330 / 321

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
