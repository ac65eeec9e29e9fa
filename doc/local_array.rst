Local array 16x2
================

local_array_16x2 is the trimmed local array: 16 rows of bitcells in two columns, a dummy row at each end of each column, the local read circuit of each column below the array, and the write periphery and column logic of each column above it. It carries the read, half-select and disturb benches. One tiling procedure, ``local_array::draw`` in ``lib/local_array.tcl``, builds it from the primitive cells, and the same procedure is meant to build 16x8 and 16x16 with another column count.

Floorplan
---------

The array is 9.10 um wide and 105.01 um tall (955.59 um2, from ``signoff run --only drawn`` on the GDS that ``make`` writes at revision cc15d96). From the bottom up it holds:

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
     - 10.10
     - one ``lsbd`` per column, in two rows of nMOS: the pull-downs, and the low-Vt pull-ups turned over above them
   * - write driver
     - 5.555
     - one ``write_driver`` per column
   * - equalizer
     - 5.975
     - one ``equalizer`` per column, turned over so that its VSS rail meets that of the column logic
   * - column logic
     - 15.405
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

Each column has its own column logic, with five inverters and two NOR gates. Its nMOS are 0.42/0.15 um nfet_01v8. The pMOS of the lower row are 0.84/0.15 um pfet_01v8. In the middle and top rows the pMOS are 1.68 um wide, with the inverters in pfet_01v8 0.15 um long and the series pMOS of the two NOR gates in pfet_01v8_lvt 0.35 um long. With standard 0.84 um pMOS in the NOR stack, LE had reached only 0.23 V 2 ns after DRN fell at sf_m40 in a schematic run, so the LSBD had not started when WWL rose, and the half-selected cell storing 1 fell to 0.15 V before it recovered. On the extraction, with 0.84 um low-Vt NOR pMOS the half_select bench of the time read back wrong at ss_m40, sf_m40 and fs_m40, and a half-selected cell storing 1 fell to 0.36 V at ss_m40.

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
     - 1.68/0.15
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

Half-select figures
-------------------

The half_select bench (``benches/half_select.sp``) reaches the array through its ports only, so that it also runs on the extraction of a planted layout fault. Both benches take their stimulus from ``benches/write_back_cycle.inc``:

#. At the operating point every WWL is high, VDD is held at 70% of its value and the write drivers write the opposite of row 0's data into every row. At full VDD the write drivers could not overpower 16 open cells at the hot corners, and at ff_125 some cells of the other rows can still keep their state with mismatch, which only lightens the read-back.
#. Every row closes and VDD rises to its value. Row 0 is then written alone for 7 ns, column 0 with 0 and column 1 with 1, with VDDWB raised to 130% of VDD for this write only, because the pfet_01v8 pull-ups of the write driver are weak at sf_m40.
#. The equalizer joins the unequal bitlines, and the LSBDs then pull both lines of both columns to VSS with VDDWB at VSS, as after a long idle. VDDWB returns to VDD 2 ns before the measured cycle. On the extraction the bitlines then start 36 mV to 52 mV above VSS (up to 76 mV with mismatch), because VDDWB rising couples into them through the n-wells of the write driver and equalizer.
#. The measured write-back cycle follows the architecture's write cycle with both columns half-selected, and a read cycle reads row 0 back through GRBL, which a 2 um pMOS precharges and 150 fF loads in the bench.

Row 0 is used because it lies farthest from the LSBD. flips counts the columns whose GRBL ends on the wrong side of half swing, and readback_ns runs from RWL rising to GRBL of the column that reads 0 falling through half swing. The disturb bench (``benches/disturb.sp``) runs the same stimulus to the end of the write-back cycle. margin_mv is the least difference between the storage nodes of the two half-selected cells of row 0 while WWL is high, taken as the storing-high node less the storing-low node, and wbl_high_mv is the lower weak-high bitline of the two columns as WWL starts to fall.

``tests/test_half_select.tcl`` runs the bench at tt_27 on the extraction with the data straight and swapped, and with column 0 selected and written with its inverse while column 1 is half-selected, which must change column 0 and leave column 1. On the schematic it holds VDDWB at VSS through the cycle to check that a flipped cell is counted (one flip at tt_27 and two at tt_125), runs the disturb bench at ss_m40 with the data both ways round, and checks that a deck without the array, or with the port list from before VDDWB, fails and prints no count.

The table gives both benches on the RC extraction without mismatch at 1.0 V, from ``signoff sim signoff/local_array.toml half_select --samples 0`` and the same for ``disturb``, with the benches of revision 4cf19ed. The CI run at that revision gave the same half_select figures.

.. list-table::
   :header-rows: 1
   :widths: 16 12 21 21 30

   * - Corner
     - flips
     - readback_ns
     - margin_mv
     - wbl_high_mv
   * - tt_m40
     - 0
     - 4.231
     - 947.6
     - 386.3
   * - tt_27
     - 0
     - 4.129
     - 959.5
     - 447.4
   * - tt_125
     - 0
     - 4.102
     - 969.9
     - 528.5
   * - ss_m40
     - 0
     - 6.634
     - 959.0
     - 337.8
   * - ss_27
     - 0
     - 6.234
     - 968.8
     - 396.1
   * - ss_125
     - 0
     - 5.917
     - 977.3
     - 471.9
   * - ff_m40
     - 0
     - 2.933
     - 941.6
     - 439.5
   * - ff_27
     - 0
     - 2.945
     - 954.7
     - 504.6
   * - ff_125
     - 0
     - 2.991
     - 966.0
     - 594.6
   * - sf_m40
     - 0
     - 3.843
     - 912.7
     - 445.0
   * - sf_27
     - 0
     - 3.599
     - 941.5
     - 507.8
   * - sf_125
     - 0
     - 3.485
     - 957.5
     - 587.9
   * - fs_m40
     - 0
     - 6.196
     - 980.5
     - 325.0
   * - fs_27
     - 0
     - 5.788
     - 981.7
     - 386.0
   * - fs_125
     - 0
     - 5.520
     - 985.3
     - 469.4

The least disturb margin is 912.7 mV at sf_m40, where the fast nMOS access pulls hardest against the slow pMOS pull-up of the cell. The weak WBL level runs from 325.0 mV at fs_m40 to 594.6 mV at ff_125. In the CI run at revision 4cf19ed, every one of the 600 mismatch samples of the half_select row read back with 0 flips, and the slowest read-back was 7.99 ns at ss_m40. Over the 40 samples of the half_select_sigma row, the disturb margin at sf_m40 had a mean of 843.7 mV, a standard deviation of 77.5 mV (sigma over mean 0.092) and a least value of 599.6 mV. At ss_m40 the mean was 942.5 mV and the standard deviation 27.0 mV (0.029), with a least value of 818.4 mV.

The weak WBL level as WWL rises, 2 ns after DRN falls, is lower than at WWL falling: about 0.23 V at ss_m40 and 0.32 V at sf_m40 on the extraction, against the 0.39 V that the architecture assumed at sf_m40. LE crosses half swing 0.4 ns to 0.75 ns after DRN falls.
