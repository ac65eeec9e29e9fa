Bitcell static characterisation
===============================

The bitcell tile is measured by three separate DC methods on its RC extraction, so that each figure has a second method to agree with. The butterfly of the bitcell bench gives the hold SNM as the largest square in the smaller lobe. The seevinck bench closes two tiles into a loop through voltage-controlled sources and sweeps a series noise voltage until the loop flips. The ncurve bench sweeps Q and records the current into it, in hold and with WWL high and both write bitlines at VDD. The README gives the definitions of each figure and the tolerance of each pair.

All figures below come from ``tests/test_agreement.tcl``, run by ``make test`` on the tree committed as 39f8b3c, at 1.0 V on the extracted tile without mismatch. That run held the N-curve at all three corners. The test now holds it at tt_27 and ss_m40 only, to keep the own tests within their 3 core-minutes of the CI budget, so the ff_125 rows of the N-curve tables are not repeated in CI. Every figure at tt_27 and ss_m40, and every SNM figure, came out the same in the CI run of ``.ci/run`` at revision 2d29539, after the Seevinck loop was clamped to the rails.

Hold SNM by two methods
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Butterfly (mV)
     - Seevinck loop (mV)
     - Difference (mV)
   * - tt_27
     - 439.650
     - 439.665
     - -0.015
   * - ss_m40
     - 453.842
     - 454.509
     - -0.667
   * - ff_125
     - 419.506
     - 419.508
     - -0.002

The butterfly curves are sampled every 1 mV, so the square can come out up to about 1 mV small where a lobe corner falls between samples. The Seevinck loop is resolved to 50 uV.

N-curve figures
---------------

.. list-table::
   :header-rows: 1

   * - Corner
     - SVNM (mV)
     - SINM (uA)
     - WTV (mV)
     - WTI (uA)
   * - tt_27
     - 471.936
     - 18.88113
     - 509.802
     - 0.19537
   * - ss_m40
     - 497.190
     - 8.21805
     - 494.278
     - 0.00949
   * - ff_125
     - 478.868
     - 30.44987
     - 505.029
     - 1.47902

Each figure was held against its second method in the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - SINM against the least flipping current
     - WTI against the least flipping current
     - SVNM against the butterfly crossings
     - WTV against the butterfly crossings
   * - tt_27
     - 18.88120 uA (0.000%)
     - 0.19537 uA (0.003%)
     - 471.903 mV (0.033 mV)
     - 509.816 mV (0.014 mV)
   * - ss_m40
     - 8.21805 uA (0.000%)
     - 0.00949 uA (0.002%)
     - 496.721 mV (0.469 mV)
     - 494.549 mV (0.271 mV)
   * - ff_125
     - 30.44990 uA (0.000%)
     - 1.47904 uA (0.001%)
     - 478.844 mV (0.024 mV)
     - 505.035 mV (0.006 mV)

Note that WTI is far below SINM at every corner, and only 9.5 nA at ss_m40. With WWL high and both write bitlines at VDD, the access on the QB side pulls QB up from VSS, so the pull-up of Q is only partly on, and the access of Q has almost no gate drive near VDD. The write curve therefore runs close to 0 A between the middle and the high crossing. The voltage margin WTV stays near 500 mV at all three corners. This is the condition of a half-selected cell on precharged write bitlines, the disturb that the write-back scheme of the reference paper mitigates (A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Energy Disturb Mitigation Scheme, Section 1). The array's own disturb figures come with its disturb bench.

Area
----

The area bench reads the bitcell's pitch from the built GDS of local_array_16x2, because the tile alone leaves out the 0.14 um gap between mirrored rows. ``taskset -c 6,7 signoff sim signoff/local_array.toml area -j 2`` printed a row pitch of 3.460 um, a column pitch of 3.890 um and the bitcell_area stretch row as 13.4594 um2, at revision 506521e, and the CI run at revision 2819a1f printed the same figure. This is the bitcell frame width of 3.89 um (the tile's 4.55 um less its 0.66 um tap strip) by the frame height of 3.32 um plus the gap, which ``tests/test_area.tcl`` checks against the hand calculation. The bitcell's own bounding box is 3.89 um by 3.32 um (12.9148 um2).
