Full-swing peer
===============

peer_array_16x2 is the conventional write-back scheme built from the same primitives as local_array_16x2, so that you can compare the write bitline energy and the disturb margin of the two schemes on the same rows of cells. The write bitlines of the peer are precharged to VDDWB while the array is idle. In a write cycle every column's CMOS write driver swings its bitlines fully: the selected column takes WD, and every half-selected column takes RDB, the data that its read port has just read. This is the scheme that the 8T SRAM reference paper (A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Energy Disturb Mitigation Scheme, Section 2 and Fig. 6(a)) compares its low-swing bitline driver against.

``local_array::draw`` in ``lib/local_array.tcl`` builds the peer with ``scheme peer``, from the same bitcell rows, dummy rows, local read circuits, tap strips and guard ring as the low-swing array. ``tools/array_netlist.tcl 16 2 -scheme peer`` writes its schematic, ``cells/peer_array_16x2.spice``. The low-swing arrays come out of the tiler unchanged: every ``.mag`` file that ``make`` wrote at revision 6373417 is the same, shape for shape and with the timestamps removed, at revision dc26152, where the peer was added. The whole peer, peer_array_16x8, has its own sections at the end of this page.

Floorplan
---------

The peer's frame is 9.10 um wide and 90.025 um tall, and ``signoff run --only drawn`` gives an area of 967.1 um2 with the guard ring (revision 9142d69). Up to revision 5e367f1 it was 89.185 um tall (958.22 um2), before the write driver's pMOS band doubled. From the bottom up the frame holds:

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Part
     - Height (um)
     - Contents
   * - local read row
     - 5.555
     - one ``local_read`` per column, as in local_array_16x2
   * - bitcell rows
     - 62.14
     - 18 rows at a pitch of 3.46 um: the bottom dummy row, rows 0 to 15, and the top dummy row
   * - gap
     - 0.56
     - VSS bridged in met2. WBLN steps in met1 from the array's line to the write driver's, 0.14 um clear of both rows
   * - write driver
     - 6.395
     - one ``write_driver`` per column, the same cell as in the low-swing array
   * - write bitline precharge
     - 4.545
     - one ``wbl_precharge`` per column, turned over so that its VDDWB rail meets that of the write driver
   * - peer logic
     - 10.69
     - one ``peer_logic`` per column, in two rows, the upper one turned over so that VSS lies along the top edge

The peer has no LSBD and no equalizer, so its write driver sits directly above the array. Its bitlines run 10.66 um through the periphery above the array, against 21.77 um in local_array_16x2. The met3 lines of a column keep the places that the write driver reads: D on the line of WD, EN on that of WE and DRN on that of WEB.

Ports
-----

The ports are those of local_array_16x2, with WPREB in place of EQ.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - WWL[15:0], RWL[15:0]
     - input
     - write and read wordlines, active high
   * - CLE[1:0]
     - input
     - column line enable, high in the selected column
   * - DRN
     - input
     - write driver enable, active low. The peer enables every column's driver while DRN is low.
   * - WPREB
     - input
     - write bitline precharge, active low
   * - PREB, RDE
     - input
     - RBL precharge and GRBL read enable, as in the low-swing array
   * - WD[1:0]
     - input
     - write data of each column
   * - GRBL[1:0]
     - output
     - global read bitlines
   * - VDDWB
     - supply
     - write drivers and write bitline precharge only
   * - VDD, VSS
     - supply
     - everything else

