* Start state of the 16x2 array by .ic

* Row 0 holds the data of its column and the 15 other rows hold the inverse, so the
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
