CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the architecture counts its budget in core-minutes, with 120 at most and 117 planned. This page sets what is built so far against that table. Every figure names the command and machine that measured it.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 32

   * - Item
     - Runs
     - Budget per run
     - Budget (core-minutes)
     - Measured
   * - bitcell bench, nominal at 15 corners and 40 samples at tt_27, fs_m40 and ff_125
     - 135
     - 4 s
     - 9
     - 3.99 core-minutes (232.5 s user and 6.9 s system), 1.8 s a run, from ``time signoff sim signoff/local_array.toml bitcell`` on 8 cores
   * - build, DRC in Magic and KLayout, LVS and RC extraction (one cell so far)
     -
     -
     - 12
     - 0.3 s to draw every layout with ``make -B layout``; 1.9 s of CPU for ``signoff extract``; DRC, LVS and extraction took 5 s of wall time in the CI run below; the spec check, which runs the bitcell bench, took 126 s there
   * - planted faults (write_access_narrowed and cut_spacing)
     -
     -
     - 10
     - 28 s of wall time for the faults check in the CI run below, on two cores
   * - own tests
     -
     -
     - 3
     - 0.43 core-minutes (24.4 s user and 1.1 s system) for ``tclsh tests/run.tcl``, 5.3 s of wall time on 8 cores

The whole of ``.ci/run`` on a clean clone of main at revision 9389d35, held to two cores with ``taskset -c 0,1 .ci/run`` on the 8-core development machine, took 172 s of wall time and 5.16 core-minutes (298.9 s user and 10.7 s system). That is under 3 minutes of the 60, and about 5 of the 120 core-minutes. The benches of the arrays, which hold most of the budget, are not built yet.
