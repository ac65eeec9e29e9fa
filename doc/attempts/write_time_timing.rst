write_time, attempt 2: the enable path and the write-back timing
================================================================

Two changes that start the write earlier relative to WWL were tried at the cold corners with 0.9 V.

The column logic's NOR pull-ups were drawn at 3.36 um in place of 1.68 um (revision 9142d69), so that WE and WEB enable the write driver sooner after DRN falls. ``signoff sim signoff/local_array.toml write --at vdd=1.0,0.9`` gave write_ns of 10.88 ns at tt_m40 and 14.83 ns at ss_m40 with 0.9 V, against 10.96 ns and 14.90 ns with the narrower pull-ups (revision 5e367f1), and the writes at sf_m40 still did not complete within their cycle.

WWL was moved on copies of the write bench's run folders on an extraction whose array was that of revision 5e367f1, by editing the cycle parameters of ``run.sp``. The figures are ngspice's own measures of the two writes, in ns.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cycle
     - ss_m40 0.9 V, first write
     - ss_m40 0.9 V, second write
     - sf_m40 0.9 V, first write
     - sf_m40 0.9 V, second write
   * - WWL from 22 ns to 32 ns (the architecture's)
     - 14.90
     - 14.66
     - 25.26
     - not completed
   * - WWL from 24 ns to 32 ns
     - 12.95
     - 12.71
     - 23.54
     - not completed
   * - WWL from 26 ns to 32 ns
     - 11.00
     - 10.90
     - 21.71
     - not completed
   * - WWL from 24 ns to 34 ns, DRN rising at 36 ns, RWL falling at 37 ns, EQ rising at 38 ns
     - 14.08
     - 13.99
     - 24.96
     - not completed

Each of these writes is longer than its WWL pulse, and the second write at sf_m40 never completes in any timing.
