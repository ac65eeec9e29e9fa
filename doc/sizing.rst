Bitcell sizing
==============

The bitcell keeps the start sizes of the architecture: 0.42/0.15 um pull-downs, 0.84/0.15 um write access, 0.42/0.15 um read devices in nfet_01v8_lvt, and 0.42 um wide pull-ups 0.25 um long. The pull-up length is the one size that the benches had to decide, because it trades the write margin against the half-select disturb.

Pull-up length
--------------

A longer pull-up is weaker, so the write access overpowers it more easily. That raises the write margin where it is lowest, at fs and cold, where the nMOS access is slow and the pMOS fast. The same weakness lets a half-selected cell's access pull a stored 1 toward the low WBL level of the low-swing write-back, which is worst at sf and cold.

The table below sweeps the length over the drawn tile, with each variant drawn by the Magic procedures, extracted with RC parasitics and measured by the bitcell bench. You can repeat it with ``make study-pullup``.

.. include:: generated/pullup_sweep.rst

The write margin at fs_m40 rises from 173.6 mV at 0.15 um to 246.5 mV at 0.30 um, and its mean minus three sigma over 40 mismatch samples from 101.3 mV to 187.1 mV. At 0.20 um that mismatch figure is 143.3 mV, under the 150 mV of the write_margin_mismatch row. At 0.25 um it is 174.5 mV. The nominal hold SNM stays above 320 mV at every length. It falls with length at sf_m40, from 366.7 mV to 326.2 mV, and rises at fs_m40.

The half-select side of the trade is measured on the extracted 16x2 array. ``make study-pullup_array`` draws the array with each pull-up length, extracts it and runs the disturb bench at sf_m40 and ss_m40 without mismatch.

.. include:: generated/pullup_array_sweep.rst

At sf_m40 the disturb margin falls from 923.2 mV at 0.15 um to 912.7 mV at 0.25 um and 819.3 mV at 0.30 um, while at ss_m40 it stays between 957.7 mV and 965.6 mV. The weak WBL level does not depend on the bitcell and stays at 445 mV at sf_m40 and 338 mV at ss_m40. The longer pull-up lets the half-selected cell's Q sag further toward that level, as the latch-only table of the architecture predicted, but every length keeps more than 810 mV of margin, because the LSBD has raised WBL before WWL rises.

The final length is 0.25 um. It is the shortest length in the sweep whose write margin holds 150 mV at mean minus three sigma at fs_m40. The step to 0.30 um would add 13 mV of nominal write margin and cost about 93 mV of disturb margin at sf_m40.

Write access width
------------------

The write_access_narrowed fault narrows both write access devices until the write margin falls under 150 mV at one corner at least. The sweep below, made with ``make study-access``, sets its width. The kit's models stop at 0.42 um for a 0.15 um nfet_01v8, and 0.42 um is the only width in the sweep under 150 mV at fs_m40, so the fault uses 0.42 um. The nominal width keeps 233.5 mV at fs_m40.

.. include:: generated/access_sweep.rst

LSBD pull-up strength
---------------------

The LSBD's pull-ups raise the weak-high write bitline of a half-selected column. You may want to shrink them for energy, so the sweep below weakens all four pull-ups of both columns together, from the drawn 1.68/0.15 um down to chains of 0.42/20 um devices in series, because the kit's low-Vt nMOS has no model past L = 20.2 um at W = 0.42 um. It runs the half_select and disturb benches on the schematic of local_array_16x2 at ss_m40 and sf_m40, where the disturb is worst. You can repeat it with ``make study-lsbd``.

.. include:: generated/lsbd_sweep.rst

No pull-up in the sweep flips a half-selected cell. The disturb margin falls from 964.3 mV at ss_m40 and 930.9 mV at sf_m40 with the drawn pull-ups to 57.3 mV and 68.9 mV at 0.42/20 um, and stays between 35 mV and 80 mV for the chains. The cell disturbed most is the half-selected one storing 1. The LSBD pulls its WBLN to VSS through the pull-down that RDB opens, and only the pull-up raises its WBL. With a weak pull-up Q follows WBL down through the access while QB stays at VSS with WBLN. At sf_m40 with 0.42/20 um pull-ups on the schematic, Q is at 146 mV and QB at 0 mV when WWL starts to fall, and WBL is at 150 mV. The pull-up can only raise WBL above WBLN, so the bitlines never write the opposite value, and the cell regenerates to its stored value when WWL falls. A half-selected cell flips only when the bitline beside its low node is driven higher than the other, and a pull-up that is too weak can't do that.