Periphery
---------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Cell
     - Devices (W/L um)
     - Function
   * - ``peer_logic``
     - inverters for CLEB, RDB, DB and EN, nfet_01v8 0.42/0.15 and pfet_01v8_lvt 0.84/0.35; two transmission gates of the same devices. Up to revision 64e9b87 the pMOS were pfet_01v8 0.84/0.15 (Logic at low supply, below).
     - D = WD where CLE is high and RDB where it is low, DB = not D, EN = not DRN
   * - ``write_driver``
     - as in the low-swing array: nfet_01v8_lvt 0.84/0.15 and pfet_01v8_lvt 1.68/0.5. The pMOS were pfet_01v8 0.84/0.15 up to revision 5e367f1, and the nMOS were nfet_01v8 0.84/0.15 up to revision 517d4b7 (Write drivers at fs_m40 with 0.9 V, below).
     - drives D onto WBL and DB onto WBLN, nMOS enables on EN and pMOS enables on DRN
   * - ``wbl_precharge``
     - one pfet_01v8_lvt 0.84/0.35 from VDDWB to each of WBL and WBLN, gate WPREB
     - holds both bitlines at VDDWB while WPREB is low

The polarity through the write-back path is the same as in the low-swing array. A cell that stores 1 reads RD = 0, so RDB = 1 is passed as D and its WBL is driven high and WBLN low.

The peer follows the write cycle of the low-swing array, with WPREB low until 19 ns and again from 35 ns. The precharge therefore has the 5 ns from WPREB falling to bring the low bitline of every column back to VDDWB before the next cycle starts, and it must come within 50 mV.

Precharge sizing
~~~~~~~~~~~~~~~~

The precharge was first drawn as two pfet_01v8 of 0.84/0.15 in series on each bitline, like the two-high stacks of the LSBD. On the extraction at revision dc26152 that stack left the low bitline 132 mV short of VDDWB at tt_27, 837 mV short at ss_m40 and 928 mV short at sf_m40 when the next cycle started (``tests/test_peer.tcl`` and ``signoff sim``). In scratch copies of that extraction the eight stacked devices were replaced by one pfet_01v8_lvt from VDDWB to each bitline, with the straight case of the peer bench at five corners:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Precharge on each bitline
     - tt_27
     - tt_m40
     - ss_m40
     - sf_m40
     - fs_m40
   * - two pfet_01v8 0.84/0.15 in series
     - 131.7
     - 636.8
     - 837.0
     - 927.5
     - 219.2
   * - pfet_01v8_lvt 0.84/0.35
     - 0.7
     - 1.1
     - 0.3
     - 0.3
     - 7.3
   * - pfet_01v8_lvt 1.68/0.35
     - 0.1
     - 0.4
     - 0.1
     - 0.1
     - 4.7
   * - pfet_01v8_lvt 2.52/0.35
     - 0.2
     - 0.6
     - 0.2
     - 0.3
     - 3.1

The figures are precharge_gap_mv, VDDWB less the lowest write bitline as the next cycle starts. The regular-Vt stack is weak at cold corners. In scratch runs at tt_27 the stack came within 0.5 mV once the extraction's capacitors were removed, and was no better with its wire resistance shorted, so the bitline capacitance that the extraction adds is what it can't recharge in time. One low-Vt 0.84/0.35 device meets the 50 mV at every corner (below) and keeps the row as short as the stack's, so it was drawn at revision 9edc958.

Write-back at every corner
--------------------------

The peer bench (``benches/peer_half_select.sp``) runs the cycle of the half_select bench on the extracted peer. The cycle and the read-back come from ``benches/write_back_cycle.inc`` and ``benches/half_select_readback.inc``, which the half_select bench also includes, and the array and its WPREB source from ``benches/peer_array_16x2.inc``. Both write bitlines start at VDDWB by ``.ic``, where the precharge holds them while the array is idle, and every supply stays at the corner's VDD. Besides flips and readback_ns, the bench prints:

- swing_mv, the least difference between the write bitlines of a half-selected column as WWL starts to fall, signed so that a write-back of the wrong value is negative;
- precharge_gap_mv, VDDWB less the lowest of the four write bitlines at the start of the next cycle.

