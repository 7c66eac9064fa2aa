fscl2cmos
=========

Figures of ``fscl2cmos`` after extraction, from the sign-off run of 2026-12-20 on commit aa311ed
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches) and from ``make char`` on
the same netlists (the Liberty tables and the DC states). Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static current (uA)
     - Delay, at 10 fF (ps)
     - Delay, at 40 fF (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 40.9
     - 1538
     - 1724
     - 421 / 414 / 401
   * - slow_3p00V_125C
     - 40.3
     - 1615
     - 1854
     - 593 / 568 / 430
   * - fast_3p60V_m40C
     - 41.6
     - 1480
     - 1634
     - 401 / 342 / 304

The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is taken at that load on the output and an input slew of 150 ps: the mean of the rising and falling edges of every output in the Liberty tables.
The toggle rate is the highest input frequency at which the output still reaches within 10% of each rail.