The runs below confirm this. The schematic runs were made at revision 659c496, and the others at revision 7b64b10, whose array and benches are the same. The drawn rows apply the patch of the lsbd_pullup_shrunk fault to a clean clone, with ``lsbd_up_l`` and the netlist set to the length shown.

.. list-table::
   :header-rows: 1
   :widths: 34 26 14 26

   * - Pull-ups
     - Run
     - flips
     - Least margin_mv
   * - 0.42/20 um, 2*0.42/20 um and 3*0.42/20 um, schematic
     - ``signoff sim signoff/study_lsbd.toml half_select disturb --schematic`` at the 15 corners
     - 0 at every corner
     - 35.4 mV at sf_m40 (2*0.42/20 um)
   * - 0.42/20 um, schematic, 40 mismatch samples
     - the same with ``--corner ss_27,sf_m40 --samples 40``
     - 0 in all 80 samples
     -
   * - 0.42/12 um to 0.42/20 um and 2*0.42/20 um, extraction with the pull-up lines replaced
     - ngspice on copies of the run folders of ``signoff sim signoff/local_array.toml half_select disturb --samples 0`` at the 15 corners (0.42/12 um and 0.42/16 um at ss_m40 and sf_m40 only)
     - 0 at every corner
     - 37.5 mV at ss_27 (0.42/20 um)
   * - 0.42/16 um, drawn
     - ``signoff sim signoff/local_array.toml half_select disturb --corner ss_m40,sf_m40,ss_27`` on a patched copy with ``lsbd_up_l 16``
     - 0
     - 29.2 mV at ss_27
   * - 0.42/20 um, drawn (the lsbd_pullup_shrunk fault)
     - the same at the 15 corners on a patched copy
     - 0 at every corner
     - 20.5 mV at ss_27

The weakest pull-up with zero flips is therefore 3*0.42/20 um on the schematic and 0.42/20 um drawn, at ss_m40, sf_m40 and every other corner, and no pull-up that flips was found. The drawn W/L of 11.2 is 1600 times that of 3*0.42/20 um (an L of 60 um), so the LSBD's strength margin in this sense is more than 1600. Weakening the pull-up slows the read-back that follows the write-back instead. With the drawn 0.42/20 um pull-ups readback_ns at sf_m40 grows from 3.86 ns to 9.29 ns, and at ss_m40 from 6.68 ns to 9.09 ns. The nodes that cause this were not probed.

Write driver pull-up
--------------------

The write driver is a pair of tristate inverters, and its pull-up on each line is a stack of two pMOS, the enable gated by WEB and the data gated by WDB or WD. It must lift the selected column's high write bitline to at least half the supply before WWL falls, at every corner at 1.0 V and 0.9 V. With the first stack, two pfet_01v8 0.84/0.15 um, it did not. At sf_m40 the line reached only 135 mV by WWL fall, and at 0.9 V it stayed at VSS, so the written cell took its value only by regenerating after WWL had fallen.

The sweeps below replace the eight pull-up devices of both columns in copies of the run folders of the write bench (``benches/write.sp``) on the RC extraction of local_array_16x2, and run ngspice on them. The level is the lower of the two writes' high lines where WWL falls through half swing, and write_ns the slower write (local array page, Write bench). A dash is a write that had not completed by the end of the run. The first sweep was made on the extraction of revision 2e1335e, whose driver is the old stack.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Pull-up stack (W/L um)
     - tt_27 1.0 V
     - ss_m40 1.0 V
     - sf_m40 1.0 V
     - fs_m40 1.0 V
     - tt_27 0.9 V
     - ss_m40 0.9 V
     - sf_m40 0.9 V
     - fs_m40 0.9 V
   * - pfet_01v8 0.84/0.15, level (mV)
     - 993
     - 290
     - 135
     - 972
     - 726
     - 20
     - -10
     - 234
   * - write_ns
     - 1.38
     - 10.51
     - 16.79
     - 2.37
     - 3.69
     - 52.85
     - ``-``
     - 10.23
   * - pfet_01v8 1.68/0.15, level (mV)
     - 995
     - 379
     - 204
     - 994
     - 881
     - 15
     - -6
     - 174
   * - write_ns
     - 1.00
     - 9.22
     - 14.99
     - 2.41
     - 3.08
     - 53.33
     - ``-``
     - 10.64
   * - pfet_01v8_lvt 0.84/0.35, level (mV)
     - 995
     - 962
     - 992
     - 995
     - 892
     - 682
     - 818
     - 877
   * - write_ns
     - 0.75
     - 4.39
     - 7.62
     - 1.42
     - 1.98
     - 14.48
     - ``-``
     - 6.36
   * - pfet_01v8_lvt 1.26/0.35, level (mV)
     - 995
     - 969
     - 993
     - 995
     - 895
     - 840
     - 890
     - 888
   * - write_ns
     - 0.74
     - 4.08
     - 7.16
     - 1.36
     - 1.95
     - 14.23
     - ``-``
     - 6.36
   * - pfet_01v8_lvt 1.68/0.35, level (mV)
     - 995
     - 974
     - 993
     - 996
     - 896
     - 881
     - 895
     - 891
   * - write_ns
     - 0.73
     - 4.03
     - 6.96
     - 1.34
     - 1.94
     - 14.12
     - ``-``
     - 6.36