``make study-peer`` runs it at the 15 corners without mismatch in three cases: both columns half-selected with column 0 storing 0 and column 1 storing 1 (straight), the same with the data swapped (swapped), and column 0 selected and written with 1 while column 1 is half-selected (selected). The table gives the figures that ``make study-peer CORES=4`` printed at revision 8641238, with the low-Vt pMOS in the peer logic (Logic at low supply, below).

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 12

   * - Corner
     - Flips (straight, swapped, selected)
     - readback_ns (straight, swapped)
     - Least swing_mv of a half-selected column
     - Largest precharge_gap_mv
     - Written WBL at WWL fall (mV)
   * - tt_m40
     - 0, 0, 0
     - 4.08, 4.07
     - 999.9
     - 0.3
     - 1000
   * - tt_27
     - 0, 0, 0
     - 3.97, 3.94
     - 1000.0
     - 1.0
     - 1000
   * - tt_125
     - 0, 0, 0
     - 3.88, 4.01
     - 999.3
     - 2.0
     - 1000
   * - ss_m40
     - 0, 0, 0
     - 6.35, 6.35
     - 999.0
     - 9.2
     - 940
   * - ss_27
     - 0, 0, 0
     - 5.92, 5.91
     - 1000.0
     - 7.8
     - 1000
   * - ss_125
     - 0, 0, 0
     - 5.61, 5.61
     - 999.8
     - 1.8
     - 1000
   * - ff_m40
     - 0, 0, 0
     - 2.74, 2.78
     - 1000.0
     - 0.4
     - 1000
   * - ff_27
     - 0, 0, 0
     - 2.79, 2.86
     - 999.8
     - 3.8
     - 1000
   * - ff_125
     - 0, 0, 0
     - 2.86, 2.92
     - 997.5
     - 2.8
     - 1000
   * - sf_m40
     - 0, 0, 0
     - 3.38, 3.37
     - 995.3
     - 1.9
     - 977
   * - sf_27
     - 0, 0, 0
     - 3.24, 3.23
     - 1000.0
     - 1.4
     - 1000
   * - sf_125
     - 0, 0, 0
     - 3.21, 3.25
     - 999.9
     - 2.2
     - 1000
   * - fs_m40
     - 0, 0, 0
     - 5.88, 5.88
     - 1000.0
     - 0.3
     - 1000
   * - fs_27
     - 0, 0, 0
     - 5.55, 5.55
     - 999.2
     - 0.3
     - 1000
   * - fs_125
     - 0, 0, 0
     - 5.40, 5.40
     - 993.3
     - 0.4
     - 1000


Both half-selected columns read back unchanged, and the selected column takes its new value, at every corner. Each half-selected column swings fully, and the precharge brings every bitline within 9.2 mV of VDDWB (ss_m40) before the next cycle starts.

The last column is WBL of the selected column, which column 0 writes with 1, as WWL starts to fall. The written cell's access transistor pulls the precharged WBL toward its stored 0 until the cell flips, against the write driver's pull-up, which the peer shares with the low-swing array and which was then a stack of two regular-Vt pMOS. At revision 9edc958, with standard pMOS in the peer logic, ``make study-peer CORES=8`` gave 385 mV at ss_m40 and 90 mV at sf_m40 there, and 969 mV to 1000 mV at the other corners, because the driver enable EN rose slowly and WBLN fell late. The write still completed then, and every other figure of this table was within 0.18 ns and 8.6 mV of those above. With the low-Vt pMOS, WBL stays at 940 mV at ss_m40 and 977 mV at sf_m40.

