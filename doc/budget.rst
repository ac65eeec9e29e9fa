CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the architecture counts its budget in core-minutes, with 120 at most and 117 planned. This page sets what is built so far against that table. Every figure names the command and machine that measured it.

The development machine of revision 2819a1f (8 cores, AMD EPYC under KVM) is slower than the one that measured the earlier revisions, and its run times vary by up to half from run to run. The same half_select deck of revision 55a0fb4 at ss_m40 took 10.6 s (median of three) and 14.5 s (median of five) alone on one core there, against 6.96 s on the earlier machine, and the read deck at ss_m40 took 29 s to 34 s against 9.1 s. Compare figures from the same machine only.

.. list-table:: Lines of the CI run at revision 2819a1f, held to two cores
   :header-rows: 1
   :widths: 30 8 10 10 42

   * - Item
     - Runs
     - Budget per run
     - Budget (core-minutes)
     - Measured
   * - bitcell bench, nominal at 15 corners and 40 samples at tt_27, fs_m40 and ff_125
     - 135
     - 4 s
     - 9
     - 8.4 core-minutes, 3.5 s a run (median). On the earlier machine ``time signoff sim signoff/local_array.toml bitcell`` took 3.99 core-minutes, 1.8 s a run.
   * - read bench, nominal at 15 corners
     - 15
     - 8 s
     - 2
     - 9.6 core-minutes, 35.7 s a run (median). Over its line. On the earlier machine ``taskset -c 0-3 signoff sim signoff/local_array.toml read -j 4`` at revision 74f2928 took 2.17 core-minutes, 8.7 s a run. Its trip-point sweep is a DC sweep, and in the compatibility mode that signoff sets each DC point of the extracted array takes about 25 iterations.
   * - build, DRC in Magic and KLayout, LVS and RC extraction (bitcell_tile and local_array_16x2 so far)
     -
     -
     - 12
     - DRC took 7 s, LVS 2 s and extraction 5 s of wall time for both cells
   * - half_select bench, nominal and 40 samples at 15 corners
     - 615
     - 5 s
     - 52
     - 88.5 core-minutes, 7.7 s a run (median). Over its line by 36.5 core-minutes (see below).
   * - disturb bench, 40 samples at ss_m40 and sf_m40
     - 80
     - 5 s
     - 7
     - 9.2 core-minutes, 6.5 s a run (median). Over its line by 2.2 core-minutes.
   * - planted faults (write_access_narrowed, cut_spacing, rwl_open, wbl_wbln_short and lsbd_pullup_shrunk)
     -
     -
     - 10
     - 183 s of wall time for the faults check on two cores, with the lsbd_pullup_shrunk fault's 15 half_select runs
   * - own tests, which run the seevinck, ncurve, read, half_select and disturb benches on the extractions
     -
     -
     - 3
     - not timed alone in this run. On the earlier machine ``taskset -c 0,1 tclsh tests/run.tcl`` at revision aa07ecd took 2.74 core-minutes, before the half-select test joined.
   * - area bench, 15 runs (no corner bears on it)
     - 15
     -
     - (in the spec check)
     - 7 s of wall time for the 15 runs

Each line is the sum over its runs of the time from a run's command file to the end of its log, in ``build/signoff/local_array/spec`` of the CI run. The whole of ``.ci/run`` on a clean clone of main at revision 2819a1f, held to two cores with ``taskset -c 0,1`` and an empty HOME, took 3789 s of wall time and 122.7 core-minutes (7222.3 s user and 139.9 s system). It printed ``316 passed, 0 failed`` and ended ``SIGNOFF OPEN``. The spec check took 3522 s of it. The run is 3 minutes over the 60 minutes of the architecture on two cores and 2.7 core-minutes over the 120 of the budget, on a machine on which the benches run 1.5 to 3.7 times slower than on the earlier one. On the earlier machine the same run at revision 4cf19ed, with the preset through the ports, took 2855 s and 92.4 core-minutes.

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

With a 0.5 ns step and a 65 ns window that stand-in took 4.07 s. The half_select bench of revision 4cf19ed had a longer preset and did not reach that figure. The bench with the start by ``.ic`` is timed in the next section. Against 0.1 ns runs at the 15 corners without mismatch, its 0.5 ns step moves readback_ns by at most 0.035 ns, margin_mv by 1.0 mV and wbl_high_mv by 1.3 mV on the extraction.

The half-select bench with the start by .ic
-------------------------------------------

Until revision 2819a1f the half_select bench set up row 0 through the ports before its measured cycle, and that preset took most of each run. It now sets the storage nodes and write bitlines by ``.ic`` and starts the measured cycle 1 ns after the operating point (see the local array page), so each run is 56 ns long instead of 71 ns. Both benches also print at 1 ns instead of 0.5 ns.

The table gives one run of each bench at ss_m40 on the RC extraction, alone on one core of the development machine of revision 2819a1f, with ``taskset -c 1 ngspice -b run.sp`` in the run folders that ``signoff sim`` left and the ``.spiceinit`` of those runs. Each time is the median of five runs. The old benches were timed in the same loop as the first set of new ones, and the time points and iterations come from ``rusage``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Bench
     - Wall time, median of five
     - Transient time points
     - Transient iterations
     - 80 or 615 runs (core-minutes)
   * - half_select, revision 55a0fb4
     - 14.48 s
     - 283
     - 1017
     - 148
   * - half_select, revision 2819a1f
     - 8.78 s, and 6.79 s in a second set
     - 148
     - 508
     - 70 to 90
   * - disturb, revision 55a0fb4
     - 8.19 s
     -
     -
     - 10.9
   * - disturb, revision 2819a1f
     - 5.30 s, and 5.15 s in a second set
     - 84 (at sf_m40)
     - 277 (at sf_m40)
     - 6.9 to 7.1

The new half_select run takes about 0.6 of the old one on the same machine, and the disturb run about 0.65. On the earlier machine, where the old half_select run took 6.96 s, that ratio would give about 4.2 s, under the 5 s line. On this machine neither line is met: half_select is 1.8 s to 3.8 s a run over, and disturb within 0.3 s of its line alone and 1.5 s over in CI, where two runs share the machine.

A half_select run now spends about 2.9 s loading the models and the netlist and finding the operating point, and 4.3 s to 5.0 s in the transient (three runs). 104 of the 147 time points fall within 1.5 ns after the nine instants at which the stimulus changes (the start, the eight edges of the write and read cycles), where ngspice restarts its step at a tenth of the 0.1 ns edge. The quiet stretches take about one point a nanosecond. The print step no longer sets the cost. A 2 ns step cut the time points by a further 10% and moved readback_ns by 0.25 ns at ss_m40.

