* Liberty read arcs of the 16x8 array
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Read wordline, RBL precharge, GRBL enable and GRBL precharge of each window
.include stimulus.inc

* GRBL loads of the table on columns 1, 3 and 5, precharged through switches between windows. A
* switch adds no capacitance, so that each load is exactly the table's. The columns between them
* read 1 and stay still, because a neighbour falling at the same time would speed the read.
.model precharge sw vt={vdd / 2} vh=0 ron=50 roff=1e12
cgrbl1 grbl1 0 {load0}
cgrbl3 grbl3 0 {load1}
cgrbl5 grbl5 0 {load2}
sgrbl1 vdd grbl1 gpre 0 precharge
sgrbl3 vdd grbl3 gpre 0 precharge
sgrbl5 vdd grbl5 gpre 0 precharge
cgrbl0 grbl0 0 {load1}
cgrbl2 grbl2 0 {load1}
cgrbl4 grbl4 0 {load1}
cgrbl6 grbl6 0 {load1}
cgrbl7 grbl7 0 {load1}

* Row 0 stores 0 in columns 1, 3 and 5 and 1 elsewhere, and the 15 other rows store 1, so that no other
* read stack helps the RBL down
.include state.inc
.ic v(grbl0)={vdd} v(grbl1)={vdd} v(grbl2)={vdd} v(grbl3)={vdd} v(grbl4)={vdd} v(grbl5)={vdd}
+ v(grbl6)={vdd} v(grbl7)={vdd}

* Write side idle: drivers off and the write bitlines equalized at VSS
xdut low low low low low low low low low low low low low low low low
+ rwl0 low low low low low low low low low low low low low low low
+ low low low low low low low low high high preb rde
+ low low low low low low low low grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
+ vddwb vdd 0 local_array_16x8

.include measures.inc
