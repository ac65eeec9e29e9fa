Corner crossings
================

The corners of the specification cross the five process corners with three temperatures, all at 1.0 V. The supply is a third axis, and a miss is most likely where the extremes of two or three axes meet. This study runs the bitcell bench on the extracted tile without mismatch at these points:

- ss_m40 at 1.0 V, slow and cold
- ff_125 at 0.9 V, fast and hot at the low supply
- sf_m40, sf_125, fs_m40 and fs_125 at 0.9 V, the skewed corners at both temperature extremes

You can repeat it with ``make study-crossings``. It runs the six corners at 0.9 V and 1.0 V in one ``signoff sim`` command, 12 runs in all, and the table lists the six points above. Each figure comes from the run named in the table's heading, and the four skewed points and ff_125 equal those at 0.9 V in the supply study (Supply study).

.. include:: generated/crossings.rst

Every point meets 150 mV. The two least figures are those of the whole supply study, the hold SNM at sf_m40 and the write margin at fs_125, both at 0.9 V. Slow and cold at 1.0 V keeps more than 320 mV of both margins, and fast and hot at 0.9 V keeps more than 260 mV. The least write margin is at fs and the least hold SNM at sf, so the skewed corners remain the ones to watch as the supply falls.

Passives against transistors
----------------------------

The bitcell holds no resistors or capacitors of the kit, so the crossing of passive corners against transistor corners has nothing to vary in this cell. Its netlists and its extracted tile hold eight transistors and no sky130_fd_pr resistor or capacitor. The resistance and capacitance of the RC extraction belong to the wiring, have no corner models, and are the same at every corner, so the study sets no res or cap corner.

Read bench of the 16x2 array
----------------------------

The read bench (``benches/read.sp``) reads row 15 of local_array_16x2 on its RC extraction while the 15 other cells on each RBL store the opposite value. Its access time must be at most 20 ns at every corner, and its read-1 margin at least 100 mV at ff_125. The points below lie outside the specification's corners and were each run once at revision 74f2928, on cores 4 to 7 of the 8-core development machine, with ``taskset -c 4-7 signoff sim signoff/local_array.toml read --corner ss_m40,ff_125 --at vdd=0.9,1.1 -j 4``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 10 14 17 17

   * - Point
     - access_ns
     - read1_margin_mv
     - trip_mv
     - rbl_one_low_mv
     - grbl_zero_end_mv
     - grbl_one_low_mv
   * - ss_m40, 0.9 V
     - 11.77
     - 352.0
     - 535.6
     - 887.6
     - 0.0006
     - 900.2
   * - ss_m40, 1.1 V
     - 3.845
     - 470.6
     - 619.3
     - 1090.0
     - 0.0007
     - 1100.4
   * - ff_125, 0.9 V
     - 3.531
     - 344.7
     - 553.3
     - 898.0
     - 0.320
     - 901.0
   * - ff_125, 1.1 V
     - 2.151
     - 492.2
     - 605.3
     - 1097.5
     - 0.330
     - 1101.3

Every point meets both limits. The read-1 margin is specified only at ff_125, and the table gives it at every point. Slow and cold at 0.9 V has the longest access, 11.8 ns, twice the 5.9 ns of ss_m40 at 1.0 V in the 15-corner run of the local array page, and leaves 8.2 ns of the 20 ns. The least read-1 margin is 344.7 mV, at ff_125 and 0.9 V, against 417.9 mV at ff_125 and 1.0 V. At both supplies the RBL of the column that reads 1 stays within 3 mV of VDD at ff_125, so the margin follows the supply less the trip point, and the trip point falls more slowly than the supply.

The local read circuit was first drawn with standard-Vt devices. At revision 19b92d3 the read at ss_m40 and 0.9 V failed: RD took 15 ns to reach half swing after RBL had fallen, and GRBL did not reach half swing within the read window. Its devices are now low-Vt, and the access at ss_m40 and 1.0 V fell from 14.1 ns to 5.9 ns.

Half-select and disturb benches of the 16x2 array
-------------------------------------------------

