fscl2cmos
=========

Figures of ``fscl2cmos`` after extraction, from the sign-off run of 2026-12-21 on commit c455b51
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
     - 1412 / 1249 (STA 1400 / 1354)
     - 1450 / 1308 (STA 1439 / 1393)
     - 441 / 445 / 427
   * - slow_3p00V_125C
     - 40.3
     - 1524 / 1304 (STA 1456 / 1395)
     - 1574 / 1378 (STA 1507 / 1444)
     - 738 / 732 / 677
   * - fast_3p60V_m40C
     - 41.6
     - 1321 / 1256 (STA 1328 / 1362)
     - 1351 / 1307 (STA 1362 / 1396)
     - 403 / 376 / 332

The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair take the later net.
The toggle rate is the highest input frequency at which the output still reaches within 10% of each rail.
