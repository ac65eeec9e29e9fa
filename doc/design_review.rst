Design review table
===================

Each finding of the design review of the architecture (Design review of the architecture, R1 to R10) is listed below with the case that fails, its severity, the fix in the design, and the test or run that covers it. A finding whose part is not built yet names that part, and its test is marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The LSBD drives RD onto WBL, so a half-selected column storing 1 gets WBL low and flips.
     - high
     - The LSBD takes RDB for WBL and RD for WBLN, in ``cells/lsbd.spice`` and ``lib/lsbd.tcl``, and LVS of local_array_16x2 holds the layout to it.
     - The half_select bench (``benches/half_select.sp``), which half-selects both columns with column 0 storing 0 and column 1 storing 1 in row 0 and reads both back through GRBL, in the half_select and half_select_corners rows of ``signoff run``. ``tests/test_half_select.tcl`` runs it with the data straight and swapped at tt_27. ``tests/test_read_bench.tcl`` checks the read half alone.
   * - R2
     - EQB, WE and WEB have no source, so the equalizer's pMOS never turns on and the write driver has no enable.
     - high
     - Column logic holds inverters for RDB, CLEB, WDB, EQB and WEB and the gates LE and WE, and every output reaches the LSBD, equalizer and write driver below it.
     - LVS of local_array_16x2 in ``signoff run``, which matches every device and net of ``cells/column_logic.spice`` in both columns, and the write cycle of the half_select bench, which drives the loads of these outputs at every corner. The selected-column write of ``tests/test_half_select.tcl`` uses WE, WEB and WDB.
   * - R3
     - A half-select bench that probes Q and QB errs under a planted layout fault, and an error is no catch.
     - high
     - The half_select bench reads ports only. It sets its start state by ``.ic`` on the storage nodes, which the tiler labels in the top cell of the array, so their names are in the extraction of a layout fault too. The storage-node margin is in the disturb bench (``benches/disturb.sp``), which no fault uses.
     - The lsbd_pullup_shrunk fault run in ``signoff run``, which simulates the half_select bench at 15 corners on the extraction of the patched array, whose pull-ups are drawn at 0.42/20 um in a taller row, without an error. The fault is not caught (see R7).
   * - R4
     - A narrowed write access that never flips the cell leaves the WWL sweep without a crossing, and the run is void.
     - medium
     - ``tools/butterfly.tcl`` takes VDD as the flip voltage where Q - QB never changes sign and prints a margin of 0. The narrowed width is taken from a recorded sweep.
     - ``tests/test_bitcell_bench.tcl`` (a tile that no WWL level writes gives 0, after a 5 us ramp shows that it never flips), the write_never cases of ``tests/test_butterfly.tcl``, and the write_access_narrowed fault, which fails spec:write_margin. The width comes from ``make study-access``.
   * - R5
     - With a 0.15 um pull-up the write margin at fs_m40 is too close to 150 mV before parasitics and mismatch.
     - high
     - The pull-up is 0.25 um long, chosen from a sweep on the extracted tile (see the sizing report).
     - ``make study-pullup``, the write_margin and write_margin_mismatch rows, ``make mc`` (300 samples at the mismatch corners), and ``make study-supply`` and ``make study-crossings``, which run the bitcell bench at 0.9 V and 1.1 V and at fs and sf with 0.9 V. The half-select side is ``make study-pullup_array``, which runs the disturb bench on the extracted 16x2 array at sf_m40 and ss_m40 for every length of the sweep, and the half_select and half_select_sigma rows.
   * - R6
     - The half-select rows would exceed the CI budget with dummy columns and several cycles.
     - high
     - One write-back cycle and one read-back per run, no dummy columns in the 16x2 array, and the KLU solver. Since revision 2819a1f the start state is set by ``.ic`` instead of a preset through the ports, and the benches print at 1 ns.
     - In the CI run at revision 2819a1f held to two cores, the 615 half_select runs took 88.5 core-minutes (7.7 s a run) against 52, and the 80 disturb runs 9.2 against 7, on a machine on which the old half_select deck took 10.6 s and 14.5 s (medians of two sets) instead of the 6.96 s measured at revision 4cf19ed. Alone on that machine the new run takes about 0.6 of the old one. Both lines stay over, and the CI budget report gives the projection and what must shrink.
   * - R7
     - A fault that names spec:half_select repeats 600 runs.
     - medium
     - The binding row half_select_corners holds the same figure without mismatch, and the lsbd_pullup_shrunk fault names it.
     - The lsbd_pullup_shrunk fault in ``signoff run``, 15 runs of the half_select bench on the patched extraction with every pull-up drawn at 0.42/20 um. The fault runs but is not caught, because a weaker pull-up only lowers the weak-high WBL while the LSBD holds the other bitline at VSS, so no half-selected cell flips at any pull-up strength (``make study-lsbd`` and the runs in the sizing report). It is listed in ``signoff/pending`` as out of reach with its best figure.
   * - R8
     - A pattern writing every row of the 16x8 extraction takes about 28 minutes a run.
     - high
     - The pattern writes each column once in eight rows and reads them back, 16 cycles (``benches/pattern.sp``). On the RC extraction of local_array_16x8 one run still takes far over 3 minutes, because factoring the matrix of its coupling capacitors takes almost all of the time, so the whole block is extracted with capacitance only and the RC extraction runs the pattern as a study (CI budget page, Pattern run time).
     - The pattern row of ``signoff run`` at tt_27, ss_m40 and ff_125 on the capacitance extraction of local_array_16x8, with ``tests/test_pattern.tcl`` for the tool that counts its errors and for the deck's pattern. For the peer, the peer_pattern row of ``signoff run`` runs the same pattern at the same three corners on the capacitance extraction of peer_array_16x8, with the stimulus shared through ``benches/pattern_stimulus.inc``; one run at ss_m40 is timed beside the pattern bench's on the CI budget page (Pattern run time), and the peer page gives the figures of ``signoff sim signoff/local_array.toml peer_pattern`` at revision 8641238.
   * - R9
     - The first CI plan added up to about 400 core-minutes.
     - high
     - One bitcell bench serves both bitcell figures, and the mismatch rows run at three corners. Each bench is measured against the budget table when it is built.
     - The bitcell line and the own tests, which now run the seevinck and ncurve benches, are measured in the CI budget report. The other lines are open until their benches exist.
   * - R10
     - The energy hand calculation takes the full weak high level and is off by a factor of 2.
     - medium
     - The calculation uses the rise from the equalized level over the third cycle. Its C of each line adds the junction and overlap capacitance of the sources and drains on the line to the extracted capacitors, which alone give half the bench's figure.
     - ``tests/test_energy.tcl``: the energy bench on both extractions at tt_27 is within 11% of ``tools/wbl_energy.tcl`` (Write bitline energy and disturb margin, Hand calculation), and synthetic cases 34% and 36% off, doubled and halved hold the tool to its 35%.

