write_time, attempt 1: the write driver's pull-up
=================================================

The write driver's pull-up stack was swept on the RC extraction of local_array_16x2, with the eight pull-up devices of both columns replaced in copies of the write bench's run folders and ngspice run on them (sizing report, Write driver pull-up). The first sweep started from the extraction of revision 2e1335e with two pfet_01v8 0.84/0.15 um, and the second from that of the first low-Vt stack, 0.84/0.35 um, drawn and not committed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Pull-up stack (W/L um)
     - write_ns tt_m40 0.9 V
     - write_ns ss_m40 0.9 V
     - write_ns sf_m40 0.9 V
     - lowest high line at WWL fall, ss_m40 0.9 V (mV)
   * - pfet_01v8 0.84/0.15
     - not run
     - not completed
     - not completed
     - 20
   * - pfet_01v8 1.68/0.15
     - not run
     - not completed
     - not completed
     - 15
   * - pfet_01v8_lvt 0.84/0.35
     - 10.88
     - 14.48
     - not completed
     - 682
   * - pfet_01v8_lvt 1.68/0.35
     - not run
     - 14.12
     - not completed
     - 881
   * - pfet_01v8_lvt 1.68/0.5, drawn (revision 9142d69)
     - 10.88
     - 14.83
     - not completed
     - 588

Every low-Vt stack lifts the selected line past half the supply before WWL falls, and the write still misses the 10 ns pulse at the cold corners with 0.9 V. The tt_m40 figure of the 0.84/0.35 um stack comes from ``signoff sim signoff/local_array.toml write --at vdd=1.0,0.9`` on its extraction. A stronger driver does not shorten these writes, because the new high node must be raised past half the supply by the cell's own pull-up (local array page, Write bench).
