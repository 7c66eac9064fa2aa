CI time
=======

``.ci/run`` runs ``make check``, which runs the set-up when a Debian package or the Python environment is
missing and prints the time of each step. Each step runs under ``make -j2``, so the cells build two at a time.
The table is from ``.ci/run`` on 2026-12-20 in a fresh clone of main at commit 6ee0c57 (the seven row cells of
build step 2 less fill_3, before the block), with an empty HOME and the run held to two cores by
``taskset -c 0,1`` while other runs used the other cores. The Debian packages had been installed by an earlier
run on the machine, so the environment step timed only the Python environment.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - environment (Python environment)
     - 33
   * - unit: generator build, its 28 tests and the Python tests (the bench tests run the decks on schematics)
     - 303
   * - gds: seven cells and the site LEF; and2_x1 alone takes about 320 s
     - 364
   * - check-template
     - 1
   * - check-solver
     - 34
   * - extract
     - 8
   * - check-wiring: the pair capacitance table
     - 0
   * - char: Liberty at three corners, one ngspice process for each cell and corner
     - 585
   * - check-char: the fanout chains against the datasheet's delays
     - 29
   * - pending
     - 0
   * - signoff run: every check, with the three faults; the spec benches run every cell at nine points
     - 806
   * - total
     - 2163 (36 minutes)

The block step came after this run. It took 34 s in the run of fd88d89 (``make block``, ``doc/block.rst``), and the routed
check adds about 20 s to the sign-off. and2_x1's placement queries at 31 and 32 sites (``doc/generator.rst``)
and the sign-off benches are the largest parts, against the budget of 60 minutes on two cores. The step 3
cells, the studies and the ao21 fault are not built yet, and each adds its time here when it lands.
