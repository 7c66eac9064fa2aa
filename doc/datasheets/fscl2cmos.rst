fscl2cmos
=========

Figures of ``fscl2cmos`` after extraction, from the sign-off run of 2026-12-21 on commit d43eec5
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
     - 1586 / 1276 (STA 1576 / 1346)
     - 1622 / 1329 (STA 1614 / 1385)
     - 441 / 437 / 414
   * - slow_3p00V_125C
     - 40.3
     - 1725 / 1330 (STA 1638 / 1392)
     - 1772 / 1397 (STA 1687 / 1441)
     - 661 / 622 / 576
   * - fast_3p60V_m40C
     - 41.6
     - 1472 / 1284 (STA 1494 / 1354)
     - 1501 / 1330 (STA 1527 / 1387)
     - 377 / 342 / 315

The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still reaches within 10% of each rail.