Low-Vt pMOS lift the line past half the supply everywhere, and a wider standard stack does not. A wider low-Vt stack changes write_ns little, because the write is then limited by the cell (local array page, Write bench).

The 0.84/0.35 um low-Vt stack was drawn first, checked clean in DRC and LVS and not committed, and ``signoff sim signoff/local_array.toml half_select energy --samples 0`` on its extraction showed its cost. wbl_ratio rose to 0.654 at fs_125 and 0.566 at ff_125, over the 0.5 of the wbl_energy_ratio row, against 0.260 and 0.343 with the old stack. In a half-selected column both drivers are off with WEB at VDDWB. The rise only at the hot corners, and its fall with the pMOS length in the sweep below, point to the off-state leakage of the low-Vt pMOS from VDDWB onto the write bitlines. That current was not measured on its own. The second sweep therefore trades the level at the cold corners against the energy at the hot ones, again with the pull-up lines replaced, this time in the run folders of that drawn 0.84/0.35 um stack.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Low-Vt stack (W/L um)
     - level, ss_m40 0.9 V (mV)
     - level, sf_m40 0.9 V (mV)
     - wbl_ratio fs_125
     - wbl_ratio ff_125
     - wbl_ratio sf_125
   * - 0.84/0.35
     - 684
     - 821
     - 0.654
     - 0.566
     -
   * - 1.26/0.42
     - 667
     - 821
     - 0.518
     - 0.476
     - 0.403
   * - 0.84/0.5
     - 323
     - 400
     - 0.378
     - 0.400
     -
   * - 1.26/0.5
     - 476
     - 625
     - 0.410
     - 0.415
     - 0.402
   * - 1.68/0.5
     - 565
     - 766
     - 0.422
     - 0.423
     - 0.402
   * - 0.84/0.7
     - 171
     - 214
     - 0.304
     - 0.362
     -
   * - 1.68/0.7
     - 267
     - 408
     - 0.319
     - 0.374
     - 0.400
   * - 0.84/1.0
     - 92
     - 123
     - 0.280
     - 0.353
     -

The drawn stack is two pfet_01v8_lvt 1.68/0.5 um, the only size in the sweep that keeps the level above 450 mV at both cold points with 0.9 V and wbl_ratio under 0.5 at every hot corner. Its p band is twice as wide, so the driver row and every array grow by 0.84 um in height, and local_array_16x2 from 1125.5 um2 to 1134.4 um2. With it drawn (revision 5e367f1), the write bench gives a level of at least 548 mV at every corner at both supplies, the least at ss_m40 with 0.9 V. The sizes are ``driver_pw`` and ``driver_pl`` in ``lib/build.tcl`` and the pMOS lines of ``cells/write_driver.spice``. The full-swing peer uses the same driver.

Write driver pull-down
----------------------

The pull-down of the write driver on each line is a stack of two nMOS, the enable gated by WE and the data gated by WD or WDB. In the low-swing array the low line of the selected column starts near VSS, so the stack carries little current there. The full-swing peer uses the same driver with EN in place of WE, and there both write bitlines of every column start at VDDWB. The stack must discharge the low line of each column before the written cell can flip. With the first stack, two nfet_01v8 0.84/0.15 um, peer_pattern read back 5 bits wrong at fs_m40 with 0.9 V (peer page, Write drivers at fs_m40 with 0.9 V).

