* Second simulation of one Liberty constraint: WD[7] against the fall of WWL[15]
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* WWL[15] pulse and the WD[7] edge
.include stimulus.inc

* Row 15 and the RBLs that read it, with the other rows in a checkerboard
.include state.inc

* A write cycle of column 7 alone: RWL[15] reads the row, so that the seven other columns write
* back their own data, with the drivers enabled and the equalizer off from the start
xdut low low low low low low low low low low low low low low low wwl15
+ low low low low low low low low low low low low low low low high
+ low low low low low low low high low low high low
+ low low low low low low low wd7 grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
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