Since revision 5e367f1 the write driver's pull-up stack is two pfet_01v8_lvt 1.68/0.5 um (sizing report, Write driver pull-up), and the peer shares it. ``make study-peer CORES=6`` at revision 4e60146 ran the 45 cases again. No half-selected column flipped and the selected column took its new value at every corner. WBL of the selected column is at 999.7 mV or more as WWL starts to fall at every corner, against 940 mV at ss_m40 in the table. The least swing of a half-selected column is 991.1 mV (fs_125). The precharge gap grew, to 36.5 mV at ss_125 with the data swapped and 34.8 mV at ss_27, against 9.2 mV at most in the table. The wider driver adds junction capacitance to the bitlines that the precharge restores in the 5 ns before the next cycle, which is the likely cause, not measured on its own. Those are not the corners of the peer's own test, which holds the gap to 50 mV at tt_27, ss_m40 and ff_125. The rest of the table was not rewritten for this revision.

``tests/test_peer.tcl`` runs the three cases at tt_27, ss_m40 and ff_125 and holds every case to no flips, the GRBL levels to the values that each column must read, the half-selected swing to at least 90% of VDD and the precharge gap to at most 50 mV. It also runs four broken inputs, each of which must fail: a deck without the array, and three deliberate-bug patches applied to copies of the benches (``tests/faults/wbl_precharge_off.patch``, WPREB held high, which leaves a 1030 mV gap; ``tests/faults/vddwb_low.patch``, VDDWB at 88% of VDD, which gives a 880 mV swing; ``tests/faults/write_driver_off.patch``, DRN held high, which leaves the selected cell unwritten and counts one flip). A driver that is off can't be seen in the swing of a half-selected column, because that cell's own access transistor discharges the precharged bitline on its low side within about 2 ns of WWL rising. The selected case catches it.

The whole peer, 16x8
--------------------

peer_array_16x8 is the full-swing counterpart of local_array_16x8, and carries the peer_pattern row of the specification. ``local_array::draw`` builds it with the options of local_array_16x8 (eight columns, a dummy column at each edge of the core, the middle tap strip between columns 3 and 4, and the guard ring) and with ``scheme peer``. ``tools/array_netlist.tcl 16 8 -dummy-columns -scheme peer`` writes ``cells/peer_array_16x8.spice``, and ``tests/test_array_netlist.tcl`` compares the writer with it and counts its ports and cells by hand. Its ports are those of local_array_16x8 with WPREB in place of EQ.

Its frame is 40.88 um wide, the width of local_array_16x8, and 89.185 um tall, the height of peer_array_16x2. With the guard ring and its implant it is 42.35 um by 90.655 um, and ``signoff run --only drawn`` at revision 8641238 gives 3839.2 um2, 14.9% less than the 4509.4 um2 of local_array_16x8, because the peer has no LSBD and no equalizer rows. From the bottom up its rows are those of peer_array_16x2 (Floorplan, above), eight columns wide. Beside them:

- A dummy column stands at each edge of the core, in every bitcell row and both dummy rows, as in local_array_16x8.
- Below and above the dummy columns a fill cell carries the rails, n-well and crossing tracks of each periphery row: the local read row, the write driver, the write bitline precharge and both rows of the peer logic. The fill cells of the peer's rows are placed for the first time in this array.
- The middle tap strip sits between columns 3 and 4, with a met2 plate over it in both dummy rows.

``make check-guard`` finds a closed ring tied to VSS around it, 263.37 um long on its centre line, with 540 licon cuts at a largest pitch of 0.49 um. At revision 8641238 the array is clean in Magic and KLayout DRC and matches its schematic in LVS (``signoff run signoff/local_array.toml --only drawn``). Its extraction holds 1656 transistors, against 1768 in local_array_16x8. signoff extracts it with capacitance only (``parasitics = "c"``), as it does local_array_16x8 and for the same reason, the run time of a pattern on the RC extraction (CI budget page, Pattern run time): 7780 capacitors and no resistors in ``build/extracted/peer_array_16x8.spice`` from ``make`` at revision 8641238.