The half_select bench starts the extracted local_array_16x2 from ``.ic`` on its labelled storage nodes, with both write bitlines of both columns at VSS, runs one write-back cycle with both columns half-selected at the corner's supply and reads row 0 back through GRBL. The disturb bench runs the same cycle and probes the storage nodes. Column 0 stores 0 in row 0 and column 1 stores 1. The points below lie outside the specification's corners and were each run once with the benches of revision 2819a1f, with ``signoff sim signoff/local_array.toml half_select disturb --corner ss_m40,sf_m40,ff_125 --at vdd=0.9 --samples 0 -j 6`` on six cores of the 8-core development machine.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 12 12 14 14 12

   * - Point
     - flips
     - readback_ns
     - GRBL0 at the end (mV)
     - GRBL1 at the end (mV)
     - margin, column 0 (mV)
     - margin, column 1 (mV)
     - wbl_high_mv
   * - ss_m40, 0.9 V
     - 1
     - none
     - 517.7
     - 901.6
     - 710.0
     - 708.7
     - 245.4
   * - sf_m40, 0.9 V
     - 1
     - none
     - 900.6
     - 902.3
     - 569.1
     - 520.1
     - 350.0
   * - ff_125, 0.9 V
     - 0
     - 4.065
     - 0.3
     - 902.1
     - 892.1
     - 882.5
     - 501.1

Fast and hot at 0.9 V is met, with 882.5 mV of disturb margin and a weak WBL level of 501 mV.

At ss_m40 and sf_m40 with 0.9 V no storage node crosses its partner, and the half_select bench still reads back one flip at each, in column 0. Both are near misses of the write-back. While WWL is high the strong access of each half-selected cell pulls its high storage node toward the weak-high bitline, which the LSBD raises to only 245 mV at ss_m40 and 350 mV at sf_m40. The weak pull-up then restores that node slowly.

- At sf_m40 the high nodes fell to 0.52 V in column 0 (QB) and 0.49 V in column 1 (Q) in the half_select run while WWL was high, about half the supply, and QB of column 0 was still at 0.56 V when the read-back ended. With its read stack barely on, RBL of column 0 fell only to 0.60 V in the 15 ns read window, RD never rose, and GRBL0 stayed high, so the stored 0 read back as 1.
- At ss_m40 QB of column 0 fell to 0.69 V and was back at only 0.79 V when the read-back began. RBL took about 8 ns to fall, and GRBL0 was at 518 mV, above half swing, when the read window ended. The read bench reads the same row from an undisturbed cell in 11.8 ns at this point (table above).

The storage-node waveforms come from the same run folders, run again with the nodes written out. Near this point the disturb figures depend on the time step. At sf_m40 with 0.9 V the disturb margin is 520.1 mV at the bench's 1 ns print step, 518.6 mV at 0.5 ns and 545.3 mV at 0.1 ns, and the half_select bench reads back 1 flip at 0.1 ns too. At sf_m40 with 1.0 V the same steps moved it by 0.3 mV at most. The case is now a row of the project's own, half_select_low_supply (half_select.flips at most 0 at ss_m40 and sf_m40 with 0.9 V). Three mends were tried on copies of the extraction's run folders with device lines or cycle times replaced, at ss_m40 and sf_m40 with 0.9 V and 1.0 V:

- LSBD pull-ups 2 and 4 times wider. At 2 times ss_m40 read back without a flip, but sf_m40 still flipped with its margin down to 316.4 mV, and at 4 times both flipped (margins 484.0 mV and 113.1 mV). The wider pull-ups load LE, which then rises later.
- WWL rising 2 ns or 4 ns later after DRN falls. Both points read back without a flip, with margins from 838.6 mV to 885.5 mV.
- The bitcell's pull-ups at 0.15 um, or low-Vt at 0.42/0.35 um and 0.42/0.5 um. All three read back without a flip, but each costs the write margin at fs_m40 (local array page, Write bench).

A probe of the disturb deck at sf_m40 with 0.9 V showed the cause. LE, which enables the LSBD, takes about 2 ns to rise after DRN falls and was at 0.76 V when WWL rose, so the half-selected cell's high node was pulled toward a weak-high line still near VSS. The mend is in the column logic, whose NOR pull-ups are now 3.36 um wide (revision 9142d69), and it keeps the architecture's cycle times. Its figures are on the local array page (Write-back at 0.9 V): no flip at ss_m40, sf_m40, tt_m40 and fs_m40 with 0.9 V, and disturb margins of 849.5 mV and 844.2 mV at ss_m40 and sf_m40. The read-back at fs_m40 and ss_m40 with 0.9 V takes 14.0 ns and 13.4 ns of the bench's 15 ns window, which are near misses.

Write bench of the 16x2 array
-----------------------------

The write_time row holds the write bench's write_ns to 10 ns at every corner at 1.0 V and 0.9 V, so the crossings of temperature and supply are in the row itself. At revision 9142d69 it is met at every corner at 1.0 V and at 12 corners at 0.9 V, and missed at tt_m40, ss_m40 and sf_m40 with 0.9 V (local array page, Write bench).

