* Liberty setup and hold of WD to the fall of WWL on the 16x8 array
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Each window opens one row, and each column tries its own WD time against that row's WWL fall
.include stimulus.inc

* Start state of every cell and write bitline
.include state.inc

* Every column selected, drivers enabled and the equalizer off for the whole run; no read
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high low low low low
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