The other arrays come out of the tiler unchanged. Every ``.mag`` file that ``make`` wrote at revision 10cdbbe is the same, shape for shape and with the timestamps removed, at revision 64e9b87, where the whole peer was added, and ``make`` wrote two new files there, ``peer_array_16x8.mag`` and its guard ring. At revision 8641238 only ``peer_logic_r1.mag`` and ``peer_logic_r2.mag`` differ, for the low-Vt pMOS of the peer logic (Logic at low supply, below), so the low-swing arrays are still the same shape for shape.

Pattern on the whole peer
-------------------------

``benches/peer_pattern.sp`` runs the pattern of the pattern bench on peer_array_16x8 (local array page, Pattern bench): the same checkerboard start, the same eight written cells in rows 0 to 3 and 5 to 8, the same data, and the same eight unaddressed rows, 16 cycles of 40 ns. Both decks take their stimulus from ``benches/pattern_stimulus.inc``, which ``tools/pattern_stimulus.tcl`` writes from the sequence in ``benches/pattern_sequence.txt``, so one change reaches both. Each deck adds only three things: the start of its write bitlines by ``.ic``, at VSS in the low-swing array and at VDD in the peer, where its precharge holds them while idle; the equalizer of the low-swing array or the peer's WPREB, low until 19 ns and again from 35 ns of every cycle; and its array. ``tests/test_pattern.tcl`` checks that each deck's own lines are no more than these.

``tools/pattern.tcl RUN_DIR -scheme peer`` judges the peer's tables as it judges those of the low-swing array, except that every write bitline must start at VDD, not at VSS. Its test adds four cases for this: the peer's tables, the peer's tables with WBL5 starting at VSS, and the tables of each scheme judged as the other's, which must fail.

.. list-table:: Pattern figures of peer_array_16x8, with those of local_array_16x8 for comparison
   :header-rows: 1
   :widths: 34 22 22 22

   * - Array, view and run
     - tt_27
     - ss_m40
     - ff_125
   * - peer, capacitance extraction, the peer_pattern row (``signoff sim signoff/local_array.toml peer_pattern`` at revision 8641238)
     - errors 0, read_ns 3.718
     - errors 0, read_ns 5.870
     - errors 0, read_ns 2.774
   * - peer, schematic (``signoff sim signoff/local_array.toml peer_pattern --schematic`` at revision 8641238)
     - errors 0, read_ns 2.297
     - errors 0, read_ns 3.366
     - errors 0, read_ns 1.766
   * - local_array_16x8, capacitance extraction (``signoff sim signoff/local_array.toml pattern`` at revision 64e9b87)
     - errors 0, read_ns 3.903
     - errors 0, read_ns 6.311
     - errors 0, read_ns 2.883

Both arrays write and read back every bit, and leave every unaddressed cell unchanged, at the three corners of the peer_pattern row. The read path of the two arrays is the same cell for cell, yet the peer reads 0.11 ns to 0.44 ns faster on the extraction. One difference is that its write bitlines sit at VDD rather than near VSS while it reads. The cause was not traced. The run time of one peer_pattern run is on the CI budget page (Pattern run time), and the crossings of process, temperature and supply are in the crossings report.

Logic at low supply
-------------------

Up to revision 64e9b87 every pMOS of the peer logic was a standard pfet_01v8 of 0.84/0.15 um. At that revision the crossings runs of peer_pattern (crossings report) read back 8 bits wrong at ss_m40 and at sf_m40 with 0.9 V: each of the eight written cells kept its old value, while every half-selected cell held. In the written columns the driver never pulled the low bitline down, because its enable EN came too late. Scratch copies of the ss_m40 run folder at 0.9 V, on the extraction of revision 64e9b87, were run for the first write cycle with EN, D, DB and both write bitlines of column 0 written out. Column 0 is written with 1 there, so WBL must stay high and WBLN must fall.

