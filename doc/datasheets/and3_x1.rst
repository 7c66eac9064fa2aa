and3_x1
=======

Figures of ``and3_x1`` after extraction, from the sign-off run of 2026-12-21 on commit c455b51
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
     - 445 / 436 (STA 455 / 396)
     - 878 / 874 (STA 1003 / 795)
     - 724 / 440 (STA 813 / 418)
     - 1171 / 900 (STA 1369 / 873)
     - 1042 / 598 (STA 1384 / 664)
     - 1558 / 1163 (STA 1954 / 1119)
     - 567 / 546 / 527
     - 423 / 425 / 412
     - 361 / 356 / 338
   * - slow_3p00V_125C
     - 576 / 647 / 746
     - 19.9 / 19.9 / 20.0
     - 2.34 / 2.10 / 1.88
     - 2.39 / 2.14 / 1.90
     - 2.36 / 2.10 / 1.85
     - 43.7
     - 528 / 519 (STA 595 / 534)
     - 1066 / 1054 (STA 1440 / 1125)
     - 901 / 560 (STA 1044 / 541)
     - 1480 / 1166 (STA 1710 / 1228)
     - 1286 / 767 (STA 1622 / 806)
     - 1965 / 1466 (STA 2372 / 1431)
     - 568 / 546 / 523
     - 427 / 425 / 404
     - 365 / 356 / 332
   * - fast_3p60V_m40C
     - 554 / 624 / 734
     - 20.1 / 20.1 / 20.1
     - 2.33 / 2.10 / 1.90
     - 2.38 / 2.14 / 1.93
     - 2.35 / 2.10 / 1.89
     - 46.3
     - 385 / 377 (STA 362 / 333)
     - 747 / 747 (STA 774 / 621)
     - 606 / 358 (STA 697 / 331)
     - 974 / 719 (STA 1136 / 673)
     - 868 / 476 (STA 1211 / 551)
     - 1300 / 938 (STA 1675 / 940)
     - 567 / 545 / 527
     - 419 / 423 / 414
     - 358 / 354 / 339

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
