Local array 16x2
================

local_array_16x2 is the trimmed local array: 16 rows of bitcells in two columns, a dummy row at each end of each column, the local read circuit of each column below the array, and the write periphery and column logic of each column above it. It carries the read, half-select and disturb benches. One tiling procedure, ``local_array::draw`` in ``lib/local_array.tcl``, builds it from the primitive cells, and the same procedure is meant to build 16x8 and 16x16 with another column count.

Floorplan
---------

The array is 9.10 um wide and 102.49 um tall (932.66 um2, from ``signoff run --only drawn`` on the GDS that ``make`` writes at revision 42a091b). From the bottom up it holds:

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Part
     - Height (um)
     - Contents
   * - local read row
     - 5.555
     - one ``local_read`` per column, turned over so that its VSS rail faces the array
   * - bitcell rows
     - 62.14
     - 18 rows at a pitch of 3.46 um: the bottom dummy row, rows 0 to 15, and the top dummy row
   * - LSBD
     - 9.26
     - one ``lsbd`` per column, in two rows of nMOS: the pull-downs, and the low-Vt pull-ups turned over above them
   * - write driver
     - 5.555
     - one ``write_driver`` per column
   * - equalizer
     - 5.975
     - one ``equalizer`` per column, turned over so that its VSS rail meets that of the column logic
   * - column logic
     - 13.725
     - one ``column_logic`` per column, in three rows of gates

Rows are mirrored about their shared rails, and odd columns are mirrored about their shared edge, so the read ports of the two columns face each other. Each row has a tap strip at both edges. A middle tap strip is added where the core is wider than 28 um, which will be the case for 16x8. The periphery rows have their own edge taps.

Mirrored rows sit 0.14 um apart, and the gap is bridged in met2 on the rails and in met1 on WBL, WBLN and RBL. The gap is needed because the bitcell's rail contacts lie 0.13 um inside its edge, so two abutting rows would place mcon cuts 0.09 um apart. The row pitch in the array is therefore 3.46 um, and the area of one bit in the array is 3.89 um by 3.46 um (13.46 um2), against 12.91 um2 for the tile. A bitcell whose rail contacts sit on its edge, shared with the row beyond, would remove the gap.

The same 0.14 um separates the array from its periphery, with VSS bridged across. A met3 strap over the left edge taps ties every VSS rail, and one over the right edge taps ties every VDD rail.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Port
     - Direction
     - Layer
     - Where
   * - WWL[15:0], RWL[15:0]
     - input
     - met2
     - the row's rail at the left edge
   * - CLE[1:0], WD[1:0]
     - input
     - met3
     - the column's line at the top edge
   * - DRN, EQ
     - input
     - met2
     - a track across the column logic, labelled at the left edge
   * - PREB, RDE
     - input
     - met2
     - a track across the local read row, labelled at the left edge
   * - GRBL[1:0]
     - output
     - met3
     - the column's line at the bottom edge
   * - VDDWB
     - supply
     - met2
     - the rail between the two LSBD rows, labelled at the left edge
   * - VDD, VSS
     - supply
     - met3
     - the straps over the right and left edge taps

Periphery rows
--------------

The local read circuit and the column logic are drawn as CMOS strips by ``lib/strip.tcl``. A strip row has a VSS rail at the bottom and a VDD rail at the top, both 0.37 um tall so that a via2 to a supply strap fits. The nMOS row sits above a band of met2 tracks beside VSS, and the pMOS row below a band beside VDD. Gate contacts lie in the gap between the rows at two heights, so an nMOS gate and a pMOS gate can share a slot with their poly cut between them. Contacts are 0.4 um from the next gate, which leaves room for an li riser beside every gate contact. Each terminal reaches its met2 track through an li riser and an mcon and via1 stack.

