CI time
=======

``.ci/run`` installs what it uses and runs ``make check``, whose steps print their own times. The table is from a
run on 2026-12-19 in a fresh clone of main, with an empty HOME and the run held to two cores by
``taskset -c 0,1``. The Debian packages were already on the machine, so the set-up step timed only the Python
environment.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - set-up (Python environment)
     - 9
   * - unit: generator build, its 17 tests and 11 Python tests
     - 27
   * - gds: buf_x1, tap, fill_2, fill_4 and the site LEF
     - 26
   * - extract
     - 1
   * - signoff run
     - 16
   * - total
     - 79

Characterisation, the block, the studies and the planted faults are not built yet. Each adds its own step and its
time to this table when it lands, against the budget of 60 minutes on two cores.
