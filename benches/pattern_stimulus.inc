* Stimulus of the pattern benches, shared by pattern.sp and peer_pattern.sp
* Written by tools/pattern_stimulus.tcl from benches/pattern_sequence.txt. Each deck adds the start
* of its write bitlines, their equalizer or precharge, and its array.
.param vdd=1.0

* KLU solves the capacitance extraction of the array in about half the time of the default solver
.options klu

* Write cycle times from the start of each 40 ns cycle, as in write_back_cycle.inc
.param edge=0.1n t0=1n period=40n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n rwl_fall=35n eq_rise=36n

* Cycle starts: writes in cycles 0 to 7, reads in cycles 8 to 15
.param cycle0={t0} cycle1={t0 + 1 * period} cycle2={t0 + 2 * period} cycle3={t0 + 3 * period}
.param cycle4={t0 + 4 * period} cycle5={t0 + 5 * period} cycle6={t0 + 6 * period} cycle7={t0 + 7 * period}
.param cycle8={t0 + 8 * period} cycle9={t0 + 9 * period} cycle10={t0 + 10 * period} cycle11={t0 + 11 * period}
.param cycle12={t0 + 12 * period} cycle13={t0 + 13 * period} cycle14={t0 + 14 * period} cycle15={t0 + 15 * period}

* Print at 1 ns, as the half_select bench does
.param step=1n stop={t0 + 16 * period}

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}

* Wordlines of the rows that are never addressed
vlow low 0 0

