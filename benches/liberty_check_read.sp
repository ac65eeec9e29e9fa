* Second simulation of one Liberty read arc: RWL[15] to GRBL[7]
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* RWL[15] ramp, and the table's load on GRBL[7], precharged by its start state
.include stimulus.inc
cgrbl7 grbl7 0 {load}

* Row 15 stores 0 in column 7 and every other cell of column 7 stores 1; RBL and GRBL start high
.include state.inc
.ic v(xdut.rbl7)={vdd} v(grbl7)={vdd}

* Precharges off and GRBL enabled from the start; write side idle
xdut low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low rwl15
+ low low low low low low low low high high high high
+ low low low low low low low low grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
+ vddwb vdd 0 local_array_16x8

* The other GRBLs read 1 and are held by the level above
vglobal global 0 {vdd}
rgrbl0 grbl0 global 10k
rgrbl1 grbl1 global 10k
rgrbl2 grbl2 global 10k
rgrbl3 grbl3 global 10k
rgrbl4 grbl4 global 10k
rgrbl5 grbl5 global 10k
rgrbl6 grbl6 global 10k

.include measures.inc
