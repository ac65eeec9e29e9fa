* Write trip from a slow WWL ramp
.param vdd=1.0 ramp=5u

vvdd vdd 0 {vdd}
vwwl wwl 0 pwl(0 0 {ramp} {vdd})
vrwl rwl 0 0
vrbl rbl 0 {vdd}

* Write 0 into a cell holding 1
vwbl0 wbl0 0 0
vwbln0 wbln0 0 {vdd}
x0 wbl0 wbln0 rbl wwl rwl q0 qb0 vdd 0 bitcell_tile

* Write 1 into a cell holding 0
vwbl1 wbl1 0 {vdd}
vwbln1 wbln1 0 0
x1 wbl1 wbln1 rbl wwl rwl q1 qb1 vdd 0 bitcell_tile

.ic v(q0)={vdd} v(qb0)=0 v(q1)=0 v(qb1)={vdd}
.tran 2n {ramp}
.meas tran wwl_flip_0 find v(wwl) when v(q0)=v(qb0) cross=1
.meas tran wwl_flip_1 find v(wwl) when v(q1)=v(qb1) cross=1
