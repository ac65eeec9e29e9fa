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
   * - read bench, nominal at 15 corners
     - 15
     - 8 s
     - 2
     - 2.17 core-minutes (125.6 s user and 4.7 s system), 8.7 s a run with the signoff bookkeeping, for ``taskset -c 0-3 signoff sim signoff/local_array.toml read -j 4`` at revision 74f2928, 38 s of wall time on four cores. At revision 2229e3d the same command took 7.48 core-minutes, about 30 s a run, because the trip-point sweep stepped 1 mV at a time and each DC point takes about 25 iterations in the compatibility mode that signoff sets. The sweep now steps 100 mV and then 5 mV within 50 mV of the rough point, and the transient prints at 0.2 ns and ends at 41 ns. The deck alone takes 9.1 s at ss_m40 (``taskset -c 0 ngspice -b`` with the run's ``.spiceinit``). The line is still 0.17 core-minutes over.
   * - build, DRC in Magic and KLayout, LVS and RC extraction (bitcell_tile and local_array_16x2 so far)
     -
     -
     - 12
     - In the CI run below, DRC took 6 s, LVS 2 s and extraction 5 s of wall time for both cells, and the spec check, which runs the bitcell, area and read benches, took 191 s
   * - half_select bench, nominal and 40 samples at 15 corners
     - 615
     - 5 s
     - 52
     - about 72 core-minutes, 7.0 s a run, in the CI run at revision 4cf19ed (see below). Over its line.
   * - disturb bench, 40 samples at ss_m40 and sf_m40
     - 80
     - 5 s
     - 7
     - about 8.3 core-minutes, 6.2 s a run, in the same CI run. Over its line.
   * - planted faults (write_access_narrowed, cut_spacing and rwl_open)
     -
     -
     - 10
     - 30 s of wall time for the faults check in the CI run below, on two cores
   * - own tests, which run the seevinck, ncurve and read benches on the extractions
     -
     -
     - 3
     - 2.74 core-minutes (157.3 s user and 6.9 s system) for ``taskset -c 0,1 tclsh tests/run.tcl`` at revision aa07ecd, 88 s of wall time on two cores. The test decks no longer set ngspice's HSPICE compatibility mode, in which a DC point of the extracted array took about 25 iterations. At revision 2b347c5 they took 2.59 core-minutes, of which ``tests/test_agreement.tcl`` took 1.72 with 16 ngspice runs. That test therefore holds the N-curve to its second methods at tt_27 and ss_m40 and leaves out ff_125.
   * - area bench, 15 corners (no corner bears on it)
     - 15
     -
     - (in the spec check)
     - 0.09 core-minutes (4.2 s user and 1.5 s system) for ``taskset -c 0,1 signoff sim signoff/local_array.toml area -j 2``

The whole of ``.ci/run`` on a clean clone of main at revision aa07ecd, held to two cores with ``taskset -c 0,1 .ci/run`` on the 8-core development machine, took 314 s of wall time and 9.53 core-minutes (549.9 s user and 21.9 s system), with the 16x2 array and its read bench. Before them, the same run at revision 2d29539, held to two cores with ``taskset -c 0,1 .ci/run`` on the 8-core development machine, took 240 s of wall time and 7.26 core-minutes (418.2 s user and 17.3 s system). At revision 9389d35, before the seevinck, ncurve and area benches, it took 172 s and 5.16 core-minutes. The energy and pattern benches are not built yet.

Half-select run time (R6)
-------------------------

The half-select row budgets 5 s of one core for each of its 615 runs, 52 core-minutes in all. Before that bench is written, an 80 ns transient of local_array_16x2 was timed on its RC extraction at ss_m40, at revision 2229e3d. The subcircuit in ``build/extracted/local_array_16x2.spice`` contains 334 transistors, 2022 resistors and 5455 capacitors (its lines starting X, R and C), and ngspice solves 3218 equations for it.

The deck is the ``run.sp`` and ``cells.spice`` written by ``taskset -c 4 signoff sim signoff/local_array.toml read --corner ss_m40 --out /tmp/r6b``, with the ``.spiceinit`` of that run beside them. Its control section was replaced by ``tran 0.1n 80n`` and ``rusage everything``, and every variant was run with ``OMP_NUM_THREADS=1 /usr/bin/time taskset -c 4 ngspice -b`` on the 8-core development machine (AMD EPYC under KVM, ngspice-45). Two stimuli were timed:

- one cycle, the read bench's own pulses, active from 5 ns to 40 ns and idle up to 80 ns
- two cycles, the same pulses with their period cut from 100 ns to 40 ns, so that the cycle repeats at 45 ns as a write-back and a read-back will

The second cycle is a timing stand-in and not a valid read, because the testbench's GRBL precharge brings GRBL0 back to only 0.23 V in the 4.8 ns between cycles at ss_m40. The load figure comes from the same deck with no analysis in its control section.

Each figure is the median of five runs (two for the SPARSE transients), with the range in parentheses. Cores 0 to 3 carried other simulations at the time, and the same deck varied by up to 40% from run to run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 14 14 12

   * - Deck
     - Solver
     - Wall time
     - User time
     - Transient analysis
     - Time points
   * - load only
     - KLU
     - 1.22 s (1.13 s to 1.85 s)
     - 1.02 s
     -
     -
   * - load only
     - SPARSE
     - 1.17 s (1.14 s to 1.48 s)
     - 0.98 s
     -
     -
   * - one cycle, ``tran 0.1n 80n``
     - KLU
     - 12.3 s (11.3 s to 15.5 s)
     - 12.1 s
     - 10.9 s
     - 826
   * - one cycle, ``tran 0.1n 80n``
     - SPARSE
     - 88.0 s (84.9 s to 91.1 s)
     - 87.8 s
     - 85.3 s
     - 826
   * - two cycles, ``tran 0.1n 80n``
     - KLU
     - 11.3 s (8.8 s to 12.5 s)
     - 11.1 s
     - 9.85 s
     - 832
   * - two cycles, ``tran 0.1n 80n``
     - SPARSE
     - 80.2 s (76.9 s to 83.6 s)
     - 80.0 s
     - 77.7 s
     - 832

The one-cycle run with KLU spends 1.2 s loading the models and the netlist, 0.25 s on the operating point with the ``.ic`` values, and 10.9 s in the transient. No time point was rejected. Loading takes less than the 3.3 s that the architecture allows for it. KLU is 7.2 times faster than SPARSE for one cycle and 7.1 times for two.

At 12.3 s a run is 2.5 times its 5 s line. The 615 runs would take 126 core-minutes, more than the whole budget of 120, and 902 core-minutes with SPARSE. The half-select bench must therefore be made shorter before it joins CI.

Making the half-select bench shorter
------------------------------------

When a transient is given no maximum step, ngspice limits its internal step to the print step, so the 0.1 ns print step sets the number of points and the error control does not. The table gives the two-cycle deck with KLU at other print steps and windows. The runs were interleaved with the 0.1 ns runs above, and each figure is again the median of five.

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 32

   * - Transient
     - Time points
     - Wall time
     - 615 runs (core-minutes)
   * - ``tran 0.1n 80n``
     - 832
     - 11.3 s
     - 116
   * - ``tran 0.2n 80n``
     - 439
     - 6.72 s
     - 68.9
   * - ``tran 0.5n 80n``
     - 204
     - 4.65 s
     - 47.7
   * - ``tran 1n 80n``
     - 131
     - 3.78 s
     - 38.7
   * - ``tran 0.1n 65n``
     - 682
     - 9.54 s
     - 97.8
   * - ``tran 0.5n 65n``
     - 174
     - 4.07 s
     - 41.7
   * - ``tran 1n 65n``
     - 117
     - 3.41 s
     - 35.0

A longer step moves the timing figures slightly. The read deck was run with ``tran 0.1n 45n`` replaced by each step, in the ss_m40 run folder above and in the ff_125 run at 1.1 V of the crossings study (Corner crossings). Every read-1 margin stayed within 0.03 mV of its value at 0.1 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Print step
     - access_ns at ss_m40, 1.0 V
     - access_ns at ff_125, 1.1 V
   * - 0.1 ns
     - 5.915
     - 2.142
   * - 0.2 ns
     - 5.918
     - 2.151
   * - 0.5 ns
     - 5.922
     - 2.198
   * - 1 ns
     - 6.089
     - 2.193

The half-select bench will be made shorter in these ways:

- It keeps ``.options klu``.
- It prints at 0.5 ns, which cuts the points of an 80 ns window from 832 to 204.
- Its transient ends once the read-back has settled on GRBL, near 65 ns instead of 80 ns. Each nanosecond less saves about 40 ms at a 0.5 ns step.
- It keeps ``.ic`` without ``uic``. The operating point costs only 0.25 s, and on the RC extraction ``.ic`` reaches the NET__* pieces of a net only without ``uic``.

With a 0.5 ns step and a 65 ns window that stand-in took 4.07 s. The half_select bench as built has a longer preset and does not reach that figure (next section). Against 0.1 ns runs at the 15 corners without mismatch, its 0.5 ns step moves readback_ns by at most 0.035 ns, margin_mv by 1.0 mV and wbl_high_mv by 1.3 mV on the extraction.

The half-select bench as built
------------------------------

The half_select bench could not keep ``.ic`` on the storage nodes, because it must reach the array through its ports only (finding R3), so it sets up row 0 with a transient write and starts the bitlines at VSS before the measured cycle (see the local array page). That preset holds most of the transient. In one run at ss_m40, taken from the run folder of ``signoff sim`` at revision cc15d96 and timed with ``rusage``, the transient took 4.5 s, of which the first 0.5 ns after the operating point took 1.2 s and the first 15 ns of preset 3.5 s, while the measured cycle and the read-back took about 1 s. Loading the models and the netlist took about 3 s more. A print step of 1 ns or 2 ns instead of 0.5 ns saved 0.3 s to 0.4 s and moved readback_ns by up to 0.26 ns, so the step stays at 0.5 ns. A preset that wrote every row with row 0's data at the operating point, with no separate write of row 0, took as long and failed at ff_125.

In the CI run at revision 4cf19ed (below), the 615 half_select runs took 2160 s of wall time on two cores, about 72 core-minutes or 7.0 s a run, against the 52 core-minutes of their line, and the 80 disturb runs took 248 s, about 8.3 core-minutes or 6.2 s a run, against 7. These spans are read from the times of the runs' logs in ``build/signoff/local_array/spec``. Both lines are over, and no shorter preset that keeps the bench to its ports has been found yet. One run timed alone at ss_m40 took 6.96 s for half_select and 5.05 s for disturb (median of five on one core).

The whole of ``.ci/run`` on a clean clone of main at revision 4cf19ed, held to two cores with ``taskset -c 0,1`` and an empty HOME on the 8-core development machine, took 2855 s of wall time and 92.4 core-minutes (5366.8 s user and 178.8 s system). The spec check took 2668 s of it and the faults check 123 s, with the lsbd_pullup_shrunk fault's 15 half_select runs. The total stays under the 120 core-minutes of the budget and the run under 60 minutes on two cores, but the energy and pattern benches are still to come, so the half_select preset must be made shorter before they join.
