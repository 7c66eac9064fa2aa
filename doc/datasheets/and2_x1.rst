and2_x1
=======

Figures of ``and2_x1`` after extraction, from the sign-off run of 2026-12-21 on commit d43eec5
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
     - 327 / 320 (STA 293 / 328)
     - 770 / 772 (STA 797 / 843)
     - 615 / 407 (STA 769 / 416)
     - 1137 / 929 (STA 1371 / 987)
     - 704 / 692 / 669
     - 498 / 494 / 478
   * - slow_3p00V_125C
     - 578 / 649 / 749
     - 19.9 / 20.0 / 20.0
     - 2.34 / 2.11 / 1.88
     - 2.39 / 2.14 / 1.90
     - 43.7
     - 395 / 389 (STA 398 / 454)
     - 940 / 940 (STA 1143 / 1193)
     - 761 / 525 (STA 928 / 556)
     - 1405 / 1176 (STA 1702 / 1294)
     - 701 / 686 / 655
     - 499 / 492 / 473
   * - fast_3p60V_m40C
     - 556 / 626 / 737
     - 20.1 / 20.1 / 20.1
     - 2.33 / 2.10 / 1.91
     - 2.38 / 2.14 / 1.94
     - 46.3
     - 281 / 274 (STA 245 / 271)
     - 655 / 656 (STA 620 / 650)
     - 517 / 327 (STA 670 / 330)
     - 963 / 762 (STA 1173 / 803)
     - 703 / 692 / 672
     - 494 / 492 / 478

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