* Start state: cell (r, c) stores (r + c) mod 2, and each deck sets its write bitlines. Without uic
* the operating point holds these nodes and settles the rest of the array. signoff voids a run whose
* .ic names a node that the netlist lacks, but ngspice alone only warns and goes on where the value
* is a plain number, so the control section also probes every node that the decks set.
.ic v(xdut.q0_0)=0 v(xdut.qb0_0)={vdd} v(xdut.q0_1)={vdd} v(xdut.qb0_1)=0 v(xdut.q0_2)=0 v(xdut.qb0_2)={vdd} v(xdut.q0_3)={vdd} v(xdut.qb0_3)=0
.ic v(xdut.q0_4)=0 v(xdut.qb0_4)={vdd} v(xdut.q0_5)={vdd} v(xdut.qb0_5)=0 v(xdut.q0_6)=0 v(xdut.qb0_6)={vdd} v(xdut.q0_7)={vdd} v(xdut.qb0_7)=0
.ic v(xdut.q1_0)={vdd} v(xdut.qb1_0)=0 v(xdut.q1_1)=0 v(xdut.qb1_1)={vdd} v(xdut.q1_2)={vdd} v(xdut.qb1_2)=0 v(xdut.q1_3)=0 v(xdut.qb1_3)={vdd}
.ic v(xdut.q1_4)={vdd} v(xdut.qb1_4)=0 v(xdut.q1_5)=0 v(xdut.qb1_5)={vdd} v(xdut.q1_6)={vdd} v(xdut.qb1_6)=0 v(xdut.q1_7)=0 v(xdut.qb1_7)={vdd}
.ic v(xdut.q2_0)=0 v(xdut.qb2_0)={vdd} v(xdut.q2_1)={vdd} v(xdut.qb2_1)=0 v(xdut.q2_2)=0 v(xdut.qb2_2)={vdd} v(xdut.q2_3)={vdd} v(xdut.qb2_3)=0
.ic v(xdut.q2_4)=0 v(xdut.qb2_4)={vdd} v(xdut.q2_5)={vdd} v(xdut.qb2_5)=0 v(xdut.q2_6)=0 v(xdut.qb2_6)={vdd} v(xdut.q2_7)={vdd} v(xdut.qb2_7)=0
.ic v(xdut.q3_0)={vdd} v(xdut.qb3_0)=0 v(xdut.q3_1)=0 v(xdut.qb3_1)={vdd} v(xdut.q3_2)={vdd} v(xdut.qb3_2)=0 v(xdut.q3_3)=0 v(xdut.qb3_3)={vdd}
.ic v(xdut.q3_4)={vdd} v(xdut.qb3_4)=0 v(xdut.q3_5)=0 v(xdut.qb3_5)={vdd} v(xdut.q3_6)={vdd} v(xdut.qb3_6)=0 v(xdut.q3_7)=0 v(xdut.qb3_7)={vdd}
.ic v(xdut.q4_0)=0 v(xdut.qb4_0)={vdd} v(xdut.q4_1)={vdd} v(xdut.qb4_1)=0 v(xdut.q4_2)=0 v(xdut.qb4_2)={vdd} v(xdut.q4_3)={vdd} v(xdut.qb4_3)=0
.ic v(xdut.q4_4)=0 v(xdut.qb4_4)={vdd} v(xdut.q4_5)={vdd} v(xdut.qb4_5)=0 v(xdut.q4_6)=0 v(xdut.qb4_6)={vdd} v(xdut.q4_7)={vdd} v(xdut.qb4_7)=0
.ic v(xdut.q5_0)={vdd} v(xdut.qb5_0)=0 v(xdut.q5_1)=0 v(xdut.qb5_1)={vdd} v(xdut.q5_2)={vdd} v(xdut.qb5_2)=0 v(xdut.q5_3)=0 v(xdut.qb5_3)={vdd}
.ic v(xdut.q5_4)={vdd} v(xdut.qb5_4)=0 v(xdut.q5_5)=0 v(xdut.qb5_5)={vdd} v(xdut.q5_6)={vdd} v(xdut.qb5_6)=0 v(xdut.q5_7)=0 v(xdut.qb5_7)={vdd}
.ic v(xdut.q6_0)=0 v(xdut.qb6_0)={vdd} v(xdut.q6_1)={vdd} v(xdut.qb6_1)=0 v(xdut.q6_2)=0 v(xdut.qb6_2)={vdd} v(xdut.q6_3)={vdd} v(xdut.qb6_3)=0
.ic v(xdut.q6_4)=0 v(xdut.qb6_4)={vdd} v(xdut.q6_5)={vdd} v(xdut.qb6_5)=0 v(xdut.q6_6)=0 v(xdut.qb6_6)={vdd} v(xdut.q6_7)={vdd} v(xdut.qb6_7)=0
.ic v(xdut.q7_0)={vdd} v(xdut.qb7_0)=0 v(xdut.q7_1)=0 v(xdut.qb7_1)={vdd} v(xdut.q7_2)={vdd} v(xdut.qb7_2)=0 v(xdut.q7_3)=0 v(xdut.qb7_3)={vdd}
.ic v(xdut.q7_4)={vdd} v(xdut.qb7_4)=0 v(xdut.q7_5)=0 v(xdut.qb7_5)={vdd} v(xdut.q7_6)={vdd} v(xdut.qb7_6)=0 v(xdut.q7_7)=0 v(xdut.qb7_7)={vdd}
.ic v(xdut.q8_0)=0 v(xdut.qb8_0)={vdd} v(xdut.q8_1)={vdd} v(xdut.qb8_1)=0 v(xdut.q8_2)=0 v(xdut.qb8_2)={vdd} v(xdut.q8_3)={vdd} v(xdut.qb8_3)=0
.ic v(xdut.q8_4)=0 v(xdut.qb8_4)={vdd} v(xdut.q8_5)={vdd} v(xdut.qb8_5)=0 v(xdut.q8_6)=0 v(xdut.qb8_6)={vdd} v(xdut.q8_7)={vdd} v(xdut.qb8_7)=0
.ic v(xdut.q9_0)={vdd} v(xdut.qb9_0)=0 v(xdut.q9_1)=0 v(xdut.qb9_1)={vdd} v(xdut.q9_2)={vdd} v(xdut.qb9_2)=0 v(xdut.q9_3)=0 v(xdut.qb9_3)={vdd}
.ic v(xdut.q9_4)={vdd} v(xdut.qb9_4)=0 v(xdut.q9_5)=0 v(xdut.qb9_5)={vdd} v(xdut.q9_6)={vdd} v(xdut.qb9_6)=0 v(xdut.q9_7)=0 v(xdut.qb9_7)={vdd}
.ic v(xdut.q10_0)=0 v(xdut.qb10_0)={vdd} v(xdut.q10_1)={vdd} v(xdut.qb10_1)=0 v(xdut.q10_2)=0 v(xdut.qb10_2)={vdd} v(xdut.q10_3)={vdd} v(xdut.qb10_3)=0
.ic v(xdut.q10_4)=0 v(xdut.qb10_4)={vdd} v(xdut.q10_5)={vdd} v(xdut.qb10_5)=0 v(xdut.q10_6)=0 v(xdut.qb10_6)={vdd} v(xdut.q10_7)={vdd} v(xdut.qb10_7)=0
.ic v(xdut.q11_0)={vdd} v(xdut.qb11_0)=0 v(xdut.q11_1)=0 v(xdut.qb11_1)={vdd} v(xdut.q11_2)={vdd} v(xdut.qb11_2)=0 v(xdut.q11_3)=0 v(xdut.qb11_3)={vdd}
.ic v(xdut.q11_4)={vdd} v(xdut.qb11_4)=0 v(xdut.q11_5)=0 v(xdut.qb11_5)={vdd} v(xdut.q11_6)={vdd} v(xdut.qb11_6)=0 v(xdut.q11_7)=0 v(xdut.qb11_7)={vdd}
.ic v(xdut.q12_0)=0 v(xdut.qb12_0)={vdd} v(xdut.q12_1)={vdd} v(xdut.qb12_1)=0 v(xdut.q12_2)=0 v(xdut.qb12_2)={vdd} v(xdut.q12_3)={vdd} v(xdut.qb12_3)=0
.ic v(xdut.q12_4)=0 v(xdut.qb12_4)={vdd} v(xdut.q12_5)={vdd} v(xdut.qb12_5)=0 v(xdut.q12_6)=0 v(xdut.qb12_6)={vdd} v(xdut.q12_7)={vdd} v(xdut.qb12_7)=0
.ic v(xdut.q13_0)={vdd} v(xdut.qb13_0)=0 v(xdut.q13_1)=0 v(xdut.qb13_1)={vdd} v(xdut.q13_2)={vdd} v(xdut.qb13_2)=0 v(xdut.q13_3)=0 v(xdut.qb13_3)={vdd}
.ic v(xdut.q13_4)={vdd} v(xdut.qb13_4)=0 v(xdut.q13_5)=0 v(xdut.qb13_5)={vdd} v(xdut.q13_6)={vdd} v(xdut.qb13_6)=0 v(xdut.q13_7)=0 v(xdut.qb13_7)={vdd}
.ic v(xdut.q14_0)=0 v(xdut.qb14_0)={vdd} v(xdut.q14_1)={vdd} v(xdut.qb14_1)=0 v(xdut.q14_2)=0 v(xdut.qb14_2)={vdd} v(xdut.q14_3)={vdd} v(xdut.qb14_3)=0
.ic v(xdut.q14_4)=0 v(xdut.qb14_4)={vdd} v(xdut.q14_5)={vdd} v(xdut.qb14_5)=0 v(xdut.q14_6)=0 v(xdut.qb14_6)={vdd} v(xdut.q14_7)={vdd} v(xdut.qb14_7)=0
.ic v(xdut.q15_0)={vdd} v(xdut.qb15_0)=0 v(xdut.q15_1)=0 v(xdut.qb15_1)={vdd} v(xdut.q15_2)={vdd} v(xdut.qb15_2)=0 v(xdut.q15_3)=0 v(xdut.qb15_3)={vdd}
.ic v(xdut.q15_4)={vdd} v(xdut.qb15_4)=0 v(xdut.q15_5)=0 v(xdut.qb15_5)={vdd} v(xdut.q15_6)={vdd} v(xdut.qb15_6)=0 v(xdut.q15_7)=0 v(xdut.qb15_7)={vdd}

