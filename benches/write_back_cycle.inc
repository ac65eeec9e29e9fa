* Write-back cycle of row 0 and its read-back
.param vdd=1.0

* Data of row 0 in each column, and the measured cycle's column select and write data
.param data0=0 data1=1 select0=0 select1=0 write0=1 write1=0

* Cycle times from t0, as in a write cycle of the array, then the read-back of row 0
.param edge=0.1n t0=1n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n rwl_fall=35n eq_rise=36n
.param read_start=40n read_end=55n

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}

* Unused wordlines
vlow low 0 0

* Start state. Row 0 holds the data of its column and the 15 other rows hold the inverse, so the
* RBL read during the write-back sees the most leakage. The write bitlines start where each
* array's include sets them. Without uic the operating point holds these nodes and settles the
* rest of the array, and on the RC extraction it reaches every piece of each net.
* signoff voids a run whose .ic names a node that the netlist lacks. ngspice alone stops on a
* missing storage node, whose value is a parameter, because it cannot read the rest of the line,
* and only warns of a missing write bitline of the low-swing array, whose value is a plain 0.
.param set0={data0 * vdd} clear0={vdd - data0 * vdd} set1={data1 * vdd} clear1={vdd - data1 * vdd}
.ic v(xdut.q0_0)={set0} v(xdut.qb0_0)={clear0} v(xdut.q0_1)={set1} v(xdut.qb0_1)={clear1}
.ic v(xdut.q1_0)={clear0} v(xdut.qb1_0)={set0} v(xdut.q1_1)={clear1} v(xdut.qb1_1)={set1}
.ic v(xdut.q2_0)={clear0} v(xdut.qb2_0)={set0} v(xdut.q2_1)={clear1} v(xdut.qb2_1)={set1}
.ic v(xdut.q3_0)={clear0} v(xdut.qb3_0)={set0} v(xdut.q3_1)={clear1} v(xdut.qb3_1)={set1}
.ic v(xdut.q4_0)={clear0} v(xdut.qb4_0)={set0} v(xdut.q4_1)={clear1} v(xdut.qb4_1)={set1}
.ic v(xdut.q5_0)={clear0} v(xdut.qb5_0)={set0} v(xdut.q5_1)={clear1} v(xdut.qb5_1)={set1}
.ic v(xdut.q6_0)={clear0} v(xdut.qb6_0)={set0} v(xdut.q6_1)={clear1} v(xdut.qb6_1)={set1}
.ic v(xdut.q7_0)={clear0} v(xdut.qb7_0)={set0} v(xdut.q7_1)={clear1} v(xdut.qb7_1)={set1}
.ic v(xdut.q8_0)={clear0} v(xdut.qb8_0)={set0} v(xdut.q8_1)={clear1} v(xdut.qb8_1)={set1}
.ic v(xdut.q9_0)={clear0} v(xdut.qb9_0)={set0} v(xdut.q9_1)={clear1} v(xdut.qb9_1)={set1}
.ic v(xdut.q10_0)={clear0} v(xdut.qb10_0)={set0} v(xdut.q10_1)={clear1} v(xdut.qb10_1)={set1}
.ic v(xdut.q11_0)={clear0} v(xdut.qb11_0)={set0} v(xdut.q11_1)={clear1} v(xdut.qb11_1)={set1}
.ic v(xdut.q12_0)={clear0} v(xdut.qb12_0)={set0} v(xdut.q12_1)={clear1} v(xdut.qb12_1)={set1}
.ic v(xdut.q13_0)={clear0} v(xdut.qb13_0)={set0} v(xdut.q13_1)={clear1} v(xdut.qb13_1)={set1}
.ic v(xdut.q14_0)={clear0} v(xdut.qb14_0)={set0} v(xdut.q14_1)={clear1} v(xdut.qb14_1)={set1}
.ic v(xdut.q15_0)={clear0} v(xdut.qb15_0)={set0} v(xdut.q15_1)={clear1} v(xdut.qb15_1)={set1}

* Row 0 is the row farthest from the write periphery, which sits above row 15, so its cells see
* the longest stretch of write bitline between them and the drivers
vwwl0 wwl0 0 pwl(0 0 {t0 + wwl_rise} 0 {t0 + wwl_rise + edge} {vdd} {t0 + wwl_fall} {vdd} {t0 + wwl_fall + edge} 0)

* Column select and write data of the measured cycle
vcle0 cle0 0 {select0 * vdd}
vcle1 cle1 0 {select1 * vdd}
vwd0 wd0 0 {(select0 ? write0 : data0) * vdd}
vwd1 wd1 0 {(select1 ? write1 : data1) * vdd}

* Driver enable, low from DRN falling to DRN rising
vdrn drn 0 pwl(0 {vdd} {t0 + drn_fall} {vdd} {t0 + drn_fall + edge} 0 {t0 + drn_rise} 0 {t0 + drn_rise + edge} {vdd})

* Read wordline, RBL precharge and GRBL enable for the cycle and the read-back
vrwl0 rwl0 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0
+ {t0 + read_start} 0 {t0 + read_start + edge} {vdd})
vpreb preb 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0
+ {t0 + read_start} 0 {t0 + read_start + edge} {vdd})
vrde rde 0 pwl(0 0 {t0 + read_start} 0 {t0 + read_start + edge} {vdd})

* GRBL precharge and load of the level above
vglobal global 0 {vdd}
xgpre0 grbl0 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl0 grbl0 0 150f
xgpre1 grbl1 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl1 grbl1 0 150f