Cases from a second review
--------------------------

A second reading of the architecture and the specification raised three cases for benches that were not built yet. Each rule was written into the open row of its bench in ``signoff/pending``, so that the bench is built with it. Case 1 is built into the half_select and disturb benches, and cases 2 and 3 into the pattern bench. The peer_pattern bench is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule for the bench
     - Test or run
   * - 1
     - Equalizing WBL at 1.0 V with WBLN at 0 V starts both at 0.5 V, above the LSBD's weak high level of 0.37 V to 0.48 V. The pull-up then hardly conducts, and a dead pull-up still passes one measured cycle. After a long idle the floating lines sit near VSS, so flips and margin_mv read optimistic.
     - The half_select and disturb benches start both write bitlines at VSS before the measured write-back cycle. The energy bench keeps its three settling cycles.
     - The half_select, half_select_corners and half_select_sigma rows of ``signoff run``, whose benches set WBL and WBLN of both columns to VSS by ``.ic`` in ``benches/write_back_cycle.inc``. The energy bench starts its bitlines unequal and measures the third of three cycles, whose equalized level its rise_mv and equalized_mv show (Write bitline energy and disturb margin, The energy bench).
   * - 2
     - Writing column c in row c of a checkerboard writes cells whose row plus column is always even, so every write has the same data value and no write driver ever drives WBL low.
     - Columns 0 to 3 are written in rows 0 to 3 and columns 4 to 7 in rows 5 to 8, so both data values are written in the same 16 cycles.
     - The pattern row of ``signoff run``: ``benches/pattern.sp`` writes 1 into columns 0 to 3 and 0 into columns 4 to 7, and ``tests/test_pattern.tcl`` checks that each write is the inverse of the cell's start value and that the deck writes the rows in the order that ``tools/pattern.tcl`` reads them. Open for the peer_pattern row.
   * - 3
     - Reading back only the eight written rows leaves 64 cells unchecked, so a second row opened by one WWL, or any disturb of an unaddressed row, goes unseen.
     - After the last cycle the bench compares the storage nodes of the eight unaddressed rows with their start values and adds each difference to errors.
     - The pattern row of ``signoff run``: ``tools/pattern.tcl`` adds every unaddressed cell whose storage nodes end away from their start values to errors, and fails when a node is missing from its table. ``tests/test_pattern.tcl`` holds it to a case with one changed cell and cases with a renamed node, and checks that the deck writes its tables in the columns that the tool reads, with every node that the deck sets by ``.ic``. Open for the peer_pattern row.