* Write wordlines: column c is written in cycle c, in rows 0 to 3 and 5 to 8
vwwl0 wwl0 0 pwl(0 0 {cycle0 + wwl_rise} 0 {cycle0 + wwl_rise + edge} {vdd} {cycle0 + wwl_fall} {vdd} {cycle0 + wwl_fall + edge} 0)
vwwl1 wwl1 0 pwl(0 0 {cycle1 + wwl_rise} 0 {cycle1 + wwl_rise + edge} {vdd} {cycle1 + wwl_fall} {vdd} {cycle1 + wwl_fall + edge} 0)
vwwl2 wwl2 0 pwl(0 0 {cycle2 + wwl_rise} 0 {cycle2 + wwl_rise + edge} {vdd} {cycle2 + wwl_fall} {vdd} {cycle2 + wwl_fall + edge} 0)
vwwl3 wwl3 0 pwl(0 0 {cycle3 + wwl_rise} 0 {cycle3 + wwl_rise + edge} {vdd} {cycle3 + wwl_fall} {vdd} {cycle3 + wwl_fall + edge} 0)
vwwl5 wwl5 0 pwl(0 0 {cycle4 + wwl_rise} 0 {cycle4 + wwl_rise + edge} {vdd} {cycle4 + wwl_fall} {vdd} {cycle4 + wwl_fall + edge} 0)
vwwl6 wwl6 0 pwl(0 0 {cycle5 + wwl_rise} 0 {cycle5 + wwl_rise + edge} {vdd} {cycle5 + wwl_fall} {vdd} {cycle5 + wwl_fall + edge} 0)
vwwl7 wwl7 0 pwl(0 0 {cycle6 + wwl_rise} 0 {cycle6 + wwl_rise + edge} {vdd} {cycle6 + wwl_fall} {vdd} {cycle6 + wwl_fall + edge} 0)
vwwl8 wwl8 0 pwl(0 0 {cycle7 + wwl_rise} 0 {cycle7 + wwl_rise + edge} {vdd} {cycle7 + wwl_fall} {vdd} {cycle7 + wwl_fall + edge} 0)

