tie
===

Figures of ``tie`` after extraction, from the sign-off run of 2026-12-21 on commit c455b51
(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches), from ``make char`` on
the same netlists (the DC states).
Written by ``char/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating swing (mV), -40 / 27 / 125 C
     - Tail current (uA), -40 / 27 / 125 C
     - Static current (uA)
     - Swing of an and2_x1 with B on the tie (mV), -40 / 27 / 125 C
   * - typ_3p30V_27C
     - 583 / 653 / 762
     - 20.3 / 20.3 / 20.2
     - 45.5
     - 567 / 639 / 750
   * - slow_3p00V_125C
     - 597 / 667 / 765
     - 20.2 / 20.2 / 20.2
     - 43.7
     - 578 / 649 / 749
   * - fast_3p60V_m40C
     - 569 / 638 / 747
     - 20.4 / 20.3 / 20.3
     - 46.3
     - 556 / 626 / 737

The tail current is what the cell's supply gives and neither load takes, the mean of its input states.
The static current is the cell's own VDD current, the larger of its input states, without the bias reference's current.
The tie has no inputs. Its swing is V(Y) - V(Y_N) while it holds B of an and2_x1 high, and the and2_x1's own swing from A shows that B is fully switched.