Cases from the crossings study
------------------------------

The crossings of the slow and cold corners with the low end of the supply range raised four cases after the first build. Each is kept as a row of the project's own in ``signoff/local_array.toml`` or as a run of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - The write driver's stack of standard pMOS lifts the selected write bitline only to 135 mV by WWL fall at sf_m40, and not at all at 0.9 V, so the selected write rests on the latch regenerating after WWL falls.
     - high
     - The driver's pull-up stack is two pfet_01v8_lvt 1.68/0.5 um, chosen by the sweep in the sizing report (Write driver pull-up) for its level at the cold corners and its leakage at the hot ones. The write itself still misses the 10 ns pulse at tt_m40, ss_m40 and sf_m40 with 0.9 V, limited by the cell's pull-up, and the write_time row is listed as out of reach with three attempts.
     - The write_time row of ``signoff run``, the write bench (``benches/write.sp``) at every corner at 1.0 V and 0.9 V, whose wbl_fall_mv gives the driver's level as WWL falls. ``tests/test_write.tcl`` holds ``tools/write_time.tcl`` to its cases and to ngspice's own measure of the same waveforms at tt_27.
   * - X2
     - LE rises about 2 ns after DRN falls at -40 C with 0.9 V, as late as WWL, so a half-selected cell is pulled toward a write bitline still near VSS and reads back wrong at ss_m40 and sf_m40.
     - high
     - The NOR pull-ups of the column logic are 3.36 um wide in place of 1.68 um (local array page, Column logic).
     - The half_select_low_supply row of ``signoff run``, the half_select bench at ss_m40 and sf_m40 with 0.9 V on the extraction, and the figures at four cold corners on the local array page (Write-back at 0.9 V).
   * - X3
     - A cell written with 0 at sf_m40 with 0.9 V has not completed its write when it is half-selected in the next cycle, and the write-back takes it back to 1.
     - high
     - None in this cell. It is the limit of the write_time row, the cell's pull-up at -40 C and 0.9 V.
     - ``make study-written``, whose written_gap_mv the crossings report gives at ss_m40 and sf_m40 with 1.0 V and 0.9 V, and the gadtiles:study:crossings row of ``signoff/pending``.
   * - X4
     - In the full-swing peer at fs_m40 with 0.9 V the write driver's stack of standard nMOS takes 11.3 ns to discharge a precharged write bitline below 10% of VDD, so the four cells written with 1 fall back to 0 after WWL falls, the cell written with 0 in column 7 reads back wrong too, and peer_pattern reads back 5 bits wrong.
     - high
     - The driver's pull-down stack is two nfet_01v8_lvt 0.84/0.15 um, chosen by the sweep in the sizing report (Write driver pull-down). The low-swing array shares the driver.
     - The peer_pattern_low_supply row of ``signoff run``, peer_pattern at fs_m40 with 0.9 V on the capacitance extraction of peer_array_16x8, and both pattern benches at the 15 corners with 0.9 V in the crossings report.

Cases from the CI budget
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - CI on two cores takes longer than 60 minutes (3849 s at revision ea04ed0, 4691 s at revision 2a1c14c on a slower day of the machine), and the half_select bench on the RC extraction of local_array_16x2 takes 7.0 s a run at revision ea04ed0 and 9.1 s at revision 2a1c14c, against the 4.5 s that would bring CI within the limit.
     - medium
     - None in the drawing so far. A run's time goes mostly into factoring a matrix whose fill-in comes from the resistive VSS and VDD networks between device terminals, and the drawing changes tried saved at most 6% of it (CI budget page, VSS network of the RC extraction). The read bench's fine sweep steps 10 mV, and ``tests/test_energy.tcl`` no longer repeats the spec check's ss_m40 run.
     - The two-core CI run on the CI budget page, with the half_select line summed from its run folders.

Cases from the Liberty views
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - Setups from eight WD edges moving together were up to 5% short, and dummy latches stayed metastable in the leakage run.
     - medium
     - One column writes per try, and dummy latches start at the rails.
     - ``make check-liberty``
   * - L2
     - Holds came from cells that already held the value, so a WD change at the view's hold overwrote a value just written.
     - medium
     - Hold tries write the value earlier in the same pulse.
     - ``make check-liberty``