The labels of the storage nodes add 58 resistor nodes to the extraction of local_array_16x2 (2212 resistors before, 2270 after, with 370 transistors and 6375 capacitors). In three interleaved runs of the read deck at ss_m40 alone on one core, the extraction without the labels (revision 506521e) took 33.7 s, 33.0 s and 33.0 s, and the one with them (revision 2819a1f) 35.2 s, 50.0 s and 47.3 s. Its last DC sweep took 3371 iterations against 2457. The labels may therefore cost the read bench up to 40%, about 3.5 core-minutes of the CI run. They stay, because under a planted layout fault signoff reaches only the inner nets that the top cell labels, and the half_select bench now sets the storage nodes.

Guard ring (revision 364cb25)
-----------------------------

The guard ring adds 1181 resistors to the VSS net of the extraction of local_array_16x2 through the substrate (see the local array page), and the array benches run slower for it. Wall times on this machine vary too much to show a 20% change, so the half_select deck at ss_m40 was counted in instructions with ``valgrind --tool=callgrind ngspice -b run.sp``, in the run folder of each CI run (revisions 0290740 and 364cb25) with its ``.spiceinit`` and the transient cut short. The instruction count of a run does not depend on the load of the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run of the half_select deck at ss_m40
     - Without the ring
     - With the ring
     - Change
   * - ``.tran`` to 1.5 ns: loading, operating point and 153 iterations
     - 21.05 G
     - 24.83 G
     - +18%
   * - ``.tran`` to 8 ns: 195 iterations
     - 23.02 G
     - 27.44 G
     - +19%
   * - each of the 42 iterations between them
     - 46.9 M
     - 62.1 M
     - +32%
   * - whole run of about 505 iterations, from these figures
     - 37.7 G
     - 46.7 G
     - +24%

Five interleaved whole runs alone on one core took 8.9 s to 14.8 s without the ring and 10.8 s to 20.2 s with it, whose least times differ by 22%. The ring therefore costs the array benches about a quarter of their run time. Half as many licon cuts did not help (28.8 G to 8 ns, from a scratch copy with a 1.0 um pitch), because the resistors come from the substrate between the ring and the edge taps.

The whole of ``.ci/run`` on a clean clone of main at revision 7b64b10, held to two cores with ``taskset -c 0,1`` and an empty HOME, took 5481 s of wall time and 178.4 core-minutes (10551.7 s user and 154.0 s system), against 3789 s and 122.7 core-minutes at revision 2819a1f. It printed ``341 passed, 0 failed`` and ended ``SIGNOFF OPEN``. Summed as in the table above, half_select took 139.1 core-minutes (12.5 s a run, median), read 14.3 (50.0 s), disturb 11.1 (7.1 s) and bitcell 6.2 (2.5 s). For about the first 40 minutes of that run other simulations ran on cores 4 to 7 of the same machine, which slows a run through the shared memory, so the 55.7 core-minutes added are more than the ring's share. By the instruction counts the ring's share is about a quarter of the array benches, some 25 core-minutes. The run is 31 minutes over the 60 of the architecture on two cores.

Pattern run time (R8)
---------------------

The CI budget gives each pattern run 3 minutes of one core, 9 core-minutes for the three corners of the pattern row. One run of ``benches/pattern.sp`` at ss_m40, 16 cycles of 40 ns, was timed on each extraction of local_array_16x8 with one ngspice thread (``num_threads=1`` in the ``.spiceinit`` that signoff writes) on the 8-core development machine, while other simulations ran on the other cores. The counts are the lines starting X, R and C in the extracted subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 36

   * - Extraction
     - Transistors, resistors, capacitors
     - One run at ss_m40
     - Run
   * - RC, the library's ``parasitics = "rc"``
     - 1768, 12850, 30339
     - 4994 s (83 min)
     - ``make study-pattern-rc`` at revision 6a932df, its three corners side by side on cores 4 to 7 while CI held cores 0 and 1: 4994 s at ss_m40, 5047 s at tt_27 and 4760 s at ff_125 from each run's command file to the end of its log
   * - capacitance only, ``parasitics = "c"``
     - 1768, 0, 8355
     - 136 s
     - ``ngspice -b run.sp`` with ``rusage all`` added, in a copy of the ss_m40 run folder of ``signoff sim signoff/local_array.toml pattern`` on a scratch tree whose deck and configuration differ from revision fcc9c6e only in comments, pinned to core 6 (``taskset -c 6``): 5824 iterations at 1596 time points, 86 s loading the devices into the matrix and 20 s factoring it. The same run without ``.options klu`` took 259 s on core 7 at the same time.

The RC run is 28 times its line, and 2.8 times the 30 minutes that signoff allows a run. Its cost is the factoring of the matrix, not the devices or the time step. The first write cycle alone, 41 ns of the same deck on the RC extraction with ``rusage all`` (``ngspice -b`` in the ss_m40 run folder that ``signoff sim`` left for a draft of the deck, with the 2/0.15 um GRBL precharge, on the layout of revision 1365ba8, which is still the layout of the array), took 475 s of analysis in 467 iterations at 132 time points, of which 430 s went to factoring the matrix, 0.92 s an iteration, and 37 s to loading it. The capacitance-only run needs 0.003 s to factor its matrix. The RC extraction splits each net into pieces joined by resistors, and its 30339 capacitors couple the pieces of neighbouring nets, so the factors fill in across the whole array. A minimum-degree elimination of the matrix's graph, counted with a scratch script that is not part of the project, leaves about 657,000 entries in the factors of the RC extraction against about 19,000 for the capacitance extraction. In a scratch copy of the RC deck without its 17,030 capacitors under 10 aF, the first cycle took 132 s with 97 s of factoring. That copy only locates the cost, since a signed-off extraction keeps every element.

The bench is therefore made shorter by its view, not by its pattern or its cycles:

- CI extracts local_array_16x8 with capacitance only (``parasitics = "c"`` on its cell in ``signoff/local_array.toml``). Each net is one node with its capacitance to VSS and to its neighbours, and the pattern row runs in about 2 minutes a corner.
- What this view leaves out is the resistance of the wires and of the VSS and substrate network. The rows that depend on it, half_select, half_select_corners, read_access, read1_margin and half_select_sigma, run on the RC extraction of local_array_16x2, which has the same bitlines, dummy rows and periphery for each column.
- ``make study-pattern-rc`` runs the pattern on the RC extraction at the three corners outside CI, with the run's time-out raised to 240 minutes in ``signoff/study_pattern_rc.toml``, and the local array page sets its figures beside those of the capacitance view. ``signoff/pending`` takes only the rows of the locked list, which has no row for this study, so the RC run time stands here and on the local array page.

