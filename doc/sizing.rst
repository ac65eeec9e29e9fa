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
