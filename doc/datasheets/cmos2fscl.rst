cmos2fscl
=========

Figures of ``cmos2fscl`` after extraction, from the sign-off run of 2026-12-20 on commit aa311ed
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches) and from ``make char`` on
the same netlists (the Liberty tables and the DC states). Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating swing (mV), -40 / 27 / 125 C
     - Tail current (uA), -40 / 27 / 125 C
     - Static current (uA)
     - Delay, into 1 buf_x1 (ps)
     - Delay, into 4 buf_x1 (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 543 / 612 / 715
     - 19.9 / 19.9 / 19.8
     - 54.7
     - 275
     - 542
     - 485 / 518 / 545
   * - slow_3p00V_125C
     - 539 / 600 / 680
     - 19.7 / 19.6 / 19.5
     - 48.7
     - 329
     - 681
     - 453 / 478 / 496
   * - fast_3p60V_m40C
     - 541 / 610 / 718
     - 20.1 / 20.0 / 20.0
     - 63.4
     - 232
     - 456
     - 520 / 559 / 583

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is taken with each output loaded by the input pins of that many buf_x1 and an input slew of 150 ps: the mean of the rising and falling edges of every output in the Liberty tables.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
