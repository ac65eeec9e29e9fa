* Liberty pin capacitance and leakage of the 16x8 array
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0

* Idle levels, and one ramp up and down on each measured pin in turn
.include stimulus.inc

* Start state of every cell and write bitline
.include state.inc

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

xdut wwl0 low low low low low low low low low low low low low low low
+ rwl0 low low low low low low low low low low low low low low low
+ cle0 low low low low low low low drn eq preb rde
+ wd0 low low low low low low low grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
+ vddwb vdd 0 local_array_16x8

.include measures.inc