The bench's second cycle half-selects the cell written in the first, so it also shows how close a freshly written cell comes to a flip. ``make study-written`` runs it at ss_m40 and sf_m40 with 1.0 V and 0.9 V, with column 0 written with 1 (data0 = 0) and with 0 (data0 = 1). The table gives written_gap_mv, the least difference between that cell's new high and new low node while WWL is high in the second cycle, and write0_ns, the first write. The figures are from the run of ``make study-written`` at revision 4e60146, whose array is that of revision 9142d69.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 18 18

   * - Point
     - written_gap_mv, cell holds 1
     - write0_ns, writing 1
     - written_gap_mv, cell holds 0
     - write0_ns, writing 0
   * - ss_m40, 1.0 V
     - 990.6
     - 4.235
     - 1000.1
     - 4.717
   * - ss_m40, 0.9 V
     - 831.2
     - 14.826
     - 65.2
     - 14.963
   * - sf_m40, 1.0 V
     - 974.3
     - 6.647
     - 931.4
     - 8.233
   * - sf_m40, 0.9 V
     - 454.4
     - not completed in its cycle
     - -338.1
     - not completed in its cycle

At 1.0 V the written cell keeps more than 931 mV between its nodes at both points. At ss_m40 with 0.9 V the cell written with 0 comes within 65.2 mV of a flip and recovers, a near miss. Its new high node had passed half the supply only 14.96 ns after WWL rose, 3 ns before the next cycle began. At revision a38dd54, with the narrower NOR pull-ups, the same gap was 145.9 mV. At sf_m40 with 0.9 V neither write completes within its cycle, and the cell written with 0 crosses its partner by 338.1 mV while half-selected (323.5 mV at revision a38dd54), so the write-back takes it back to 1 and its new value is lost. This is the same limit as the write_time row at that point, the cell's own pull-up at -40 C and 0.9 V.

With the low-Vt pull-down of the write driver (sizing report, Write driver pull-down), ``make study-written CORES=8`` at revision f120744 gives 126.7 mV for the cell written with 0 at ss_m40 with 0.9 V, still a near miss but twice the 65.2 mV above, and -338.2 mV at sf_m40 with 0.9 V, where neither write completes in its cycle. The six other gaps are within 5.5 mV of the table.

Pattern benches of the 16x8 arrays
-----------------------------------

The pattern bench and the peer_pattern bench write eight cells of local_array_16x8 and of peer_array_16x8 with write-back in the seven other columns, and read the eight written rows back eight cycles later, on the capacitance extractions (local array page, Pattern bench; peer page, Pattern on the whole peer). Their row is specified at tt_27, ss_m40 and ff_125 at 1.0 V. The points below lie outside it. Each was run once, at revision 8641238, on the 8-core development machine, with ``signoff sim signoff/local_array.toml pattern --corner sf_m40,fs_m40 --samples 0 -j 2`` and ``signoff sim signoff/local_array.toml pattern --corner ss_m40,sf_m40 --at vdd=0.9 --samples 0 -j 2``, and the same two commands for peer_pattern. The two peer_pattern commands ran side by side with the peer_pattern row's three corners, and the two pattern commands later, side by side with a schematic run of peer_pattern.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - pattern errors
     - pattern read_ns
     - peer_pattern errors
     - peer_pattern read_ns
   * - sf_m40, 1.0 V
     - 0
     - 3.577
     - 0
     - 3.097
   * - fs_m40, 1.0 V
     - 0
     - 6.074
     - 0
     - 5.834
   * - ss_m40, 0.9 V
     - 0
     - 12.527
     - 0
     - 11.766
   * - sf_m40, 0.9 V
     - 0
     - 5.557
     - 0
     - 4.808

Both arrays write and read back every bit and leave every unaddressed cell unchanged at all four points. The slowest read is at ss_m40 with 0.9 V, 12.5 ns in the low-swing array, within the 35 ns that RWL stays high in a read cycle.

The peer did not meet this at first. At revision 64e9b87, with standard pMOS in its logic, peer_pattern read back 8 bits wrong at ss_m40 and at sf_m40 with 0.9 V (read_ns 11.705 and 4.766), because no written cell took its new value. It met both 1.0 V points then as now (read_ns 3.062 at sf_m40 and 5.803 at fs_m40). The cause and the mend, low-Vt pMOS in the peer logic, are on the peer page (Logic at low supply). The pattern figures of the low-swing array at revision 64e9b87 are the same as those above to the last digit.

