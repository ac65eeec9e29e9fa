Monte Carlo of the bitcell
==========================

The hold SNM and the write margin of the bitcell must keep 150 mV at their mean minus three sigma over local mismatch at tt_27, fs_m40 and ff_125. These are the stretch rows hold_snm_mismatch and write_margin_mismatch of the specification, and CI takes 40 samples at each of those corners. ``make mc`` runs the same bitcell bench on the extracted tile with 300 samples at the same corners, so that the sigma behind each figure rests on more samples than CI can afford.

Running it
----------

``make mc`` reads the corners from the two mismatch rows, runs ``signoff sim`` on the bitcell bench with ``--samples 300`` into ``build/mc``, and writes the table below. You can set the cores with ``CORES=N``, which is 4 by default. The 903 ngspice runs took about 7 minutes of wall time and 28 core-minutes on 4 cores. If you change only the report, ``tclsh tools/bitcell_runs.tcl mc --report-only`` writes the table again from the runs in ``build/mc``.

Method
------

signoff draws every sample with a fixed seed. Sample n runs ngspice with ``.option seed=n``, so the 300 samples use the seeds 1 to 300, and samples 1 to 40 are exactly the samples of CI. The three corners use the same seeds. Each sample loads the ``_mm`` section of the kit's combined model library for its process (``tt_mm``, ``fs_mm`` or ``ff_mm``). That section sets MC_MM_SWITCH=1 and MC_PR_SWITCH=0, so every device takes its own local mismatch on top of the process corner, and no global process spread is added.

A sample's draw for one device can depend on the other devices of the netlist. A change of device type in a netlist can therefore draw new mismatch for other devices under the same seed, and figures of two revisions are comparable only as statistics, not sample by sample (sizing report, Write driver pull-down).

The report reads both figures of every sample from the output of the bench's post script. Sigma is the sample standard deviation (n - 1), which is also what signoff takes for its 3sigma statistic. The report checks each mean minus three sigma against the figure that signoff wrote for the same samples, and it stops on any difference, on a missing sample and on a figure it cannot read.

Results
-------

.. include:: generated/mc.rst

No stretch row is missed at 300 samples. Every figure meets 150 mV at every corner. The closest is the write margin at fs_m40, at 165.4 mV, which is 15.4 mV above the limit.

The last column repeats the statistics over samples 1 to 40 alone. It equals the CI figures of ``make test`` at revision 85b34d9 to the 0.1 mV shown: hold SNM 345.6, 307.7 and 340.4 mV, and write margin 269.6, 174.5 and 273.3 mV, at tt_27, fs_m40 and ff_125. With 300 samples the write margin falls by 9 to 10 mV at every corner, because its sigma rises from 16.7 to 17.5 mV over the first 40 samples to 19.3 to 20.0 mV over all 300. The hold SNM moves by less than 8 mV, down at fs_m40 and up at the other two corners.
