Write bitline energy and disturb margin
=======================================

A half-selected column of local_array_16x2 writes its data back through the LSBD, whose low-Vt nMOS pull-ups lift one write bitline from the equalized level to a weak high level below VDDWB. A half-selected column of peer_array_16x2 pulls one precharged bitline to VSS and precharges it again. The low-swing array therefore draws less charge from VDDWB, and it pays with a lower level holding the half-selected cell. This page sets the two sides of that trade against each other at every corner.

The energy bench
----------------

``benches/energy.sp`` holds both arrays in one run, each on its own VDDWB source, so that wbl_ratio is the quotient of two figures from the same corner. It runs three write cycles of 40 ns with every column half-selected, on rows 0, 1 and 2, with the times of the architecture's write cycle. The cells start as a checkerboard, so each column writes back 0 and 1 in turn, and in the measured third cycle column 0 holds 0 and column 1 holds 1. The write bitlines start unequal (WBL at VDD and WBLN at VSS in column 0, the reverse in column 1), and the equalizer or the peer's precharge meets them while idle, so the third cycle starts from the steady equalized level.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - wbl_fj
     - energy drawn from VDDWB by local_array_16x2 over the third cycle, per column (charge times VDDWB, divided by 2)
   * - peer_wbl_fj
     - the same for peer_array_16x2
   * - wbl_ratio
     - wbl_fj over peer_wbl_fj, held by the wbl_energy_ratio stretch row to at most 0.5
   * - rise_mv, equalized_mv, weak_high_mv
     - the rising low-swing line of each column from DRN falling to just after DRN rises, its level as DRN falls, and its level after, each the mean of the two columns
   * - low_mv
     - the mean of the two low lines of the low-swing array after DRN rises

The window of the third cycle starts and ends 0.5 ns before a cycle's edges, so no edge is cut in two. The charge is the difference of ngspice's running integral of the supply current at the two ends. ngspice's own ``meas ... integ`` of the same current moved by 12% between print steps of 0.5 ns and 1 ns, and the running integral moved by at most 1.1% between steps of 0.1 ns, 0.5 ns, 1 ns and 2 ns at tt_27.

``signoff run`` runs the bench at the 15 corners without mismatch and prints the wbl_energy_ratio row.

Hand calculation
----------------

The peer swings one line of each column fully, so it draws about C times VDD squared a cycle. The low-swing array lifts one line of each column from the equalized level, so it draws about C times VDD times the rise. ``tools/wbl_energy.tcl`` works out both figures from the extracted netlists and the bench's rise_mv, and fails when the bench is more than 35% from either. For each line that the measured cycle charges (WBLN0 and WBL1 of the array, WBL0 and WBLN1 of the peer), C is the sum of the capacitors from any piece of the line to other nets, plus the zero-bias capacitance of every transistor source or drain on it. That capacitance is the bottom junction, the sidewall away from the gate, the sidewall along the gate and the gate overlap, with the kit's typical model values.

The devices carry about as much capacitance as the wiring, so the capacitors alone give half the bench's figure. ``tests/test_energy.tcl`` runs the bench at tt_27 on the extractions that ``make`` writes and holds it to the hand figures. It also holds the tool to synthetic cases: a bench figure 34% and 36% above and below the hand figure for each array, a figure doubled or halved, and broken logs and netlists. Until revision 649ed4a the test ran ss_m40 as well, which gave the last two columns of the table below. The spec check runs that corner, so the test no longer repeats it.

.. list-table:: Hand calculation against the bench (``tclsh tests/test_energy.tcl`` at revision 79d63d5)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_27, hand
     - tt_27, bench
     - ss_m40, hand
     - ss_m40, bench
   * - C of a charged line, array (fF)
     - 36.27
     -
     - 36.27
     -
   * - C of a charged line, peer (fF)
     - 30.17
     -
     - 30.17
     -
   * - wbl_fj
     - 8.75
     - 9.69 (+10.8%)
     - 6.72
     - 7.28 (+8.4%)
   * - peer_wbl_fj
     - 30.17
     - 30.10 (-0.2%)
     - 30.17
     - 30.50 (+1.1%)
   * - wbl_ratio
     - 0.290
     - 0.322
     - 0.223
     - 0.239

Of a charged line of the array, 16.6 fF is wiring and 19.7 fF lies in 24 sources and drains (18 write access devices, the LSBD, the write driver and the equalizer). Of a line of the peer, 14.3 fF is wiring and 15.9 fF lies in 21 sources and drains. The array's lines are longer, because they run 21.77 um through the LSBD and equalizer rows against 10.66 um in the peer. The bench's wbl_fj is about 10% above the hand figure. The hand figure leaves out the inner node of each LSBD pull-up stack, which VDDWB also charges, and the coupling between the lines. Neither was measured on its own.

Figures at every corner
-----------------------