* Column select for its write cycle
vcle0 cle0 0 pwl(0 0 {cycle0} 0 {cycle0 + edge} {vdd} {cycle1} {vdd} {cycle1 + edge} 0)
vcle1 cle1 0 pwl(0 0 {cycle1} 0 {cycle1 + edge} {vdd} {cycle2} {vdd} {cycle2 + edge} 0)
vcle2 cle2 0 pwl(0 0 {cycle2} 0 {cycle2 + edge} {vdd} {cycle3} {vdd} {cycle3 + edge} 0)
vcle3 cle3 0 pwl(0 0 {cycle3} 0 {cycle3 + edge} {vdd} {cycle4} {vdd} {cycle4 + edge} 0)
vcle4 cle4 0 pwl(0 0 {cycle4} 0 {cycle4 + edge} {vdd} {cycle5} {vdd} {cycle5 + edge} 0)
vcle5 cle5 0 pwl(0 0 {cycle5} 0 {cycle5 + edge} {vdd} {cycle6} {vdd} {cycle6 + edge} 0)
vcle6 cle6 0 pwl(0 0 {cycle6} 0 {cycle6 + edge} {vdd} {cycle7} {vdd} {cycle7 + edge} 0)
vcle7 cle7 0 pwl(0 0 {cycle7} 0 {cycle7 + edge} {vdd} {cycle8} {vdd} {cycle8 + edge} 0)

* Write data, the inverse of the start value of the written cell
vwd0 wd0 0 {vdd}
vwd1 wd1 0 {vdd}
vwd2 wd2 0 {vdd}
vwd3 wd3 0 {vdd}
vwd4 wd4 0 0
vwd5 wd5 0 0
vwd6 wd6 0 0
vwd7 wd7 0 0

* Driver enable, low from DRN falling to DRN rising in each write cycle
vdrn drn 0 pwl(0 {vdd}
+ {cycle0 + drn_fall} {vdd} {cycle0 + drn_fall + edge} 0 {cycle0 + drn_rise} 0 {cycle0 + drn_rise + edge} {vdd}
+ {cycle1 + drn_fall} {vdd} {cycle1 + drn_fall + edge} 0 {cycle1 + drn_rise} 0 {cycle1 + drn_rise + edge} {vdd}
+ {cycle2 + drn_fall} {vdd} {cycle2 + drn_fall + edge} 0 {cycle2 + drn_rise} 0 {cycle2 + drn_rise + edge} {vdd}
+ {cycle3 + drn_fall} {vdd} {cycle3 + drn_fall + edge} 0 {cycle3 + drn_rise} 0 {cycle3 + drn_rise + edge} {vdd}
+ {cycle4 + drn_fall} {vdd} {cycle4 + drn_fall + edge} 0 {cycle4 + drn_rise} 0 {cycle4 + drn_rise + edge} {vdd}
+ {cycle5 + drn_fall} {vdd} {cycle5 + drn_fall + edge} 0 {cycle5 + drn_rise} 0 {cycle5 + drn_rise + edge} {vdd}
+ {cycle6 + drn_fall} {vdd} {cycle6 + drn_fall + edge} 0 {cycle6 + drn_rise} 0 {cycle6 + drn_rise + edge} {vdd}
+ {cycle7 + drn_fall} {vdd} {cycle7 + drn_fall + edge} 0 {cycle7 + drn_rise} 0 {cycle7 + drn_rise + edge} {vdd}
+ )