Signals that leave a row run in met3, on six lines per column at a pitch of 0.64 um:

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Line
     - x in column (um)
     - Runs
   * - WD
     - 0.32
     - from the top edge through the column logic to its lower edge, where the write driver will take it
   * - CLE
     - 0.96
     - from the top edge to the top row of the column logic. Below the column logic the same line carries RDB from the equalizer row down to the LSBD.
   * - RD
     - 1.60
     - from the local read circuit up through the array to the column logic
   * - LE
     - 2.24
     - from the top row of the column logic to its lower edge
   * - WE
     - 2.88
     - from the middle row of the column logic to its lower edge
   * - WEB
     - 3.52
     - from the middle row of the column logic to its lower edge

Odd columns are mirrored, so their lines lie at 3.89 um less these values. WD, LE, WE and WEB continue below the column logic to the rows that take them. WDB, EQB and RDB leave the lower row of the column logic in met1 at 0.26 um, 1.86 um and 3.18 um, and EQ leaves it in a narrow met1 line at 1.46 um from the EQ gate of the EQB inverter.

Column logic
------------

Each column has its own column logic, with five inverters and two NOR gates. Its nMOS are 0.42/0.15 um nfet_01v8. The inverter pMOS are 0.84/0.15 um pfet_01v8, and the series pMOS of the two NOR gates are 0.84/0.35 um pfet_01v8_lvt. With standard pMOS in the NOR stack, LE had reached only 0.23 V 2 ns after DRN fell at sf_m40 in a schematic run, so the LSBD had not started when WWL rose, and the half-selected cell storing 1 fell to 0.15 V before it recovered.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Row
     - Gates
     - Inputs and outputs
   * - lower
     - WDB, EQB, RDB inverters
     - WD and RD from met3, EQ from its track; the outputs leave in met1
   * - middle (turned over)
     - WE = NOR(CLEB, DRN), WEB inverter
     - CLEB and DRN reach down from the top row in li
   * - top
     - CLEB inverter, LE = NOR(CLE, DRN)
     - CLE from met3, DRN from its track

LE and WE follow the column logic table of the architecture. With DRN high both are low, and with DRN low LE is high in a column whose CLE is low (half-selected, so its LSBD writes back) and WE is high in the selected column.

Write periphery
---------------

The write periphery sits between the top dummy row and the column logic. Every chain of devices is one diffusion nine slots long, with WBL on its left end at 0.26 um, on the line that comes up from the array, and WBLN on its right end at 3.46 um. WBLN steps over from the array's line at 2.28 um on the VSS rail at the bottom of the LSBD. The upper rails of the LSBD rows and of the write driver and equalizer rows carry VDDWB, and a met1 line at 2.66 um joins them in every column. The n-wells of these rows are therefore tied to VDDWB, which is the body of every pMOS in the write driver and the equalizer.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 38

   * - Device
     - Type
     - W/L (um)
     - Connection
   * - LSBD pull-up, four
     - nfet_01v8_lvt
     - 0.84/0.15
     - VDDWB through LE and RDB to WBL, and through LE and RD to WBLN
   * - LSBD pull-down, four
     - nfet_01v8
     - 0.84/0.15
     - WBL through RD and LE to VSS, and WBLN through RDB and LE to VSS
   * - write driver nMOS, four
     - nfet_01v8
     - 0.84/0.15
     - WBL through WDB and WE to VSS, and WBLN through WD and WE to VSS
   * - write driver pMOS, four
     - pfet_01v8
     - 0.84/0.15
     - WBL through WDB and WEB to VDDWB, and WBLN through WD and WEB to VDDWB
   * - equalizer
     - nfet_01v8 and pfet_01v8
     - 0.84/0.15
     - WBL to WBLN, gates EQ and EQB

In a half-selected column (CLE low) LE rises when DRN falls, and the LSBD drives RDB onto WBL and RD onto WBLN. The pull-ups stop near VDDWB less the threshold of the low-Vt nMOS with its body effect. In the selected column WE and WEB enable the write driver, which drives WD onto WBL and its complement onto WBLN. The pull-up row holds gates up to 0.5 um long at its 0.4 um contact-to-gate slot, which is the limit of the lsbd_pullup_shrunk fault.

