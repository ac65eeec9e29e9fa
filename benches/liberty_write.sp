* Liberty setup and hold of WD to the fall of WWL on the 16x8 array, in the block's write cycle
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* The WWL pulse of the written row, RWL high on that row alone, the WD edge of the selected
* column, and CLE high in that column alone; each try alters the two pulses
.include stimulus.inc

* The written row and the RBLs that read it, with the other rows in a checkerboard
.include state.inc

* A write cycle of one column: the RWL of the written row reads it, so that the seven other
* columns write back their own data, with DRN and EQ low and the RBL precharge off from the start
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ cle0 cle1 cle2 cle3 cle4 cle5 cle6 cle7 low low high low
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
+ vddwb vdd 0 local_array_16x8

* GRBL precharge of the level above stays on, from its own supply
vglobal global 0 {vdd}
rgrbl0 grbl0 global 10k
rgrbl1 grbl1 global 10k
rgrbl2 grbl2 global 10k
rgrbl3 grbl3 global 10k
rgrbl4 grbl4 global 10k
rgrbl5 grbl5 global 10k
rgrbl6 grbl6 global 10k
rgrbl7 grbl7 global 10k

.include measures.inc