The sweep below replaced the 32 pull-down lines of peer_array_16x8 in copies of the fs_m40 run folder of ``signoff sim signoff/local_array.toml peer_pattern --corner fs_m40 --at vdd=0.9`` at revision 517d4b7, with the device type and width changed and the drawn junction areas kept. The corner's model lines, temperature and supply were changed for the other points. Each copy ran the whole pattern, and ``tools/pattern.tcl`` judged it. The crossing points were fs_m40, ss_m40, sf_m40, ff_125, fs_125 and sf_125 with 0.9 V, and fs_m40 and sf_m40 with 1.0 V. Besides the errors, the table gives two figures taken from each run's storage nodes and write bitlines as WWL starts to fall in each write cycle:

- the written gap, the least difference between the written cell's Q and QB over the eight writes, signed by the written value, so that a write that has not yet flipped the cell is negative;
- the highest low bitline, the highest of the eight write bitlines that the driver pulls down in the written columns.

A scratch script that is not part of the project read both figures from each run's ``pattern_hold.txt``. For the first stack at fs_m40 it gives a written gap of -207.1 mV for cell 0 of column 0, against -214 mV (Q at 0.156 V, QB at 0.370 V) at the same instant in a separate run of the first cycle alone with a 0.05 ns step (peer page, Write drivers at fs_m40 with 0.9 V).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Pull-down nMOS (W/L um)
     - Errors at the eight points
     - Written gap, fs_m40 0.9 V (mV)
     - Written gap, ss_m40 0.9 V (mV)
     - Highest low bitline, fs_m40 0.9 V (mV)
     - Highest low bitline, fs_125 0.9 V (mV)
   * - nfet_01v8 0.84/0.15, the first stack
     - 5 at fs_m40 0.9 V, 0 elsewhere
     - -207.1
     - 258.4
     - 72.1
     - 15.9
   * - nfet_01v8 1.26/0.15
     - 0
     - 800.9
     - 301.2
     - 1.5
     - 9.9
   * - nfet_01v8 1.68/0.15
     - 0
     - 893.0
     - 324.1
     - 0.5
     - 8.0
   * - nfet_01v8_lvt 0.42/0.15
     - 0
     - 141.7
     - 262.9
     - 41.7
     - 35.6
   * - nfet_01v8_lvt 0.84/0.15
     - 0
     - 893.8
     - 322.9
     - -0.1
     - 11.5

At the other six points every variant writes every cell, with a written gap of at least 363.9 mV. A DC operating point of the stack alone, both gates at 0.9 V and 0.45 V across it at -40 C, gives the same order: at fs the stack of two nfet_01v8 1.68/0.15 um carries 9.3 uA, about as much as the low-Vt stack of the drawn size (peer page, Write drivers at fs_m40 with 0.9 V, has the currents of both 0.84/0.15 um stacks).

The drawn pull-down is two nfet_01v8_lvt 0.84/0.15 um, on each line. It gives the margin of the doubled standard stack at the same size, so the driver row keeps its height, the arrays keep their area and the bitlines carry no more junction. Off at ff_125, with 0.9 V across it, the low-Vt stack leaks 0.12 nA, against 0.014 nA for the standard one, which is small against the LSBD that holds a half-selected line. The driver is drawn with ``strip::devices`` of kind ``lvt`` in ``lib/write_driver.tcl``, and the nMOS lines of ``cells/write_driver.spice`` name nfet_01v8_lvt. Only ``write_driver.mag`` changed among the files that ``make`` writes into ``build/mag``, with the timestamps removed, and the five cells stay clean in DRC and match in LVS (``signoff run signoff/local_array.toml --only drawn``).

With the low-Vt pull-down drawn, ``.ci/run`` on a clean clone of revision 80783e5 gave the same figure as on a clean clone of revision 4b96cd4 for every value of the rows hold_snm, write_margin, half_select, half_select_corners, pattern, peer_pattern, half_select_low_supply, the area rows and the bitcell's mismatch rows. The other rows moved as follows:

- write_time is shorter at 29 of its 30 points, for example 14.826 ns to 14.739 ns at ss_m40 with 0.9 V and 1.599 ns to 0.855 ns at fs_125 with 0.9 V. At sf_m40 with 0.9 V it is still the lower bound 17.95 ns.
- wbl_ratio is lower at 14 of the 15 corners, 0.4251 to 0.4207 at ff_125 and 0.4247 to 0.4173 at fs_125. At ss_m40 it rose from 0.244791 to 0.244846.
- read_access is 5.7 ps longer at sf_27 (3.612 ns to 3.618 ns) and 2.0 ps longer at sf_125, and within 0.1 ps elsewhere. read1_margin at ff_125 went from 418.04 mV to 417.99 mV. The read bench at sf_27 gives the same 5.7 ps with ``reltol=1e-4``. With the enable-gated nMOS of both stacks made standard again in a copy of the run folder, 5.1 ps of it goes away, and with all four nMOS standard the access time is that of revision 4b96cd4 to the last digit. The path by which the driver's stacks, which are off in a read, slow it was not found.
- half_select_sigma went from 0.0132 to 0.0228 at sf_m40 and from 0.0108 to 0.0168 at ss_m40, over the 40 samples of CI, against a limit of 0.25.

The last change is at least partly a change of draws. In the kit's mismatch models a sample's draw for one device can depend on the other devices of the netlist. In a deck of two nfet_01v8 and one pfet_01v8, making the first nMOS low-Vt changed the current of the second nMOS under the same seed, so a sample of the array can draw new mismatch for the nMOS of its cells. ``signoff sim signoff/local_array.toml disturb --corner sf_m40 --samples 300`` on both revisions gives:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Revision
     - Mean margin (mV)
     - Sigma (mV)
     - Sigma/mean
     - Three least margins (mV)
   * - 517d4b7, standard pull-down
     - 946.2
     - 14.0
     - 0.0148
     - 868.1, 869.8, 875.7
   * - 80783e5, low-Vt pull-down
     - 946.6
     - 16.2
     - 0.0171
     - 819.5, 842.6, 857.1

The means agree within 0.4 mV, and without the three least samples the sigmas are 11.9 mV and 12.1 mV. Both sets have six samples under 900 mV. The difference lies in the few least samples. The two least samples of revision 80783e5 (819.5 mV and 842.6 mV) gave 963.8 mV and 956.3 mV when their eight pull-down lines were made standard again in a copy of the run folder, and two of the three least of revision 517d4b7 (869.8 mV and 875.7 mV) gave 952.4 mV and 964.4 mV when theirs were made low-Vt. Each swap therefore redraws the sample, so a sample-by-sample comparison of the two designs was not possible, and a real widening of the tail by the low-Vt devices is not excluded by these runs.

Column logic NOR pull-ups
-------------------------

The LSBD of a half-selected column starts when LE = NOR(CLE, DRN) rises, and WWL rises 2 ns after DRN falls. With the NOR's series pfet_01v8_lvt at 1.68/0.35 um, LE was at only 0.76 V when WWL rose at sf_m40 with 0.9 V, and the half_select bench read back a flip at ss_m40 and at sf_m40 with 0.9 V (local array page, Column logic). One wider size was tried, first on copies of the extraction's run folders of the half_select and disturb benches with the four pMOS of LE replaced, and then drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - NOR pMOS (W/L um)
     - flips ss_m40 0.9 V
     - flips sf_m40 0.9 V
     - margin ss_m40 0.9 V (mV)
     - margin sf_m40 0.9 V (mV)
     - margin ss_m40 1.0 V (mV)
     - margin sf_m40 1.0 V (mV)
   * - 1.68/0.35, drawn (revision a38dd54)
     - 1
     - 1
     - 690.8
     - 481.1
     -
     -
   * - 3.36/0.35 for LE only, lines replaced
     - 0
     - 0
     - 853.1
     - 848.7
     - 977.3
     - 951.5
   * - 3.36/0.35 for LE and WE, drawn (revision 9142d69)
     - 0
     - 0
     - 849.5
     - 844.2
     - 977.2
     - 950.5

The drawn rows widen the p band of both NOR rows, so WE and the CLEB and WEB inverters that share those rows are 3.36 um wide too. The column logic grows by 3.36 um in height, local_array_16x2 from 105.85 um to 109.21 um tall, and its area with the ring from 1134.4 um2 to 1169.9 um2. The nor_pullup_narrow fault draws the rows back at 1.68 um, and the half_select_low_supply row must catch it.
