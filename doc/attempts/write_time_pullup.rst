write_time, attempt 3: the bitcell's pull-ups
=============================================

The 72 bitcell pull-ups of local_array_16x2 (pfet_01v8 0.42/0.25 um, in the 32 cells and the 4 dummy cells) were replaced in copies of the write bench's run folders on the extraction of the first low-Vt driver (0.84/0.35 um), and the two pull-ups of the bitcell tile in copies of the bitcell bench's run folders of ``signoff sim signoff/local_array.toml bitcell --corner fs_m40 --samples 40``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 18 18

   * - Pull-up (W/L um)
     - write_ns tt_m40 0.9 V
     - write_ns ss_m40 0.9 V
     - write_ns sf_m40 0.9 V
     - write margin fs_m40 (mV)
     - write margin fs_m40, mean - 3 sigma (mV)
   * - pfet_01v8 0.42/0.25, drawn
     - 10.88
     - 14.33
     - not completed
     - 233.5
     - 174.5
   * - pfet_01v8 0.42/0.15
     - 2.60
     - 8.58
     - 11.42
     - 173.6
     - 101.3
   * - pfet_01v8_lvt 0.42/0.35
     - 2.55
     - 6.95
     - 1.68
     - 144.6
     - 57.7
   * - pfet_01v8_lvt 0.42/0.5
     - 1.78
     - 4.58
     - 2.61
     - 154.6
     - 72.9

The write margin without mismatch of the two low-Vt pull-ups comes from the bitcell bench at fs_m40 on copies of the tile's run folders. The 0.42/0.15 um figures of the write margin come from the pull-up length sweep of the sizing report (revision a69ae02). Every pull-up that shortens the write at -40 C and 0.9 V takes the write margin at fs_m40 under the 150 mV of the write_margin_mismatch row at mean minus three sigma, and the low-Vt 0.42/0.35 um pull-up under the 150 mV of the binding write_margin row. The low-Vt 0.42/0.5 um pull-up also takes the hold SNM at fs_m40 to 142.2 mV at mean minus three sigma, under the 150 mV of hold_snm_mismatch.