The energy figures come from ``signoff sim signoff/local_array.toml energy -j 6`` at revision 79d63d5, and the disturb margin from ``signoff sim signoff/local_array.toml disturb --samples 0 -j 2`` at the same revision, both on the RC extractions and without mismatch. The margin is the least difference between the storage nodes of a half-selected cell while WWL is high, over both data values, in a cycle that starts from bitlines at VSS. The saving is 1 minus wbl_ratio.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 12 12 16 22

   * - Corner
     - wbl_fj
     - peer_wbl_fj
     - wbl_ratio
     - Saving
     - weak_high_mv
     - Disturb margin (mV)
   * - tt_m40
     - 8.37
     - 29.58
     - 0.283
     - 71.7%
     - 385
     - 969.0
   * - tt_27
     - 9.69
     - 30.10
     - 0.322
     - 67.8%
     - 448
     - 976.0
   * - tt_125
     - 11.53
     - 32.66
     - 0.353
     - 64.7%
     - 533
     - 982.3
   * - ss_m40
     - 7.28
     - 30.50
     - 0.239
     - 76.1%
     - 337
     - 972.5
   * - ss_27
     - 8.65
     - 31.17
     - 0.278
     - 72.2%
     - 397
     - 983.0
   * - ss_125
     - 10.47
     - 32.23
     - 0.325
     - 67.5%
     - 477
     - 982.0
   * - ff_m40
     - 9.09
     - 28.45
     - 0.319
     - 68.1%
     - 438
     - 963.5
   * - ff_27
     - 10.41
     - 29.41
     - 0.354
     - 64.6%
     - 505
     - 971.4
   * - ff_125
     - 12.88
     - 37.57
     - 0.343
     - 65.7%
     - 598
     - 978.5
   * - sf_m40
     - 8.35
     - 27.40
     - 0.305
     - 69.5%
     - 443
     - 944.6
   * - sf_27
     - 9.84
     - 28.02
     - 0.351
     - 64.9%
     - 508
     - 963.5
   * - sf_125
     - 11.59
     - 28.91
     - 0.401
     - 59.9%
     - 592
     - 973.2
   * - fs_m40
     - 8.31
     - 31.50
     - 0.264
     - 73.6%
     - 324
     - 989.9
   * - fs_27
     - 9.52
     - 33.28
     - 0.286
     - 71.4%
     - 387
     - 991.0
   * - fs_125
     - 11.93
     - 45.81
     - 0.260
     - 74.0%
     - 474
     - 991.6

At revision 8641238 every pMOS of the peer logic is low-Vt (peer page, Logic at low supply). The write driver and the precharge, whose draw from VDDWB the bench integrates, did not change. ``signoff sim signoff/local_array.toml energy -j 4`` at that revision gave wbl_fj within 0.8%, peer_wbl_fj within 0.4% and wbl_ratio within 0.003 of the table above at every corner, with the least wbl_ratio 0.238 at ss_m40 and the greatest 0.401 at sf_125, as before.

wbl_ratio runs from 0.239 at ss_m40 to 0.401 at sf_125, so the wbl_energy_ratio row is met at every corner.

The table predates the write path mends. Since revision 5e367f1 the write driver's pull-up stack is two pfet_01v8_lvt 1.68/0.5 um, and since revision 9142d69 LE rises earlier. In ``.ci/run`` on a clean clone of revision 97a387c, wbl_ratio runs from 0.245 at ss_m40 to 0.425 at ff_125, still under the row's 0.5. The rise is at the hot corners. At fs_125 wbl_fj is 21.60 fJ and peer_wbl_fj 50.87 fJ (0.425), and at ff_125 17.00 fJ and 39.98 fJ (0.425), against 11.93 fJ and 12.88 fJ for the low-swing array in the table. In a half-selected column both drivers are off, so the rise at the hot corners alone points to the low-Vt pMOS leaking from VDDWB onto the bitlines there. The first low-Vt stack, 0.84/0.35 um, took wbl_ratio to 0.654 at fs_125, and the drawn stack is longer and wider to trade that leakage against the level at the cold corners (sizing report, Write driver pull-up). At tt_27 wbl_fj is 9.89 fJ, within 2.5% of the table. The leakage current was not measured on its own. The fifteen runs took 545.5 s of one core in all, 36.6 s a run (median), with six runs side by side on the 8-core development machine.

The peer draws close to C times VDD squared except when hot: 37.6 fJ at ff_125 and 45.8 fJ at fs_125. Its drivers and precharge hold the high bitlines at VDDWB through the whole cycle, against the leakage of the cells' nMOS write access devices, which is largest at those corners. That leakage current was not measured on its own. The bitlines of the low-swing array float outside DRN, and the reference paper reports the same leakage saving for its floating bitlines (Section 2).

Against the reference paper
---------------------------

The 8T SRAM reference paper (A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Energy Disturb Mitigation Scheme, Section 2, Figs. 7 and 8) reports the write bitline energy saved by its LSBD against the conventional write-back at 0.5 V and room temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Process
     - Saving in the paper (25 C, 0.5 V)
     - Saving here (27 C, 1.0 V)
   * - FF
     - 37%
     - 64.6% (ff_27)
   * - CC (typical)
     - 60%
     - 67.8% (tt_27)
   * - SS
     - 79%
     - 72.2% (ss_27)

The saving grows toward the slow corner here as in the paper, but it moves by 7.6 points from FF to SS against 42 points there. The weak high level sits near VDDWB less the threshold of the low-Vt pull-up with body effect, so the saving follows that threshold. At 0.5 V the threshold takes most of the supply, so the shift by which a process corner moves it is a large part of the swing that remains. At 1.0 V the low-Vt pull-ups leave a weak level of 387 mV to 508 mV at 27 C. Between ss_27 and ff_27 the level moves by 108 mV, about a quarter of it, and the saving moves by 7.6 points with it. Temperature moves the level more than process does here (385 mV at tt_m40 against 533 mV at tt_125), since the threshold of the pull-up falls as it warms. The array's bitlines are also longer and more heavily loaded than the peer's (36.3 fF against 30.2 fF). With lines as light as the peer's, wbl_ratio would be about a sixth lower at every corner.

The disturb margin stays above 944 mV at every corner, and is least at sf_m40. The saving is least at sf_125 (59.9%), where the weak level is 592 mV. At ff_125 the level is higher still (598 mV), but the peer's leakage raises peer_wbl_fj there too.
