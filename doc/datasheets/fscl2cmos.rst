fscl2cmos
=========

Figures of ``fscl2cmos`` after extraction, from the sign-off run of 2026-12-21 on commit 82b3a83
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches), from ``make char`` on
the same netlists (the DC states) and from ``make check-paths`` (the delays).
Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static current (uA)
     - Delay, into 1 cmos2fscl, rise / fall (ps)
     - Delay, into 4 cmos2fscl, rise / fall (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 40.9
     - 1494 / 1286 (STA 1479 / 1393)
     - 1531 / 1343 (STA 1519 / 1432)
     - 421 / 414 / 401
   * - slow_3p00V_125C
     - 40.3
     - 1619 / 1348 (STA 1542 / 1439)
     - 1667 / 1420 (STA 1592 / 1488)
     - 593 / 568 / 430
   * - fast_3p60V_m40C
     - 41.6
     - 1389 / 1287 (STA 1399 / 1395)
     - 1420 / 1336 (STA 1432 / 1429)
     - 401 / 342 / 304

The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still reaches within 10% of each rail.
