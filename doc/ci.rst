CI time
=======

``.ci/run`` runs ``make check``, which runs the set-up when a Debian package or the Python environment is
missing and prints the time of each step. Each step runs under ``make -j2``, so the cells build two at a time.
The table is from ``.ci/run`` on 2026-12-20 in a fresh clone of main at commit 5de6941 (the eight row cells
of build step 2, the block and the path check), with an empty HOME and the run held to two cores by
``taskset -c 0,1`` while other runs used the other cores. The Debian packages had been installed by an earlier
run on the machine, so the environment step timed only the Python environment. The machine was faster than
the one of the run of 7baafe1 (30 minutes, ``unit`` 292 s, ``gds`` 330 s, ``char`` 481 s, ``signoff`` 645 s).

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - environment (Python environment)
     - 16
   * - unit: generator build, its 28 tests and the Python tests (the bench tests run the decks on schematics)
     - 181
   * - gds: eight cells and the site LEF; and2_x1 takes most of it
     - 145
   * - check-template
     - 1
   * - check-solver
     - 14
   * - extract
     - 4
   * - check-wiring: the pair capacitance table
     - 1
   * - char: Liberty at three corners, one ngspice process for each cell and corner, and the 24 chains of the
       path check in the same pool (about 125 s of it on two cores)
     - 378
   * - check-paths: OpenSTA on the 24 chains and the comparison
     - 1
   * - block
     - 13
   * - pending
     - 0
   * - signoff run: every check, with the three faults; the spec benches run every cell at nine points
     - 332
   * - total
     - 1086 (18 minutes)

The step 3 cells, the studies and the ao21 fault are not built yet, and each adds its time here when it lands.