.. list-table:: First write cycle of peer_pattern at ss_m40 with 0.9 V, column 0, with the EN inverter's pMOS of every column replaced in the extracted netlist
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - EN inverter pMOS
     - EN 2 ns after DRN falls (V)
     - WBL as WWL falls (V)
     - WBLN as WWL falls (V)
     - Q, QB of the written cell 9 ns later (V)
   * - pfet_01v8 0.84/0.15, as drawn
     - 0.093
     - 0.186
     - 0.881
     - 0.000, 0.893
   * - pfet_01v8 1.68/0.15
     - 0.179
     - 0.184
     - 0.816
     - 0.000, 0.893
   * - pfet_01v8_lvt 0.84/0.35
     - 0.899
     - 0.460
     - 0.001
     - 0.551, -0.016

With the standard pMOS, twice as wide or not, EN had reached less than 0.2 V 2 ns after DRN fell (0.71 V after 11 ns with the drawn one), so the nMOS enables of the write driver hardly conducted: WBLN stayed above 0.8 V, while the written cell pulled WBL down through its access transistor against the driver's pull-up, and the cell kept its 0. A low-Vt pMOS brings EN up within 2 ns, WBLN falls to VSS, and the cell takes its 1.

With only the EN inverter low-Vt, in a layout that was drawn, checked in DRC and LVS and extracted but not committed, the two points read back 18 bits wrong, all of them half-selected cells storing 1 in the written rows. There D, which the transmission gate passes from RDB, had risen only to 0.40 V from VSS by the time DRN fell (column 2 in the second cycle at ss_m40, written out in a scratch copy of that layout's run folder), because the gate's standard pMOS passes the high level slowly. DB stayed high, and the now fast driver pulled WBL and the stored 1 down. With every pMOS of the peer logic replaced by pfet_01v8_lvt 0.84/0.35 in scratch copies of the extraction, peer_pattern read every bit right at both points.

The peer logic is therefore drawn at revision 8641238 with every pMOS low-Vt and 0.35 um long, the kit's shortest low-Vt pMOS and the device of the NOR gates of the low-swing array's column logic. Its nMOS stay standard. The write driver and the precharge, which draw the energy that the energy bench compares, did not change. At that revision peer_pattern reads every bit right at all four crossing points, and at the three corners of its row.

Write drivers at fs_m40 with 0.9 V
----------------------------------

Up to revision 517d4b7 the write driver's pull-down was a stack of two nfet_01v8 0.84/0.15 um on each line. At that revision ``signoff sim signoff/local_array.toml peer_pattern --corner fs_m40 --at vdd=0.9`` read back 5 bits wrong (read_ns 13.044). The four cells written with 1, in cycles 0 to 3, fell back to 0 after WWL fell, and the cell written with 0 in column 7, in cycle 7, ended its cycle with Q at 0.37 V and QB at 0.13 V. Every unaddressed cell held. A scratch copy of that run folder ran the first write cycle alone with a 0.05 ns step and wrote out the peer logic, the write driver and both write bitlines of column 0, which is selected and written with 1, and of column 1, which is half-selected and holds 1. In both columns WBLN is the line that the driver must pull down. DRN falls at 21 ns, WWL rises at 23 ns and starts to fall at 33 ns.

.. list-table:: First write cycle of peer_pattern at fs_m40 with 0.9 V, revision 517d4b7
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Node (V)
     - 21.5 ns
     - 23 ns
     - 26 ns
     - 30 ns
     - 33 ns
     - 40.9 ns
   * - EN of column 0
     - 0.839
     - 0.899
     - 0.900
     - 0.900
     - 0.900
     - 0.160
   * - WBLN of column 0
     - 0.923
     - 0.799
     - 0.516
     - 0.198
     - 0.072
     - 0.900
   * - Q, QB of the written cell
     - 0.000, 0.900
     - 0.000, 0.899
     - 0.113, 0.909
     - 0.121, 0.896
     - 0.156, 0.370
     - 0.110, 0.545
   * - WBLN of column 1
     - 0.924
     - 0.798
     - 0.407
     - 0.054
     - 0.000
     - 0.900

The peer logic was in time. D and DB of column 0 had settled at 0.90 V and 0 V before DRN fell, and EN reached 0.84 V 0.5 ns after it. WBL of the written column stayed at 0.88 V or above. What was late was WBLN, which the driver's pull-down stack took 11.3 ns from DRN falling to bring below 10% of VDD. The node between the two nMOS stayed between 0.02 V and 0.06 V, so almost all of the line's voltage fell across the upper device. The written cell's access transistor could pull QB down only as WBLN fell, and QB was still at 0.37 V when WWL started to fall. The cell then fell back to 0. In the half-selected column WBLN fell at the same rate until WWL rose, and then faster, because the cell's own access transistor helped, since it holds 0 on QB.

The corner is the one where the stack is weakest. In the kit's models fs pairs slow nMOS with fast pMOS, as the sizing report's pull-up study also found (Pull-up length). A DC operating point at -40 C of the two 0.84/0.15 um nMOS in series, both gates at 0.9 V and 0.45 V across them, gives the following currents:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Device at -40 C
     - tt
     - ss
     - ff
     - sf
     - fs
   * - two nfet_01v8 0.84/0.15 in series (uA)
     - 7.2
     - 4.2
     - 11.7
     - 15.1
     - 2.6
   * - two nfet_01v8_lvt 0.84/0.15 in series (uA)
     - 21.5
     - 11.8
     - 35.5
     - 37.0
     - 9.6

A pfet_01v8 0.42/0.25 um, the cell's pull-up, carries 576 nA at fs with 0.9 V on its gate and drain, against 83 nA at tt and 9.9 nA at sf. At fs_m40 the driver is therefore at its slowest, the written cell's access nMOS is slow, and the cell's pull-up, which holds QB high against that access, is strong. At ss_m40 the stack carries 60% more current and the cell's pull-up is weak, so the write completed there. At 1.0 V it completed at fs_m40 too. The low-swing array shares the driver but needs no discharge, because the low line of its selected column already sits near VSS. The peer half-select bench's selected case at the same point on the RC extraction of peer_array_16x2 did write its cell, but with WBLN still at 79.3 mV as WWL started to fall (``signoff sim signoff/study_peer.toml peer_half_select --corner fs_m40 --at vdd=0.9 --at select0=1`` at revision 517d4b7), so the 16x2 peer was close to the same miss.

The pull-down stack is now two nfet_01v8_lvt 0.84/0.15 um on each line, chosen by a sweep of type and width over the crossing corners (sizing report, Write driver pull-down). The same scratch run on the new extraction gives:

.. list-table:: First write cycle of peer_pattern at fs_m40 with 0.9 V, low-Vt pull-down
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Node (V)
     - 21.5 ns
     - 23 ns
     - 26 ns
     - 30 ns
     - 33 ns
     - 40.9 ns
   * - WBLN of column 0
     - 0.923
     - 0.446
     - 0.012
     - 0.001
     - -0.001
     - 0.899
   * - Q, QB of the written cell
     - 0.000, 0.900
     - 0.000, 0.896
     - 0.194, 0.016
     - 0.836, 0.002
     - 0.894, -0.007
     - 0.900, 0.000
   * - WBLN of column 1
     - 0.924
     - 0.442
     - 0.000
     - 0.000
     - -0.001
     - 0.899

WBLN is below 10% of VDD 3.4 ns after DRN falls, and Q of the written cell passes QB 2.5 ns after WWL rises. peer_pattern reads back every bit at fs_m40 with 0.9 V (read_ns 13.046), and the selected case of the peer half-select bench leaves WBLN at 0.3 mV as WWL starts to fall. Both pattern benches now read back every bit at all 15 corners with 0.9 V (crossings report, Both pattern benches at 0.9 V). The row peer_pattern_low_supply in ``signoff/local_array.toml`` keeps peer_pattern at fs_m40 with 0.9 V in every CI run.