Local read circuit
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Device
     - Type
     - W/L (um)
     - Connection
   * - RBL precharge
     - pfet_01v8_lvt
     - 0.84/0.35
     - VDD to RBL, gate PREB
   * - read inverter, pMOS
     - pfet_01v8_lvt
     - 0.84/0.35
     - RBL to RD
   * - read inverter, nMOS
     - nfet_01v8_lvt
     - 0.84/0.15
     - RBL to RD
   * - GRBL pull-down
     - two nfet_01v8_lvt in series
     - 0.84/0.15
     - GRBL through RDE to RD's device to VSS

RD rises when the read cell stores 0 and pulls RBL low, so a stored 0 pulls GRBL low through the stack while RDE is high, and a stored 1 leaves GRBL high. The devices are low-Vt because the standard pMOS hardly conducts at ss_m40 with 0.9 V. With standard devices RD took 15 ns to reach half swing there after RBL had fallen, and GRBL did not reach half swing within the read window. The kit's low-Vt pMOS is at least 0.35 um long.

Read figures
------------

The read bench (``benches/read.sp``) reads row 15, the row farthest from the local read circuit, in a read cycle of the architecture that starts at 5 ns. Column 0 stores 0 in row 15 and 1 in the other 15 rows, and column 1 stores the reverse, so one run gives the access time on column 0 and the read-1 margin on column 1. GRBL of each column is precharged by a 2 um pMOS in the bench and loaded with 150 fF. The trip point is taken by a DC sweep of the same deck, with RBL of the column that reads 1 forced through 1 mohm, the other RBL held at VDD and the precharge off. The sweep steps 100 mV and then 5 mV within 50 mV of the rough crossing. ``swap=1`` reads the other way round.

.. list-table:: Read bench on the RC extraction at 1.0 V (``signoff sim signoff/local_array.toml read -j 4`` at revision 74f2928)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - access_ns
     - lowest RBL reading 1 (mV)
     - trip point (mV)
     - read1_margin_mv
   * - tt_m40
     - 3.720
     - 994.6
     - 587.9
     - 406.8
   * - tt_27
     - 3.667
     - 1000.1
     - 596.7
     - 403.4
   * - tt_125
     - 3.663
     - 999.6
     - 601.8
     - 397.8
   * - ss_m40
     - 5.918
     - 988.7
     - 578.9
     - 409.9
   * - ss_27
     - 5.589
     - 994.0
     - 593.8
     - 400.2
   * - ss_125
     - 5.346
     - 999.6
     - 610.6
     - 389.0
   * - ff_m40
     - 2.570
     - 1000.9
     - 586.6
     - 414.3
   * - ff_27
     - 2.591
     - 1003.9
     - 584.5
     - 419.4
   * - ff_125
     - 2.658
     - 997.8
     - 580.0
     - 417.9
   * - sf_m40
     - 3.163
     - 984.1
     - 477.4
     - 506.7
   * - sf_27
     - 3.036
     - 989.9
     - 492.5
     - 497.4
   * - sf_125
     - 3.015
     - 984.8
     - 507.5
     - 477.3
   * - fs_m40
     - 5.694
     - 1005.2
     - 696.2
     - 308.9
   * - fs_27
     - 5.295
     - 1002.1
     - 695.8
     - 306.3
   * - fs_125
     - 5.042
     - 996.4
     - 688.5
     - 307.9

The slowest access is 5.92 ns at ss_m40, against the 20 ns of the read_access row. The read-1 margin at ff_125, the corner of the read1_margin row, is 417.9 mV against 100 mV, and the least at any corner is 306.3 mV at fs_27. The lowest RBL reading 1 lies above VDD at some corners, because RWL couples into RBL when it rises. ``tests/test_read_bench.tcl`` reads both columns both ways round at tt_27 and checks that a stored 0 pulls GRBL low and a stored 1 leaves it high. It also holds the trip point of the extracted array to a DC sweep of the schematic local read circuit, within 2 mV.

The crossings of process, temperature and supply are in the crossings report, and the run time of the extracted array is in the CI budget report.
