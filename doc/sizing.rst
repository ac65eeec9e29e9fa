Bitcell sizing
==============

The bitcell keeps the start sizes of the architecture: 0.42/0.15 um pull-downs, 0.84/0.15 um write access, 0.42/0.15 um read devices in nfet_01v8_lvt, and 0.42 um wide pull-ups 0.25 um long. The pull-up length is the one size that the benches had to decide, because it trades the write margin against the half-select disturb.

Pull-up length
--------------

A longer pull-up is weaker, so the write access overpowers it more easily. That raises the write margin where it is lowest, at fs and cold, where the nMOS access is slow and the pMOS fast. The same weakness lets a half-selected cell's access pull a stored 1 toward the low WBL level of the low-swing write-back, which is worst at sf and cold.

The table below sweeps the length over the drawn tile, with each variant drawn by the Magic procedures, extracted with RC parasitics and measured by the bitcell bench. You can repeat it with ``make study-pullup``.

.. include:: generated/pullup_sweep.rst

The write margin at fs_m40 rises from 173.6 mV at 0.15 um to 246.5 mV at 0.30 um, and its mean minus three sigma over 40 mismatch samples from 101.3 mV to 187.1 mV. At 0.20 um that mismatch figure is 143.3 mV, under the 150 mV of the write_margin_mismatch row. At 0.25 um it is 174.5 mV. The nominal hold SNM stays above 320 mV at every length. It falls with length at sf_m40, from 366.7 mV to 326.2 mV, and rises at fs_m40.

The half-select side of the trade comes from the architecture's latch-only table until the 16x2 array runs its disturb bench. With the LSBD pull-ups in nfet_01v8_lvt the lowest Q of a half-selected cell storing 1 stayed at 0.87 V at sf_m40 for every length. With nfet_01v8 pull-ups it fell from 0.77 V at 0.20 um to 0.60 V at 0.25 um and 0.55 V at 0.30 um, so a weak high level lower than the one in that table costs more margin the longer the pull-up is.

The final length is 0.25 um. It is the shortest length in the sweep whose write margin holds 150 mV at mean minus three sigma at fs_m40. The step to 0.30 um would add 13 mV of nominal write margin, and it would cost half-select margin wherever the weak WBL level falls short of the lvt column of that table. The disturb margin of the 16x2 array at sf_m40 and ss_m40 for these lengths is added to this report with the array.

Write access width
------------------

The write_access_narrowed fault narrows both write access devices until the write margin falls under 150 mV at one corner at least. The sweep below, made with ``make study-access``, sets its width. The kit's models stop at 0.42 um for a 0.15 um nfet_01v8, and 0.42 um is the only width in the sweep under 150 mV at fs_m40, so the fault uses 0.42 um. The nominal width keeps 233.5 mV at fs_m40.

.. include:: generated/access_sweep.rst