* Read wordlines: each written row is read in its write cycle for the write-back, and again eight cycles later
vrwl0 rwl0 0 pwl(0 0 {cycle0} 0 {cycle0 + edge} {vdd} {cycle0 + rwl_fall} {vdd} {cycle0 + rwl_fall + edge} 0
+ {cycle8} 0 {cycle8 + edge} {vdd} {cycle8 + rwl_fall} {vdd} {cycle8 + rwl_fall + edge} 0)
vrwl1 rwl1 0 pwl(0 0 {cycle1} 0 {cycle1 + edge} {vdd} {cycle1 + rwl_fall} {vdd} {cycle1 + rwl_fall + edge} 0
+ {cycle9} 0 {cycle9 + edge} {vdd} {cycle9 + rwl_fall} {vdd} {cycle9 + rwl_fall + edge} 0)
vrwl2 rwl2 0 pwl(0 0 {cycle2} 0 {cycle2 + edge} {vdd} {cycle2 + rwl_fall} {vdd} {cycle2 + rwl_fall + edge} 0
+ {cycle10} 0 {cycle10 + edge} {vdd} {cycle10 + rwl_fall} {vdd} {cycle10 + rwl_fall + edge} 0)
vrwl3 rwl3 0 pwl(0 0 {cycle3} 0 {cycle3 + edge} {vdd} {cycle3 + rwl_fall} {vdd} {cycle3 + rwl_fall + edge} 0
+ {cycle11} 0 {cycle11 + edge} {vdd} {cycle11 + rwl_fall} {vdd} {cycle11 + rwl_fall + edge} 0)
vrwl5 rwl5 0 pwl(0 0 {cycle4} 0 {cycle4 + edge} {vdd} {cycle4 + rwl_fall} {vdd} {cycle4 + rwl_fall + edge} 0
+ {cycle12} 0 {cycle12 + edge} {vdd} {cycle12 + rwl_fall} {vdd} {cycle12 + rwl_fall + edge} 0)
vrwl6 rwl6 0 pwl(0 0 {cycle5} 0 {cycle5 + edge} {vdd} {cycle5 + rwl_fall} {vdd} {cycle5 + rwl_fall + edge} 0
+ {cycle13} 0 {cycle13 + edge} {vdd} {cycle13 + rwl_fall} {vdd} {cycle13 + rwl_fall + edge} 0)
vrwl7 rwl7 0 pwl(0 0 {cycle6} 0 {cycle6 + edge} {vdd} {cycle6 + rwl_fall} {vdd} {cycle6 + rwl_fall + edge} 0
+ {cycle14} 0 {cycle14 + edge} {vdd} {cycle14 + rwl_fall} {vdd} {cycle14 + rwl_fall + edge} 0)
vrwl8 rwl8 0 pwl(0 0 {cycle7} 0 {cycle7 + edge} {vdd} {cycle7 + rwl_fall} {vdd} {cycle7 + rwl_fall + edge} 0
+ {cycle15} 0 {cycle15 + edge} {vdd} {cycle15 + rwl_fall} {vdd} {cycle15 + rwl_fall + edge} 0)

* RBL precharge released in every cycle, GRBL enable in the read cycles
vpreb preb 0 pulse(0 {vdd} {t0} {edge} {edge} {rwl_fall - edge} {period})
vrde rde 0 pulse(0 {vdd} {cycle8} {edge} {edge} {rwl_fall - edge} {period})

* GRBL precharge and load of the level above. Here GRBL must recover within the 5 ns from PREB
* falling to the next read, so the level above precharges it with a low-Vt pMOS, which brings
* 150 fF from 0 V to within 1 mV of VDD in that time at ss_m40. The 2/0.15 um pMOS of the
* single-read benches reaches only 0.24 V there.
vglobal global 0 {vdd}
xgpre0 grbl0 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl0 grbl0 0 150f
xgpre1 grbl1 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl1 grbl1 0 150f
xgpre2 grbl2 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl2 grbl2 0 150f
xgpre3 grbl3 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl3 grbl3 0 150f
xgpre4 grbl4 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl4 grbl4 0 150f
xgpre5 grbl5 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl5 grbl5 0 150f
xgpre6 grbl6 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl6 grbl6 0 150f
xgpre7 grbl7 preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
cgrbl7 grbl7 0 150f

