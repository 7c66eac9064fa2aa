and2_x1
=======

Figures of ``and2_x1`` after extraction, from the sign-off run of 2026-12-20 on commit aa311ed
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches) and from ``make char`` on
the same netlists (the Liberty tables and the DC states). Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating swing (mV), -40 / 27 / 125 C
     - Tail current (uA), -40 / 27 / 125 C
     - Restoration of A, -40 / 27 / 125 C
     - Restoration of B, -40 / 27 / 125 C
     - Static current (uA)
     - Delay from A, fanout 1 (ps)
     - Delay from A, fanout 3 (ps)
     - Delay from B, fanout 1 (ps)
     - Delay from B, fanout 3 (ps)
     - Toggle rate of A (MHz), -40 / 27 / 125 C
     - Toggle rate of B (MHz), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 567 / 639 / 750
     - 20.0 / 20.0 / 20.1
     - 2.34 / 2.11 / 1.91
     - 2.39 / 2.15 / 1.94
     - 45.4
     - 218
     - 518
     - 422
     - 767
     - 733 / 710 / 675
     - 581 / 566 / 537
   * - slow_3p00V_125C
     - 578 / 649 / 749
     - 19.9 / 20.0 / 20.0
     - 2.34 / 2.11 / 1.88
     - 2.39 / 2.14 / 1.90
     - 43.7
     - 317
     - 728
     - 537
     - 974
     - 729 / 705 / 664
     - 581 / 563 / 531
   * - fast_3p60V_m40C
     - 556 / 626 / 737
     - 20.1 / 20.1 / 20.1
     - 2.33 / 2.10 / 1.91
     - 2.38 / 2.14 / 1.94
     - 46.3
     - 157
     - 393
     - 344
     - 634
     - 734 / 712 / 679
     - 579 / 565 / 538

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
A delay is the stage delay of a chain of like cells, each output loaded by that many input pins: the mean of the rising and falling edges of every output in the Liberty tables, each driven by the slew that the cell gives itself at that load.
The toggle rate is the highest input frequency at which the output still swings 400 mV each way.
