* Write bench: row 0 written in column 0 and then in column 1, the other column half-selected
.param vdd=1.0

* Data of row 0 in each column; each column is written with the inverse of its data
.param data0=0 data1=1

* Two write cycles of 40 ns. Column 0 is selected in the first and column 1 in the second, so
* the cell written first is half-selected in the second cycle with its new value.
.param edge=0.1n t0=1n cycle=40n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n rwl_fall=35n
.param eq_rise=36n t1={t0 + cycle}

* The equalizer include turns EQ off again at read_start, the start of the second cycle
.param read_start={cycle}

* KLU solves the extracted array about seven times faster than the default solver
.options klu

* Run to the end of the second cycle, so that a write finishing after WWL falls is still timed
.param step=1n stop={t1 + cycle}

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vlow low 0 0

* Start state of every cell and of the write bitlines
.include row_start.inc
.include local_array_16x2.inc

* WWL of row 0 in both cycles
vwwl0 wwl0 0 pwl(0 0 {t0 + wwl_rise} 0 {t0 + wwl_rise + edge} {vdd} {t0 + wwl_fall} {vdd} {t0 + wwl_fall + edge} 0
+ {t1 + wwl_rise} 0 {t1 + wwl_rise + edge} {vdd} {t1 + wwl_fall} {vdd} {t1 + wwl_fall + edge} 0)

* Column 0 selected in the first cycle, column 1 in the second
vcle0 cle0 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} 0)
vcle1 cle1 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd})
vwd0 wd0 0 {(1 - data0) * vdd}
vwd1 wd1 0 {(1 - data1) * vdd}

* Driver enable in both cycles
vdrn drn 0 pwl(0 {vdd} {t0 + drn_fall} {vdd} {t0 + drn_fall + edge} 0 {t0 + drn_rise} 0 {t0 + drn_rise + edge} {vdd}
+ {t1 + drn_fall} {vdd} {t1 + drn_fall + edge} 0 {t1 + drn_rise} 0 {t1 + drn_rise + edge} {vdd})

* Read wordline and RBL precharge, so that the half-selected column reads its data
vrwl0 rwl0 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0
+ {t1} 0 {t1 + edge} {vdd} {t1 + rwl_fall} {vdd} {t1 + rwl_fall + edge} 0)
vpreb preb 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0
+ {t1} 0 {t1 + edge} {vdd} {t1 + rwl_fall} {vdd} {t1 + rwl_fall + edge} 0)

* No read onto GRBL; its precharge of the level above stays on
vrde rde 0 0
xgpre0 grbl0 low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl0 grbl0 0 150f
xgpre1 grbl1 low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl1 grbl1 0 150f

* Data of row 0 and the edges of both cycles, for the table that tools/write_time.tcl reads
vstored0 stored0 0 {data0}
vstored1 stored1 0 {data1}
vsecond second_cycle 0 {t1}

.tran {step} {stop}

.control
set wr_singlescale
set wr_vecnames
run

* Waveforms for tools/write_time.tcl
wrdata write_cycles.txt v(vdd) v(stored0) v(stored1) v(second_cycle) v(wwl0) v(cle0) v(cle1)
+ v(xdut.q0_0) v(xdut.qb0_0) v(xdut.q0_1) v(xdut.qb0_1)
+ v(xdut.wbl0) v(xdut.wbln0) v(xdut.wbl1) v(xdut.wbln1) v(xdut.web0)

* Second measure of each write: WWL rising through half swing to the new high node rising through
* half the supply, with ngspice's own meas on the same waveforms
let half = v(vdd)[0] / 2
let second = v(second_cycle)[0]
set half = "$&half"
set second = "$&second"
set high0 = xdut.q0_0
set high1 = xdut.qb0_1
if v(stored0)[0] gt 0.5
  set high0 = xdut.qb0_0
end
if v(stored1)[0] lt 0.5
  set high1 = xdut.q0_1
end
let write0 = -1
let write1 = -1
meas tran write0 trig v(wwl0) val=$half rise=1 targ v($high0) val=$half rise=1
meas tran write1 trig v(wwl0) val=$half rise=1 td=$second targ v($high1) val=$half rise=1 td=$second

* A write that never completes leaves its measure at -1 and its figure out
if write0 gt 0
  let meas_write0_ns = write0 / 1n
  echo "meas_write0_ns = $&meas_write0_ns"
end
if write1 gt 0
  let meas_write1_ns = write1 / 1n
  echo "meas_write1_ns = $&meas_write1_ns"
end
.endc