.tran {step} {stop}

.control
set wr_singlescale
set wr_vecnames
run

* Read cycles for tools/pattern.tcl
wrdata pattern_read.txt v(vdd) v(rde) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl5) v(rwl6) v(rwl7) v(rwl8)
+ v(grbl0) v(grbl1) v(grbl2) v(grbl3) v(grbl4) v(grbl5) v(grbl6) v(grbl7)

* Storage nodes of every cell and the write bitlines, all set by .ic. A probe of a missing node
* stops the run with an error, and tools/pattern.tcl fails on a missing column or a cell that does
* not start at its .ic value. It counts the cells of the rows never addressed that changed.
wrdata pattern_hold.txt v(vdd)
+ v(xdut.q0_0) v(xdut.qb0_0) v(xdut.q0_1) v(xdut.qb0_1) v(xdut.q0_2) v(xdut.qb0_2) v(xdut.q0_3) v(xdut.qb0_3) v(xdut.q0_4) v(xdut.qb0_4) v(xdut.q0_5) v(xdut.qb0_5) v(xdut.q0_6) v(xdut.qb0_6) v(xdut.q0_7) v(xdut.qb0_7)
+ v(xdut.q1_0) v(xdut.qb1_0) v(xdut.q1_1) v(xdut.qb1_1) v(xdut.q1_2) v(xdut.qb1_2) v(xdut.q1_3) v(xdut.qb1_3) v(xdut.q1_4) v(xdut.qb1_4) v(xdut.q1_5) v(xdut.qb1_5) v(xdut.q1_6) v(xdut.qb1_6) v(xdut.q1_7) v(xdut.qb1_7)
+ v(xdut.q2_0) v(xdut.qb2_0) v(xdut.q2_1) v(xdut.qb2_1) v(xdut.q2_2) v(xdut.qb2_2) v(xdut.q2_3) v(xdut.qb2_3) v(xdut.q2_4) v(xdut.qb2_4) v(xdut.q2_5) v(xdut.qb2_5) v(xdut.q2_6) v(xdut.qb2_6) v(xdut.q2_7) v(xdut.qb2_7)
+ v(xdut.q3_0) v(xdut.qb3_0) v(xdut.q3_1) v(xdut.qb3_1) v(xdut.q3_2) v(xdut.qb3_2) v(xdut.q3_3) v(xdut.qb3_3) v(xdut.q3_4) v(xdut.qb3_4) v(xdut.q3_5) v(xdut.qb3_5) v(xdut.q3_6) v(xdut.qb3_6) v(xdut.q3_7) v(xdut.qb3_7)
+ v(xdut.q4_0) v(xdut.qb4_0) v(xdut.q4_1) v(xdut.qb4_1) v(xdut.q4_2) v(xdut.qb4_2) v(xdut.q4_3) v(xdut.qb4_3) v(xdut.q4_4) v(xdut.qb4_4) v(xdut.q4_5) v(xdut.qb4_5) v(xdut.q4_6) v(xdut.qb4_6) v(xdut.q4_7) v(xdut.qb4_7)
+ v(xdut.q5_0) v(xdut.qb5_0) v(xdut.q5_1) v(xdut.qb5_1) v(xdut.q5_2) v(xdut.qb5_2) v(xdut.q5_3) v(xdut.qb5_3) v(xdut.q5_4) v(xdut.qb5_4) v(xdut.q5_5) v(xdut.qb5_5) v(xdut.q5_6) v(xdut.qb5_6) v(xdut.q5_7) v(xdut.qb5_7)
+ v(xdut.q6_0) v(xdut.qb6_0) v(xdut.q6_1) v(xdut.qb6_1) v(xdut.q6_2) v(xdut.qb6_2) v(xdut.q6_3) v(xdut.qb6_3) v(xdut.q6_4) v(xdut.qb6_4) v(xdut.q6_5) v(xdut.qb6_5) v(xdut.q6_6) v(xdut.qb6_6) v(xdut.q6_7) v(xdut.qb6_7)
+ v(xdut.q7_0) v(xdut.qb7_0) v(xdut.q7_1) v(xdut.qb7_1) v(xdut.q7_2) v(xdut.qb7_2) v(xdut.q7_3) v(xdut.qb7_3) v(xdut.q7_4) v(xdut.qb7_4) v(xdut.q7_5) v(xdut.qb7_5) v(xdut.q7_6) v(xdut.qb7_6) v(xdut.q7_7) v(xdut.qb7_7)
+ v(xdut.q8_0) v(xdut.qb8_0) v(xdut.q8_1) v(xdut.qb8_1) v(xdut.q8_2) v(xdut.qb8_2) v(xdut.q8_3) v(xdut.qb8_3) v(xdut.q8_4) v(xdut.qb8_4) v(xdut.q8_5) v(xdut.qb8_5) v(xdut.q8_6) v(xdut.qb8_6) v(xdut.q8_7) v(xdut.qb8_7)
+ v(xdut.q9_0) v(xdut.qb9_0) v(xdut.q9_1) v(xdut.qb9_1) v(xdut.q9_2) v(xdut.qb9_2) v(xdut.q9_3) v(xdut.qb9_3) v(xdut.q9_4) v(xdut.qb9_4) v(xdut.q9_5) v(xdut.qb9_5) v(xdut.q9_6) v(xdut.qb9_6) v(xdut.q9_7) v(xdut.qb9_7)
+ v(xdut.q10_0) v(xdut.qb10_0) v(xdut.q10_1) v(xdut.qb10_1) v(xdut.q10_2) v(xdut.qb10_2) v(xdut.q10_3) v(xdut.qb10_3) v(xdut.q10_4) v(xdut.qb10_4) v(xdut.q10_5) v(xdut.qb10_5) v(xdut.q10_6) v(xdut.qb10_6) v(xdut.q10_7) v(xdut.qb10_7)
+ v(xdut.q11_0) v(xdut.qb11_0) v(xdut.q11_1) v(xdut.qb11_1) v(xdut.q11_2) v(xdut.qb11_2) v(xdut.q11_3) v(xdut.qb11_3) v(xdut.q11_4) v(xdut.qb11_4) v(xdut.q11_5) v(xdut.qb11_5) v(xdut.q11_6) v(xdut.qb11_6) v(xdut.q11_7) v(xdut.qb11_7)
+ v(xdut.q12_0) v(xdut.qb12_0) v(xdut.q12_1) v(xdut.qb12_1) v(xdut.q12_2) v(xdut.qb12_2) v(xdut.q12_3) v(xdut.qb12_3) v(xdut.q12_4) v(xdut.qb12_4) v(xdut.q12_5) v(xdut.qb12_5) v(xdut.q12_6) v(xdut.qb12_6) v(xdut.q12_7) v(xdut.qb12_7)
+ v(xdut.q13_0) v(xdut.qb13_0) v(xdut.q13_1) v(xdut.qb13_1) v(xdut.q13_2) v(xdut.qb13_2) v(xdut.q13_3) v(xdut.qb13_3) v(xdut.q13_4) v(xdut.qb13_4) v(xdut.q13_5) v(xdut.qb13_5) v(xdut.q13_6) v(xdut.qb13_6) v(xdut.q13_7) v(xdut.qb13_7)
+ v(xdut.q14_0) v(xdut.qb14_0) v(xdut.q14_1) v(xdut.qb14_1) v(xdut.q14_2) v(xdut.qb14_2) v(xdut.q14_3) v(xdut.qb14_3) v(xdut.q14_4) v(xdut.qb14_4) v(xdut.q14_5) v(xdut.qb14_5) v(xdut.q14_6) v(xdut.qb14_6) v(xdut.q14_7) v(xdut.qb14_7)
+ v(xdut.q15_0) v(xdut.qb15_0) v(xdut.q15_1) v(xdut.qb15_1) v(xdut.q15_2) v(xdut.qb15_2) v(xdut.q15_3) v(xdut.qb15_3) v(xdut.q15_4) v(xdut.qb15_4) v(xdut.q15_5) v(xdut.qb15_5) v(xdut.q15_6) v(xdut.qb15_6) v(xdut.q15_7) v(xdut.qb15_7)
+ v(xdut.wbl0) v(xdut.wbln0) v(xdut.wbl1) v(xdut.wbln1) v(xdut.wbl2) v(xdut.wbln2) v(xdut.wbl3) v(xdut.wbln3) v(xdut.wbl4) v(xdut.wbln4) v(xdut.wbl5) v(xdut.wbln5) v(xdut.wbl6) v(xdut.wbln6) v(xdut.wbl7) v(xdut.wbln7)
.endc
