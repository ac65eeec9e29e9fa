Full-swing peer 16x2
====================

peer_array_16x2 is the conventional write-back scheme built from the same primitives as local_array_16x2, so that you can compare the write bitline energy and the disturb margin of the two schemes on the same rows of cells. The write bitlines of the peer are precharged to VDDWB while the array is idle. In a write cycle every column's CMOS write driver swings its bitlines fully: the selected column takes WD, and every half-selected column takes RDB, the data that its read port has just read. This is the scheme that the 8T SRAM reference paper (A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Energy Disturb Mitigation Scheme, Section 2 and Fig. 6(a)) compares its low-swing bitline driver against.

``local_array::draw`` in ``lib/local_array.tcl`` builds the peer with ``scheme peer``, from the same bitcell rows, dummy rows, local read circuits, tap strips and guard ring as the low-swing array. ``tools/array_netlist.tcl 16 2 -scheme peer`` writes its schematic, ``cells/peer_array_16x2.spice``. The low-swing arrays come out of the tiler unchanged: every ``.mag`` file that ``make`` wrote at revision 6373417 is the same, shape for shape and with the timestamps removed, at revision dc26152, where the peer was added.

Floorplan
---------

The peer's frame is 9.10 um wide and 89.185 um tall, and ``signoff run --only drawn`` gives an area of 958.22 um2 with the guard ring (revision 9edc958). From the bottom up the frame holds:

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
     - 5.555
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
     - as in the low-swing array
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

``make study-peer`` runs it at the 15 corners without mismatch in three cases: both columns half-selected with column 0 storing 0 and column 1 storing 1 (straight), the same with the data swapped (swapped), and column 0 selected and written with 1 while column 1 is half-selected (selected). The table gives the figures that ``make study-peer CORES=8`` printed at revision 9edc958.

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
     - 4.03, 4.02
     - 999.6
     - 1.2
     - 969
   * - tt_27
     - 0, 0, 0
     - 3.92, 3.88
     - 999.9
     - 0.8
     - 1000
   * - tt_125
     - 0, 0, 0
     - 3.83, 3.83
     - 999.3
     - 2.5
     - 1000
   * - ss_m40
     - 0, 0, 0
     - 6.32, 6.32
     - 997.8
     - 0.6
     - 385
   * - ss_27
     - 0, 0, 0
     - 5.85, 5.85
     - 999.8
     - 5.1
     - 1000
   * - ss_125
     - 0, 0, 0
     - 5.56, 5.58
     - 999.8
     - 2.1
     - 1000
   * - ff_m40
     - 0, 0, 0
     - 2.72, 2.77
     - 1000.0
     - 0.9
     - 1000
   * - ff_27
     - 0, 0, 0
     - 2.76, 2.84
     - 999.8
     - 1.2
     - 1000
   * - ff_125
     - 0, 0, 0
     - 2.84, 2.89
     - 997.5
     - 1.7
     - 1000
   * - sf_m40
     - 0, 0, 0
     - 3.34, 3.32
     - 993.9
     - 0.5
     - 90
   * - sf_27
     - 0, 0, 0
     - 3.21, 3.20
     - 1000.0
     - 8.2
     - 1000
   * - sf_125
     - 0, 0, 0
     - 3.18, 3.21
     - 999.9
     - 2.2
     - 1000
   * - fs_m40
     - 0, 0, 0
     - 5.83, 5.83
     - 1000.1
     - 7.3
     - 1000
   * - fs_27
     - 0, 0, 0
     - 5.52, 5.53
     - 999.1
     - 0.5
     - 1000
   * - fs_125
     - 0, 0, 0
     - 5.36, 5.36
     - 993.3
     - 1.7
     - 1000


Both half-selected columns read back unchanged, and the selected column takes its new value, at every corner. Each half-selected column swings fully, and the precharge brings every bitline within 8.2 mV of VDDWB (sf_27) before the next cycle starts.

The last column shows a weakness that the peer shares with the low-swing array, because both use the same write driver. The driver's pull-up is a stack of two regular-Vt pMOS, and in the selected column it fights the written cell's access transistor, which pulls the precharged WBL toward the stored 0. At ss_m40 WBL is down to 385 mV and at sf_m40 to 90 mV when WWL falls. The write still completes, because WBLN is pulled to VSS and the cell regenerates after WWL falls. The write time and the driver's pull-up are the subject of the write path issue (the write bench and its write_ns row).

``tests/test_peer.tcl`` runs the three cases at tt_27, ss_m40 and ff_125 and holds every case to no flips, the GRBL levels to the values that each column must read, the half-selected swing to at least 90% of VDD and the precharge gap to at most 50 mV. It also runs four broken inputs, each of which must fail: a deck without the array, and three deliberate-bug patches applied to copies of the benches (``tests/faults/wbl_precharge_off.patch``, WPREB held high, which leaves a 1030 mV gap; ``tests/faults/vddwb_low.patch``, VDDWB at 88% of VDD, which gives a 880 mV swing; ``tests/faults/write_driver_off.patch``, DRN held high, which leaves the selected cell unwritten and counts one flip). A driver that is off can't be seen in the swing of a half-selected column, because that cell's own access transistor discharges the precharged bitline on its low side within about 2 ns of WWL rising. The selected case catches it.
