CI time
=======

``.ci/run`` runs ``make check``, which runs the set-up when a Debian package or the Python environment is
missing and prints the time of each step. Each step runs under ``make -j2``, so the cells build two at a time.
The table is from ``.ci/run`` on 2026-12-20 in a fresh clone of main at commit e18497e, with an empty HOME and
the run held to two cores by ``taskset -c 0,1`` while other runs used the other cores. The Debian packages had been
installed by an earlier run on the machine, so the environment step timed only the Python environment.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - environment (Python environment)
     - 38
   * - unit: generator build, its 28 tests and the Python tests
     - 157
   * - gds: buf_x1, tap, fill_2, fill_4 and the site LEF
     - 5
   * - check-template
     - 0
   * - check-solver
     - 3
   * - extract
     - 5
   * - check-wiring: the pair capacitance table
     - 0
   * - char: Liberty at three corners, one ngspice process for each cell and corner
     - 88
   * - check-char: the fanout chains against the datasheet's delays
     - 38
   * - pending
     - 1
   * - signoff run: every check, with the bias_on_rail, hot_restoration and dropped_connectivity faults
     - 216
   * - total
     - 551

The gds step takes seconds since the split search: buf_x1 builds in 4 s with the balance stage. The study cells
are not in the row yet; built alone on two cores, and2_x1 takes 30 s and and3_x1 65 s (``generator.rst``), which
is the measure for the step 3 cells against the 6 minutes of the gds row. The block, the studies and the ao21
fault are not built yet, and each adds its time here when it lands, against the budget of 60 minutes on two
cores.