The pattern bench passes at ss_m40 and sf_m40 with 0.9 V, where the half_select bench of the 16x2 array reads back one flip (Half-select and disturb benches, above). The two benches ask different things of the half-selected cells. The half_select bench reads the disturbed cell back in the cycle right after its write-back, while in the pattern each written row is read back eight cycles later. How close the half-selected cells of the pattern come to a flip was not measured. The pattern therefore does not show that the write-back of the low-swing array is mended at 0.9 V and cold; that miss stays listed in ``signoff/pending``.

Both benches were run again at revision 7cc3ab9, whose arrays have the low-Vt write driver and the wider NOR pull-ups, with ``signoff sim signoff/local_array.toml pattern peer_pattern --corner sf_m40,fs_m40 --samples 0`` and the same at ss_m40, sf_m40 and fs_m40 with ``--at vdd=0.9``, side by side on six cores of the 8-core development machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - pattern errors
     - pattern read_ns
     - peer_pattern errors
     - peer_pattern read_ns
   * - sf_m40, 1.0 V
     - 0
     - 3.592
     - 0
     - 3.111
   * - fs_m40, 1.0 V
     - 0
     - 6.039
     - 0
     - 5.853
   * - ss_m40, 0.9 V
     - 0
     - 12.551
     - 0
     - 11.791
   * - sf_m40, 0.9 V
     - 0
     - 5.583
     - 0
     - 4.824
   * - fs_m40, 0.9 V
     - 0
     - 13.560
     - 5
     - 13.044

The low-swing array writes and reads back every bit at all five points. The peer read back 5 bits wrong at fs_m40 with 0.9 V, as it did before these mends, so the low-Vt pull-up of the write driver alone did not mend that point. In the kit's models fs pairs slow nMOS with fast pMOS, and the driver's standard nMOS pull-down discharged the peer's precharged bitlines too late there (peer page, Write drivers at fs_m40 with 0.9 V).

Both pattern benches at 0.9 V
-----------------------------

With the low-Vt pull-down in the write driver (sizing report, Write driver pull-down), both pattern benches were run at all 15 corners with 0.9 V on the capacitance extractions, with ``signoff sim signoff/local_array.toml pattern peer_pattern --corner tt_m40,tt_27,tt_125,ss_m40,ss_27,ss_125,ff_m40,ff_27,ff_125,sf_m40,sf_27,sf_125,fs_m40,fs_27,fs_125 --at vdd=0.9 -j 8`` on the working tree that was then committed as revision 80783e5, whose layouts, cells and benches it already held. The 30 runs took 5.4 minutes on the 8-core development machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, 0.9 V
     - pattern errors
     - pattern read_ns
     - peer_pattern errors
     - peer_pattern read_ns
   * - tt_m40
     - 0
     - 6.561
     - 0
     - 6.101
   * - tt_27
     - 0
     - 6.078
     - 0
     - 5.784
   * - tt_125
     - 0
     - 5.713
     - 0
     - 5.445
   * - ss_m40
     - 0
     - 12.550
     - 0
     - 11.791
   * - ss_27
     - 0
     - 10.440
     - 0
     - 9.913
   * - ss_125
     - 0
     - 9.012
     - 0
     - 8.570
   * - ff_m40
     - 0
     - 3.948
     - 0
     - 3.696
   * - ff_27
     - 0
     - 4.005
     - 0
     - 3.722
   * - ff_125
     - 0
     - 3.926
     - 0
     - 3.595
   * - sf_m40
     - 0
     - 5.582
     - 0
     - 4.823
   * - sf_27
     - 0
     - 4.763
     - 0
     - 4.354
   * - sf_125
     - 0
     - 4.421
     - 0
     - 4.156
   * - fs_m40
     - 0
     - 13.561
     - 0
     - 13.046
   * - fs_27
     - 0
     - 10.658
     - 0
     - 10.210
   * - fs_125
     - 0
     - 9.307
     - 0
     - 8.887

Both arrays write and read back every bit and leave every unaddressed cell unchanged at every corner with 0.9 V. The slowest read is at fs_m40, 13.56 ns in the low-swing array, within the 35 ns that RWL stays high in a read cycle. peer_pattern at fs_m40 with 0.9 V is kept as the row peer_pattern_low_supply in ``signoff/local_array.toml``, so CI runs that point on every build.

The written cells were read from each run's storage nodes as WWL starts to fall, by a scratch script that is not part of the project. The least difference between Q and QB of a written cell, signed by the written value, is 260.3 mV in the low-swing array and 322.9 mV in the peer, both at ss_m40. So every written cell has flipped by the time WWL falls. At tt_m40, ss_m40, ff_m40, sf_m40 and sf_27 the two nodes are only 260.3 mV to 726.0 mV apart then and finish their swing after WWL has fallen, which is the cell pull-up limit of the write_time row.