No limit, corner or cycle of the pattern changes.

The peer_pattern bench runs the same pattern on peer_array_16x8, which signoff extracts in the same way, with capacitance only. At revision 8641238 one run of each bench at ss_m40 was timed side by side, three times over, with ``OMP_NUM_THREADS=1 /usr/bin/time -v taskset -c 6 ngspice -b run.sp`` for the pattern and the same on core 7 for peer_pattern. Each ran in a copy of the ss_m40 run folder of ``signoff sim`` with the ``.spiceinit`` of that run (``num_threads=1``) and ``rusage all`` added, while no other simulation ran on the 8-core development machine. The pattern folder comes from revision 64e9b87, whose deck and local_array_16x8 are the same as at revision 8641238. The counts are the lines starting X, R and C in ``build/extracted/*.spice`` from ``make`` at revision 8641238.

.. list-table::
   :header-rows: 1
   :widths: 20 20 16 16 28

   * - Bench and array
     - Transistors, resistors, capacitors
     - Wall time (median of three, range)
     - Equations, iterations, time points
     - Matrix load, transient analysis (median run)
   * - pattern, local_array_16x8
     - 1768, 0, 8355
     - 77.8 s (69.1 s to 88.3 s)
     - 9685, 5824, 1596
     - 51.2 s, 67.6 s
   * - peer_pattern, peer_array_16x8
     - 1656, 0, 7780
     - 74.7 s (65.1 s to 76.0 s)
     - 9061, 5765, 1551
     - 50.4 s, 66.6 s

One peer_pattern run takes about as long as one pattern run, 4% less in the medians, against 3 minutes of one core for each in the architecture's table. The runs of one deck spread by more than the two benches differ.

In CI the pattern row ran on the capacitance extraction in 83 s to 85 s a corner, 4.2 core-minutes for the three, summed as in the table at the top of this page. The whole of ``.ci/run`` on a clean clone of main at revision b1ef9bc, held to two cores with ``taskset -c 0,1`` and an empty HOME, took 5592 s of wall time and 181.0 core-minutes (10704.8 s user and 154.4 s system), with ``382 passed, 0 failed``. It ended ``SIGNOFF FAIL`` only on the lock check, because ``signoff/pending`` then held a row that the locked list lacks, and every other check ran in full. half_select took 134.9 core-minutes, read 13.1, disturb 12.5, bitcell 6.2 and pattern 4.2. The RC runs of ``make study-pattern-rc`` shared the machine on cores 4 to 7 for the first 70 minutes. The run is 33 minutes over the 60 of the architecture on two cores and 61 core-minutes over the 120 of the budget, and the half_select line is still the one that must shrink.

Full-swing peer (revision 9edc958)
----------------------------------

peer_array_16x2 joins the build, DRC, LVS and RC extraction of CI, and ``tests/test_peer.tcl`` runs the peer half-select bench 13 times on its extraction. Its extraction holds 342 transistors, 3101 resistors and 5706 capacitors. In the CI run at revision 9edc958 on two cores, DRC of all four cells took 21 s, LVS 13 s and extraction 20 s of wall time. ``taskset -c 0,1 tclsh tests/test_peer.tcl`` at revision 8907c92 took 110 s of wall time and 2.6 core-minutes (153.4 s user, 3.8 s system), against no line of its own in the architecture's table.

The whole of ``.ci/run`` on a clean clone of main at revision 9edc958, held to two cores with ``taskset -c 0,1``, CI=true and an empty HOME, took 4841 s of wall time and 155.3 core-minutes (9150.8 s user and 164.4 s system). It printed ``437 passed, 0 failed`` and ended ``SIGNOFF OPEN``, with the spec check at 4405 s. Another CI run on cores 2 to 7 shared the machine for its first 32 minutes. The run is 21 minutes over the 60 of the architecture and 35 core-minutes over the 120 of the budget. The run at revision 6373417 on the same kind of machine took 5562 s and 181.0 core-minutes, so these figures vary from run to run by more than the peer adds, and the half_select line is still the one that must shrink.

Energy bench (revision 79d63d5)
-------------------------------

The energy bench holds local_array_16x2 and peer_array_16x2 in one run of 121 ns, so its 15 runs in CI replace the 30 of the architecture's line, each twice as large. ``signoff sim signoff/local_array.toml energy -j 6`` at revision 79d63d5 took 545.5 s of one core for the 15 runs, 9.1 core-minutes, with a median of 36.6 s a run (29.6 s at tt_125 to 42.6 s at sf_m40), summed as in the table at the top of this page. The architecture's line is 4 core-minutes, so the bench is 5.1 core-minutes over it. A print step of 2 ns in place of 1 ns saved nothing (42.2 s against 40.5 s at tt_27 alone on one core), because the time-step control follows the edges of the cycles. ``tests/test_energy.tcl`` runs the bench twice more, at tt_27 and ss_m40, and once without the low-swing array, side by side, in 61 s of wall time and 1.2 core-minutes.

The whole of ``.ci/run`` on a clean clone of main at revision 4f7add8, held to two cores with ``taskset -c 0,1``, CI=true and an empty HOME, took 4304 s of wall time and 138.5 core-minutes (8166.2 s user and 142.7 s system). It printed ``493 passed, 0 failed`` and ended ``SIGNOFF OPEN``, with the spec check at 3916 s. Summed as in the table at the top of this page, half_select took 94.9 core-minutes (8.8 s a run, median), energy 8.7 (32.0 s a run), read 8.8, disturb 8.0, bitcell 4.7 and pattern 3.8. Another CI run on cores 2 to 7 shared the machine for its first 28 minutes. The run is 12 minutes over the 60 of the architecture and 18.5 core-minutes over the 120 of the budget, and less than the run at revision 9edc958 without the energy bench (4841 s, 155.3 core-minutes), so the spread from run to run is again larger than the bench's share. The half_select line is still the one that must shrink.

Whole peer (revision a654628)
-----------------------------

peer_array_16x8 joins the build, DRC, LVS, capacitance extraction and guard ring check of CI, and the peer_pattern row adds three runs of the spec check. In the CI run below, DRC of the five cells took 20 s, LVS 19 s and extraction 19 s of wall time. The peer_pattern row ran in 75 s to 76 s a corner, 3.7 core-minutes for the three, and the pattern row in 83 s to 89 s, 4.2 core-minutes, summed as in the table at the top of this page. Together they take 7.9 of the 18 core-minutes of the architecture's line for both.

The whole of ``.ci/run`` on a clean clone of main at revision a654628, held to two cores with ``taskset -c 0,1``, CI=true and an empty HOME, took 4569 s of wall time and 147.0 core-minutes (8669.5 s user and 148.7 s system). It printed ``517 passed, 0 failed`` and ended ``SIGNOFF OPEN``, with the spec check at 4160 s. Summed as above, half_select took 94.8 core-minutes, read 9.6, disturb 9.4, energy 9.0, bitcell 5.4, pattern 4.2 and peer_pattern 3.7. Another CI run of the same revision on cores 2 to 7 shared the machine for its first 30 minutes. The run is 16 minutes over the 60 of the architecture and 27 core-minutes over the 120 of the budget. The half_select line is still the one that must shrink.

Write bench and write path mends (revision 4e60146)
---------------------------------------------------

The write bench runs two write cycles of 40 ns on the RC extraction of local_array_16x2, 81 ns a run, and the write_time row runs it at 15 corners at 1.0 V and 0.9 V, 30 runs. The half_select_low_supply row adds 2 half_select runs at 0.9 V, and the nor_pullup_narrow fault 2 more on its patched extraction. The architecture's table has no line for the write bench.

The whole of ``.ci/run`` on a clean clone of main at revision 4e60146, held to two cores with ``taskset -c 0,1``, CI=true and an empty HOME, took 3323 s of wall time and 106.0 core-minutes (6148.3 s user and 212.5 s system). It printed ``562 passed, 0 failed (1 listed misses)`` and ended ``SIGNOFF OPEN``, with the spec check at 2949 s and the faults check at 144 s. Other CI runs and studies on cores 2 to 7 shared the machine for most of that time. Summed as in the table at the top of this page:

.. list-table:: Lines of the CI run at revision 4e60146, held to two cores
   :header-rows: 1
   :widths: 30 10 20 20

   * - Bench
     - Runs
     - Core-minutes
     - Median a run (s)
   * - half_select
     - 617
     - 64.2
     - 6.1
   * - energy
     - 15
     - 7.1
     - 28.0
   * - disturb
     - 80
     - 6.5
     - 4.7
   * - write
     - 30
     - 4.9
     - 9.8
   * - read
     - 15
     - 4.5
     - 16.7
   * - bitcell
     - 135
     - 4.2
     - 1.5
   * - peer_pattern
     - 3
     - 2.7
     - 53.3
   * - pattern
     - 3
     - 2.6
     - 52.2

The run is within the 60 minutes of the architecture on two cores and within the 120 core-minutes of the budget. The write bench adds 4.9 core-minutes. The arrays grew by 4.2 um in height for the wider driver and NOR rows, which was not timed on its own. The runs of this page spread by more than that, so the figures are not set against the earlier runs bench by bench.

The same run at revision ea04ed0, whose arrays, benches and rows are those of revision 4e60146, was held to two cores with ``taskset -c 0,1`` on an otherwise idle machine. It took 3849 s of wall time and 123.2 core-minutes (7164.4 s user and 229.2 s system), with the spec check at 3434 s and the faults check at 171 s, and printed ``562 passed, 0 failed (1 listed misses)`` and ``SIGNOFF OPEN``. That is 4 minutes over the 60 of the architecture and 3 core-minutes over the 120 of the budget, so the run at revision 4e60146 does not show a margin. Shrinking the half_select line is still the way to bring CI within the limit.

VSS network of the RC extraction (revision 649ed4a)
---------------------------------------------------

The half_select line is the one that must shrink, and at revision ea04ed0 it took 73.8 core-minutes for 617 runs, 7.02 s a run (median), summed as in the table at the top of this page. This section finds where a run's time goes and which drawn shapes set it.

One half_select run at ss_m40 was timed with ``rusage all`` added to the ``run.sp`` that ``signoff sim signoff/local_array.toml half_select --corner ss_m40`` wrote at revision 649ed4a, with its ``.spiceinit`` (``num_threads=1``), under ``taskset`` on one core of the 8-core development machine (ngspice-45). The nominal run took 5.8 s of wall time, of which 1.6 s reading and expanding the netlist, 1.1 s loading the devices' equations and 2.4 s factoring the matrix in 510 iterations. The first mismatch sample took 7.2 s, with 2.8 s of factoring. KLU factors 137,600 non-zeroes for 33,480 in the matrix, so three quarters of them are fill-in.

Magic's network and the netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes 4207 resistors on the VSS net of local_array_16x2, on 2825 nodes (``flat.res.ext`` of the extraction). Sorted by place, 3690 of them lie between nodes of the guard ring, 489 inside the array's frame and 28 join the two. The ring's tap, li1 and met1 run side by side with a licon or mcon every 0.49 um, so each cut is a node. The 28 joins are the two via stacks to the VSS strap and 26 substrate resistors of 430 to 610 Ohm, one from the ring to each edge tap, 13 on each side of the array. Inside the frame the substrate joins the body terminals of the nMOS of a row to one another and to the edge taps, at the kit's 4400 Ohm a square, about 457 Ohm from one bitcell to the next.

The cells were also extracted on their own, with the same Magic script in a scratch folder. ``signoff extract`` with a scratch configuration extracted bitcell_tile, and refused the others: dummy_row has no labels of its own, and the tap strip and the guard ring have no schematic. Those three were extracted with Magic directly. To find the layer of each resistor of local_array_16x2, the extraction was repeated with the sheet resistance of one layer group at a time raised tenfold in a copy of the kit's tech file, and each resistor was given to the group that moved it.

.. list-table:: VSS resistors of each cell in Magic's network (revision 649ed4a)
   :header-rows: 1
   :widths: 30 10 10 50

   * - Cell
     - Resistors
     - Nodes
     - Where they lie
   * - bitcell_tile
     - 12
     - 13
     - the nMOS sources in diffusion, li1 and its contacts, and a chain of substrate resistors between the nMOS bodies, 940 Ohm for each 0.53 um
   * - dummy_row
     - 9
     - 10
     - three of them in poly, because the dummy WWL and RWL gates are tied to VSS. Alone, the cell has no tap, so its bodies float and give no substrate resistors.
   * - tap strip, guard ring
     - 0
     - 1
     - none: Magic writes no resistor network for a cell without devices, with or without labels
   * - local_array_16x2
     - 4207
     - 2825
     - ring: 1212 in contacts, 980 in li1, 490 in metal, 362 in tap and 256 in the substrate under it, and 390 between two nodes at one place, which only the contact and tap values move. Inside the frame: 169 in the substrate (143 of them between nMOS bodies), 137 in contacts, 96 in diffusion, 75 in metal and 12 in poly. Between ring and frame: 26 in the substrate and 2 in contacts.

The netlist that signoff writes keeps every node that a device, a capacitor or a net name uses, and takes out the others where that does not link the kept nodes more densely. It holds 1809 VSS resistors on 353 nodes: the port, 306 device terminals and 46 nodes that it kept as junctions, 21 of them on the ring, 2 on the VSS strap and 23 inside the frame. Most junctions are joined to 25 to 57 others. A junction of the ring ends up joined to the body and source terminals of many rows, because the ring reaches every row pair through the substrate at both edges of the array. 269 of the resistors are of 1 GOhm or more. They are left where a node between resistors of very different values was taken out, and each is still an entry of the matrix. No capacitor lands on a piece of VSS, because the extraction puts the capacitance to VSS on the port.

How far the supply networks set the cost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the same run on copies of the netlist with groups of VSS or VDD nodes joined into the port, which no drawing can do and which only bound what a drawing could save. The runs went side by side on separate cores, three or four at a time, so the wall times vary by up to 20%. The counts do not depend on the load.

.. list-table:: One half_select run at ss_m40 on changed copies of the extraction of revision 649ed4a
   :header-rows: 1
   :widths: 40 16 14 14

   * - Netlist
     - Non-zeroes factored
     - Factoring (s)
     - readback_ns
   * - as extracted
     - 137,600
     - 2.38
     - 6.690
   * - the 46 kept junctions of VSS joined into VSS
     - 108,724
     - 1.41
     - 6.682
   * - the ring's VSS nodes joined into VSS
     - 119,368
     - 1.71
     - 6.688
   * - the body terminals on VSS that no source uses joined into VSS
     - 101,098
     - 1.48
     - 6.689
   * - every VSS node inside the ring joined into VSS
     - 74,676
     - 0.84
     - 6.445
   * - every VSS node joined into VSS
     - 74,326
     - 0.91
     - 6.445
   * - every VDD node joined into VDD
     - 108,658
     - 1.73
     - 6.633

With every VSS node joined, the run took 3.7 s, well under the 4.5 s a run that CI on two cores needs. But that is VSS with no resistance at all, and readback_ns moves by 0.24 ns for it, so the extraction's VSS resistance is a real part of the read. The body terminals and the source side of the nMOS each account for about a quarter of the non-zeroes, and VDD for another fifth. These terminals are nodes of any RC extraction of the array, so the fill-in that they bring stays whatever the drawing.

Drawing changes tried
~~~~~~~~~~~~~~~~~~~~~

Each change was drawn in a scratch copy of revision 649ed4a, built with ``make``, and the half_select run above repeated on its extraction.

.. list-table:: Drawing changes to the VSS network of local_array_16x2
   :header-rows: 1
   :widths: 36 14 14 12 24

   * - Change
     - VSS resistors in the netlist
     - Non-zeroes factored
     - Factoring (s)
     - Kept or not
   * - as drawn
     - 1809
     - 137,600
     - 2.38
     -
   * - the ring's licon and mcon drawn as one strip each along its centre line, so that Magic cuts them at the least pitch and reads them back as one contact
     - 1775
     - not timed
     -
     - not kept: Magic still puts a node on the strip about every 0.7 um, and its own network grew from 4207 to 5661 resistors
   * - every VSS rail of the array carried in met2 out to the ring and joined to it by a via1 on both sides
     - 1642
     - 139,448
     - 2.86
     - not kept: more loops between the rows and the ring, and slower
   * - the ring joined to the VSS strap at the top only, not at both ends
     - 1752
     - 130,872
     - 2.14
     - not kept: 5% fewer non-zeroes, for a ring whose far side reaches VSS through about 67 Ohm of met1 more, a weaker guard ring
   * - the ring 1 um farther from the frame
     - 1577
     - 129,634
     - 2.07
     - not kept: 6% fewer non-zeroes for 2 um more width and height of the array
   * - the p+ tap of the edge tap strips left out, so that the ring ties the substrate at the edges
     - 1600
     - 133,506
     - not timed (other jobs ran)
     - not kept: 3% fewer non-zeroes, and bitcell_tile, which uses the same tap strip, then fails LVS with its bodies untied
   * - no guard ring (bound only)
     - 628
     - 113,990
     - 1.64
     - not allowed: the ring is part of the architecture

Without any ring a run still factors 114,000 non-zeroes, against the 74,000 of a VSS without resistance, so even a ring that cost nothing would leave the run near 5 s on this machine. No drawing change found here brings the half_select run near 4.5 s, and the bounds above suggest that none can while the extraction keeps a node for every device terminal on VSS and VDD.

Bench settings tried
~~~~~~~~~~~~~~~~~~~~

The same run with one setting changed each time, on the extraction as drawn:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16

   * - Setting
     - Time points
     - Iterations
     - readback_ns
   * - as written (``.options klu``, 0.1 ns edges)
     - 149
     - 510
     - 6.690
   * - 0.2 ns edges
     - 140
     - 486
     - 6.728
   * - 0.5 ns edges
     - 129
     - 463
     - 6.930
   * - ``reltol=2e-3``
     - 146
     - 492
     - 6.690
   * - ``reltol=5e-3``
     - 145
     - 481
     - 6.691
   * - ``trtol=10``
     - 149
     - 509
     - 6.689
   * - ``method=gear``
     - 160
     - 550
     - 6.914

None saves more than 10% of the iterations, and the longer edges move readback_ns by up to 0.24 ns. The 0.1 ns edges are those of every array bench, so none of these settings was taken.

Read bench run time
~~~~~~~~~~~~~~~~~~~

A read run is three times as long as a half_select run, 23 s (median) in the CI run at revision ea04ed0, and most of it is the DC sweeps of the trip point. At ss_m40 alone on one core the run took 60 s to 66 s with 4195 iterations, 130 for each of its 32 DC points, and ngspice fell back to gmin stepping at 19 of them. Raising itl1 to 300 removed the gmin stepping but not the iterations (4129). Tying GRBL to VDD during the sweep or changing the forcing resistors from 1 mohm and 1 Tohm to 1 Ohm and 1 GOhm did not help either. The fine sweep now steps 10 mV instead of 5 mV over the same 100 mV, 11 points instead of 21:

.. list-table:: The read bench at revision 649ed4a with each fine step, alone on one core
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Corner
     - Iterations, 5 mV
     - Iterations, 10 mV
     - trip_mv, 5 mV
     - trip_mv, 10 mV
   * - tt_27
     - 1419
     - 976
     - 596.726
     - 596.643
   * - ss_m40
     - 4195
     - 2802
     - 578.858
     - 578.749
   * - ff_125
     - 1346
     - 932
     - 579.906
     - 579.739

The trip point moves by 0.17 mV at most, against a read-1 margin of 306 mV or more, and ``tests/test_read_bench.tcl`` still holds it within 2 mV of the schematic inverter. A run takes about a third less.

Own tests on two cores
~~~~~~~~~~~~~~~~~~~~~~

Each test file was timed with ``/usr/bin/time taskset -c 0,1 tclsh tests/FILE`` at revision 649ed4a on the development machine, one after another, while one other job used two other cores.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Test file
     - Wall time (s)
     - User time (s)
     - Repeats a run of the spec check
   * - test_peer.tcl
     - 61.1
     - 80.1
     - no (the peer half-select bench is not in the spec check)
   * - test_energy.tcl
     - 54.7
     - 63.8
     - yes, the energy bench at tt_27 and ss_m40 on the same extractions
   * - test_half_select.tcl
     - 29.0
     - 41.1
     - one of its 11 decks, the half_select bench at tt_27
   * - test_read_bench.tcl
     - 18.2
     - 20.8
     - one of its 3 decks, the read bench at tt_27, which the test sets against the swapped one
   * - test_write.tcl
     - 15.7
     - 18.0
     - one of its decks, the write bench at tt_27
   * - test_area.tcl
     - 8.2
     - 5.8
     - no
   * - test_agreement.tcl
     - 5.9
     - 9.9
     - no
   * - test_guard_ring.tcl
     - 4.2
     - 3.4
     - no
   * - test_bitcell_bench.tcl
     - 2.7
     - 4.5
     - no
   * - the other seven files
     - 1.4 together
     - 1.0
     - no

The own tests take about 201 s of wall time on two cores. ``tests/test_energy.tcl`` now holds the bench to the hand calculation at tt_27 only (36.4 s of wall time and 37.6 s of user time on two cores), because the spec check runs ss_m40 on the same extractions. Its tt_27 run still repeats one of the spec check's, because the own tests run before the spec check and the comparison needs a run of its own. The other repeats are one deck among others that run side by side and that the test compares with it, and dropping them would save a few seconds of wall time, so they stay.

The CI run therefore stays over the limit (next section). A cheaper extraction of the supplies (capacitance only, or the project's own netlist) is not allowed for local_array_16x2, so the way left is a drawing that puts fewer device terminals on resistive VSS and VDD. No such change was found in this round.

CI run at revision 2a1c14c
~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of ``.ci/run`` on a clean clone of main at revision 2a1c14c, held to two cores with ``taskset -c 0,1``, CI=true and an empty HOME, on an otherwise idle machine, took 4691 s of wall time and 150.6 core-minutes (8760.2 s user and 274.3 s system). It printed ``559 passed, 0 failed (1 listed misses)`` and ended ``SIGNOFF OPEN``, with the spec check at 4227 s and the faults check at 158 s. The run is 18 minutes over the 60 of the architecture and 31 core-minutes over the 120 of the budget.

The machine ran the same decks much slower than for the run at revision ea04ed0. The bitcell bench, which did not change, took 2.32 s a run against 1.64 s, and the half_select deck of revision 649ed4a at ss_m40, alone on one idle core, took 7.2 s to 8.3 s (three runs) after this CI run against 5.8 s two hours before it. The two runs are therefore not set against each other line by line. Within this run the read bench took 22.0 s a run, about as long as at revision ea04ed0, while the other array benches took 11% to 30% longer, so the 10 mV fine sweep saved about a sixth to a quarter of a read run here.

.. list-table:: Lines of the CI run at revision 2a1c14c, held to two cores, against the run at revision ea04ed0
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Bench
     - Runs
     - Core-minutes, ea04ed0
     - Core-minutes, 2a1c14c
     - Median a run (s), ea04ed0
     - Median a run (s), 2a1c14c
   * - half_select
     - 617
     - 73.8
     - 95.0
     - 7.02
     - 9.14
   * - energy
     - 15
     - 8.2
     - 9.0
     - 32.2
     - 35.7
   * - disturb
     - 80
     - 7.0
     - 8.1
     - 5.16
     - 5.95
   * - read
     - 15
     - 6.3
     - 6.1
     - 23.1
     - 22.0
   * - write
     - 30
     - 5.5
     - 6.0
     - 10.5
     - 11.7
   * - bitcell
     - 135
     - 4.6
     - 5.7
     - 1.64
     - 2.32
   * - pattern
     - 3
     - 3.7
     - 4.8
     - 73.8
     - 95.1
   * - peer_pattern
     - 3
     - 3.6
     - 4.1
     - 71.8
     - 78.2

Every row keeps its figure. Only read1_margin moved, by 0.16 mV with the coarser fine sweep.

.. list-table:: Worst figure of every row, before (revision ea04ed0) and after (revision 2a1c14c), both from two-core CI runs
   :header-rows: 1
   :widths: 26 14 22 22 16

   * - Row
     - Limit
     - Before, at
     - After, at
     - Status after
   * - hold_snm
     - at least 150 mV
     - 333.63 (sf_m40)
     - 333.63 (sf_m40)
     - met
   * - write_margin
     - at least 150 mV
     - 233.54 (fs_m40)
     - 233.54 (fs_m40)
     - met
   * - half_select
     - at most 0
     - 0 (tt_m40 sample 1)
     - 0 (tt_m40 sample 1)
     - met
   * - half_select_corners
     - at most 0
     - 0 (tt_m40)
     - 0 (tt_m40)
     - met
   * - read_access
     - at most 20 ns
     - 6.6995 (ss_m40)
     - 6.6995 (ss_m40)
     - met
   * - read1_margin
     - at least 100 mV
     - 417.88 (ff_125)
     - 418.04 (ff_125)
     - met
   * - pattern
     - at most 0
     - 0 (tt_27)
     - 0 (tt_27)
     - met
   * - peer_pattern
     - at most 0
     - 0 (tt_27)
     - 0 (tt_27)
     - met
   * - wbl_energy_ratio
     - at most 0.5
     - 0.42512 (ff_125)
     - 0.42512 (ff_125)
     - met (stretch)
   * - bitcell_area
     - no limit um2
     - 13.459 (tt_m40)
     - 13.459 (tt_m40)
     - measured (stretch)
   * - hold_snm_mismatch
     - at least 150 mV
     - 307.71 (fs_m40, 3sigma of 40 samples)
     - 307.71 (fs_m40, 3sigma of 40 samples)
     - met (stretch)
   * - write_margin_mismatch
     - at least 150 mV
     - 174.49 (fs_m40, 3sigma of 40 samples)
     - 174.49 (fs_m40, 3sigma of 40 samples)
     - met (stretch)
   * - half_select_sigma
     - at most 0.25
     - 0.013205 (sf_m40, sigma/mean of 40 samples)
     - 0.013205 (sf_m40, sigma/mean of 40 samples)
     - met (stretch)
   * - write_time
     - at most 10 ns
     - 17.95 (sf_m40 vdd=0.9)
     - 17.95 (sf_m40 vdd=0.9)
     - missed
   * - half_select_low_supply
     - at most 0
     - 0 (ss_m40 vdd=0.9)
     - 0 (ss_m40 vdd=0.9)
     - met

CI run at revision 80783e5
~~~~~~~~~~~~~~~~~~~~~~~~~~

Revision 80783e5 adds the row peer_pattern_low_supply, one more run of peer_pattern at fs_m40 with 0.9 V, and draws the write driver's nMOS low-Vt (sizing report, Write driver pull-down). ``.ci/run`` on a clean clone of it, held to cores 0 and 1 with ``taskset -c 0,1``, CI=true and an empty HOME, took 4125 s of wall time and 131.5 core-minutes (7647.1 s user and 244.2 s system). It printed ``559 passed, 0 failed (1 listed misses)`` and ended ``SIGNOFF OPEN``, with the spec check at 3748 s for 11 of its 12 items and the faults check at 152 s. The machine was not idle. For most of the run its other six cores ran a second ``.ci/run`` and then the Monte Carlo runs of the sizing report, so this time may be longer than on an idle machine. The new run took 66 s in it. The run is 9 minutes over the 60 of the architecture and 11.5 core-minutes over the 120 of the budget.


CI run at revision aa7ed55
~~~~~~~~~~~~~~~~~~~~~~~~~~

Revision aa7ed55 adds the views of the local array. The layout run of ``make`` writes the LEF abstracts of local_array_16x2 and local_array_16x8, signoff's lef and rebuilt checks judge them, and five own tests join CI: ``tests/test_lef.tcl``, ``tests/test_ports.tcl``, ``tests/test_verilog.tcl``, ``tests/test_pattern_sequence.tcl`` and ``tests/test_pattern_stimulus.tcl``. No bench, row or extracted circuit changed. Each test file alone on one core (``taskset -c 7``, while other runs used other cores) took 4.5 s, 0.1 s, 0.5 s, 0.04 s and 0.15 s of wall time, most of it in the twelve OpenROAD runs of the LEF test. In the run below the lef check took 4 s and the rebuilt check under 1 s, so the views add about 10 s.

``.ci/run`` on a clean clone of aa7ed55, held to cores 0 and 1 with ``taskset -c 0,1``, CI=true and an empty HOME, took 8602 s of wall time and 268.7 core-minutes (15853.3 s user and 267.5 s system). It printed ``678 passed, 0 failed (1 listed misses)`` and ended ``SIGNOFF OPEN``, with the spec check at 7672 s for 11 of its 12 items and the faults check at 278 s. For its first hour a second ``.ci/run`` ran on the other six cores. Summed as in the table at the top of this page, half_select took 177.4 core-minutes (17 s a run, median), energy 16.8, disturb 13.0, read 11.4, write 10.2, bitcell 9.3, peer_pattern 7.2 and pattern 6.0.

That is about twice the run at revision 80783e5 (4125 s, 131.5 core-minutes) for the same benches on the same circuits, because the machine ran them slower. The nominal half_select deck at ss_m40 of the CI run at revision 8561261, alone on one core, took 13.7 s to 15.7 s (three runs), against 5.8 s to 8.3 s for the half_select deck of revision 649ed4a on earlier days (VSS network of the RC extraction, and CI run at revision 2a1c14c, above). The same deck with the extraction of revision 0bc1c9d in place of that of revision 8561261 took 14.5 s to 18.2 s in interleaved runs and gave the same readback_ns, 6.68968 ns, so the Magic ports did not slow the run. The run is 83 minutes over the 60 of the architecture and 149 core-minutes over the 120 of the budget on this machine.

Liberty views (revisions 6db4620 and acbee6c)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture's budget has no line for the Liberty views, which ``make`` now characterises on the capacitance extraction of local_array_16x8 and ``make check-liberty`` simulates again. One characterisation run at ss_m40 was timed first, with ``taskset -c 5 tclsh`` on one core and one ngspice thread while two other jobs used other cores. A transient of the 16x8 extraction costs 9 s to load and 15 s to 30 s for the operating point that ``.ic`` holds, whatever its length, so each deck puts several measurements into one run. With a 0.1 ns time step throughout, one round of the write search (eight windows, 151 ns) took about 180 s. Bounding the search's time step at 0.5 ns instead brought a round to 53 s to 80 s. The first round gave the same outcome for every try with either step, and the last round for 60 of its 64 tries (local array page, Liberty views).

.. list-table:: One characterisation run at ss_m40, revision 5dde5dd
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Wall time
     - Runs
   * - read arcs, three slews by three loads
     - 71.8 s
     - one transient of 90 ns
   * - pin capacitance of eight pins
     - 40.5 s
     - one transient of 35 ns
   * - setup and hold, two directions by two by two slews
     - 263.5 s
     - four rounds of one transient each
   * - total
     - 375.8 s, 6.3 core-minutes
     -

The grid was chosen from these times: a 3 by 3 table for the read arc, which costs one run whatever its size, and 2 by 2 for the constraints, which cost a round for each eight windows. The leakage run at the operating point came later and adds about 20 s a corner. ``make views`` at revision 6db4620 made all three corners in 430 s of wall time on three cores and 19.3 core-minutes (1128.4 s user and 28.8 s system), with other jobs on the machine, and at revision acbee6c in 358 s and 16.9 core-minutes (985.8 s user and 28.2 s system) on six cores. ``tclsh tools/liberty_fresh.tcl`` took 88 s, 89 s and 81 s for tt_27, ss_m40 and ff_125, each alone on one core, 4.3 core-minutes in all, and ``make check-liberty`` with its three corners side by side took 82 s of wall time and 3.8 core-minutes. The views therefore add about 21 to 24 core-minutes to a CI run, and on two cores about 10 minutes of wall time for the characterisation and about 2 minutes for the second simulation, whose three jobs each share the two cores. Against the 120 core-minutes of the budget, that is a fifth of the whole, and it comes on top of a run that was already 149 core-minutes over on this machine (CI run at revision aa7ed55), so CI stays over both its limits. The characterisation cannot be left out of CI, because ``make`` builds every view and signoff's rebuilt check compares the committed views with the built ones. A smaller constraint grid is the one saving left there, since no corner may be dropped.

Write search in the block's write cycle (revision fc38680)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since revision fc38680 the write search writes one cell in the block's write cycle, and every try starts again from the operating point (local array page, Liberty views). Its cost therefore grows with the number of tries. In a copy of the second simulation's write deck of revision 73f4004 at ff_125, alone on one core with ``rusage time``, ngspice loaded the extraction in about 4.5 s, solved the operating point in 0.4 s and ran the transient at about 0.9 s a nanosecond, with the same time per nanosecond for a time step of 0.1 ns and of 0.5 ns. A try lasts 6.2 ns plus its offset. The tries of a round for one direction share a run, with ``alter`` setting the sources of each, so the extraction is loaded twice a round. The three corners were characterised side by side with ``/usr/bin/time tclsh tools/liberty.tcl -corner CORNER`` in the working tree of revision fc38680, on the 8-core development machine while three runs of ``tools/liberty_columns.tcl`` ran beside them.

.. list-table:: Characterisation at revision fc38680
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Write tries
     - Wall time
     - User time
   * - tt_27
     - 98
     - 1043.8 s
     - 1022.0 s
   * - ss_m40
     - 104
     - 1194.9 s
     - 1172.3 s
   * - ff_125
     - 72
     - 822.0 s
     - 795.7 s
   * - total
     - 274
     -
     - 2990.0 s, 49.8 core-minutes

That is 33 core-minutes more than the 16.9 of revision acbee6c. A search takes 9 rounds to close a window of 8 ns to 20 ps, and at tt_27 and ss_m40 most searches need a second try a round, because the band of edges that neither write nor keep the cell is wider than 20 ps there. ``make check-liberty`` now writes the cell four times a corner in place of two. On two cores the characterisation takes about 25 minutes of wall time, against about 10 before, in a CI run that is already over both its limits. No corner, grid point or limit can be dropped, so the saving left is a cheaper try. Of its 6.2 ns, 4 ns are the decision time after the WWL fall, which sets what the views mean.

``.ci/run`` on a clean clone of revision 2afaafb, held to cores 2 to 7 with ``taskset -c 2-7``, CI=true and an empty HOME, with nothing else running on the machine, took 3221 s of wall time and 205.4 core-minutes (11977.8 s user and 348.2 s system). The characterisation ran from 00:45:01 to 01:07:28 of that run, 22.5 minutes for its slowest corner, ss_m40. It printed ``839 passed, 0 failed (1 listed misses)`` and ended ``SIGNOFF OPEN`` on the same two open items as before (spec write_time and faults lsbd_pullup_shrunk), with the spec check at 1405 s and the faults check at 153 s.

Hold tries (revision 9381b0a)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since revision 9381b0a the hold is searched on tries of its own, in which the cell is written in the same 10 ns WWL pulse before WD moves (local array page, Liberty views). Each corner therefore runs two searches for each direction and grid point, 144 tries in 9 rounds, and four ngspice runs a round in place of two. A hold try lasts 15 ns whatever its offset. In the runs below, a run of four setup tries took 48 s to 75 s and a run of four hold tries 57 s to 77 s at ff_125. The three corners were characterised side by side with ``/usr/bin/time tclsh tools/liberty.tcl -corner CORNER`` in the working tree of revision 9381b0a, on the 8-core development machine, with three runs of ``tools/liberty_fresh.tcl`` beside them for about 4 minutes.

.. list-table:: Characterisation at revision 9381b0a
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Write tries
     - Wall time
     - User time
   * - tt_27
     - 144
     - 2538.7 s
     - 2491.9 s
   * - ss_m40
     - 144
     - 2609.3 s
     - 2560.2 s
   * - ff_125
     - 144
     - 2342.8 s
     - 2293.8 s
   * - total
     - 432
     -
     - 7345.9 s, 122.4 core-minutes

That is 72.6 core-minutes more than the 49.8 of revision fc38680. ``tools/liberty_fresh.tcl`` now writes the cell eight times a corner in place of four, and took 183 s to 195 s of wall time a corner, three side by side, against 81 s to 89 s alone before. On two cores the characterisation alone would take about an hour of wall time, in a CI run that is already over both its limits.

A configuration of kind models was tried once (pending row gadtiles:view:liberty_models). Its logic check alone ran 1794 s on one core at ss_m40 without finishing.

Projection
----------

The lines still to come are projected from the transient cost of the half_select run at ss_m40, 4.4 s for 56 ns of local_array_16x2 (370 transistors), which is 0.079 s a nanosecond, scaled by the transistor count of each array, with 2.9 s of loading scaled the same way. The transistor counts are those of the netlists as the architecture and the tiler give them: 185 a column in the 16x2 array, so 1480 for the eight columns of local_array_16x8, and 288 more in its two dummy columns of 18 bitcells, about 1770 in all. The peer has no LSBD and no equalizer but a precharge pair and the selection gates, so the same count is assumed. KLU's cost may grow faster than the transistor count, so these figures are a lower bound. They are for the development machine of revision 2819a1f.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 16 20

   * - Item
     - Runs
     - Per run, projected
     - Projected (core-minutes)
     - Budget (core-minutes)
   * - pattern on local_array_16x8, 16 cycles of 40 ns, at three corners
     - 3
     - measured: 2.2 min on the capacitance extraction (see above)
     - 6.5
     - 9
   * - peer_pattern on peer_array_16x8, the same
     - 3
     - measured: 1.2 min at ss_m40 on the capacitance extraction, at revision 8641238 (see above)
     - 3.7
     - 9
   * - energy, three cycles of 120 ns on local_array_16x2 and on peer_array_16x2, at 15 corners
     - 30
     - 12.4 s
     - 6.2
     - 4
   * - guard ring check, one KLayout pass over each array's GDS
     - 1
     - 1.0 s for local_array_16x2, and 7 s for its own tests (measured, revision 364cb25)
     - 0.2
     - (in the build line)

With these lines the CI run would take about 155 core-minutes on this machine, 35 over the 120 of the budget, and about 77 minutes on two cores. The half_select bench is the one that must shrink, from 88.5 core-minutes to about 52, which is 5.1 s a run as measured in CI, a third less than now. The pattern bench runs in about 2.2 minutes a corner on the capacitance extraction (Pattern run time), and the peer's, on the same view, in about as long as the pattern run timed beside it. The energy bench must shrink from about 12 s to 8 s. Of the half_select run, 2.9 s is loading, which the bench does not control, and most of the transient follows the eight edges of the architecture's cycle, so the next saving has to come from fewer stimulus events per run or from a cheaper solve of the extracted array. No limit, corner or sample count of the specification is to change.
