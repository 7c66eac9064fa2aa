and2_x1
=======

Figures of ``and2_x1`` after extraction, from the sign-off run of 2026-12-21 on commit 82b3a83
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
     - Static current (uA)
     - Delay from A, fanout 1, rise / fall (ps)
     - Delay from A, fanout 4, rise / fall (ps)
     - Delay from B, fanout 1, rise / fall (ps)
     - Delay from B, fanout 4, rise / fall (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
     - Toggle rate of B (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 567 / 639 / 750
     - 20.0 / 20.0 / 20.1
     - 2.34 / 2.11 / 1.91
     - 2.39 / 2.15 / 1.94
     - 45.4
     - 320 / 301 (STA 287 / 313)
     - 758 / 734 (STA 769 / 825)
     - 548 / 357 (STA 662 / 362)
     - 1063 / 863 (STA 1220 / 968)
     - 733 / 710 / 675
     - 582 / 566 / 537
   * - slow_3p00V_125C
     - 578 / 649 / 749
     - 19.9 / 20.0 / 20.0
     - 2.34 / 2.11 / 1.88
     - 2.39 / 2.14 / 1.90
     - 43.7
     - 386 / 365 (STA 387 / 432)
     - 927 / 897 (STA 1102 / 1168)
     - 687 / 467 (STA 805 / 504)
     - 1325 / 1098 (STA 1529 / 1280)
     - 729 / 704 / 663
     - 582 / 563 / 532
   * - fast_3p60V_m40C
     - 556 / 626 / 737
     - 20.1 / 20.1 / 20.1
     - 2.33 / 2.10 / 1.91
     - 2.38 / 2.14 / 1.94
     - 46.3
     - 276 / 257 (STA 242 / 258)
     - 645 / 623 (STA 598 / 641)
     - 457 / 284 (STA 570 / 285)
     - 897 / 706 (STA 1031 / 780)
     - 734 / 712 / 678
     - 580 / 565 / 538

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
