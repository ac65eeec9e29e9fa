* Bitcell bench: hold butterfly and write trip
.param vdd=1.0 start_q=1 force_q=0 force_qb=0

* Supplies, bitlines and wordlines
vvdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwbln wbln 0 {vdd}
vrbl rbl 0 {vdd}

* Forcing sources, joined through 1 mohm and parted through 1 Tohm
vq q_force 0 0
vqb qb_force 0 0
rq q q_force {force_q ? 1m : 1T}
rqb qb qb_force {force_qb ? 1m : 1T}

xdut wbl wbln rbl wwl rwl q qb vdd 0 bitcell_tile

.nodeset v(q)={start_q * vdd} v(qb)={(1 - start_q) * vdd}

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* Hold: force Q, then QB, with both wordlines low
alterparam force_q=1
reset
dc vq 0 $supply 0.001
wrdata hold_q.txt v(qb)
alterparam force_q=0
alterparam force_qb=1
reset
dc vqb 0 $supply 0.001
wrdata hold_qb.txt v(q)

* Write 0 into a cell holding 1, then 1 into a cell holding 0
alterparam force_qb=0
reset
alter vwbl dc=0
dc vwwl 0 $supply 0.001
wrdata write_0.txt v(q) v(qb)
alterparam start_q=0
reset
alter vwbln dc=0
dc vwwl 0 $supply 0.001
wrdata write_1.txt v(q) v(qb)
.endc
