and2_x1
=======

Figures of ``and2_x1`` after extraction, from the sign-off run of 2026-12-21 on commit c455b51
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
     - 332 / 333 (STA 316 / 322)
     - 771 / 773 (STA 810 / 833)
     - 582 / 397 (STA 730 / 405)
     - 1105 / 895 (STA 1325 / 948)
     - 691 / 677 / 651
     - 517 / 509 / 491
   * - slow_3p00V_125C
     - 578 / 649 / 749
     - 19.9 / 20.0 / 20.0
     - 2.34 / 2.11 / 1.88
     - 2.39 / 2.14 / 1.90
     - 43.7
     - 403 / 404 (STA 436 / 445)
     - 941 / 944 (STA 1154 / 1182)
     - 729 / 517 (STA 907 / 512)
     - 1378 / 1143 (STA 1666 / 1259)
     - 688 / 671 / 639
     - 517 / 508 / 485
   * - fast_3p60V_m40C
     - 556 / 626 / 737
     - 20.1 / 20.1 / 20.1
     - 2.33 / 2.10 / 1.91
     - 2.38 / 2.14 / 1.94
     - 46.3
     - 284 / 284 (STA 262 / 266)
     - 655 / 656 (STA 626 / 643)
     - 486 / 317 (STA 628 / 325)
     - 931 / 729 (STA 1120 / 762)
     - 691 / 678 / 654
     - 513 / 508 / 490

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
