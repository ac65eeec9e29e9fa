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
