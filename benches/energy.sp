* Energy bench: half-selected write bitline charge
.param vdd=1.0

* Use KLU, about seven times faster than the default solver on the extracted arrays
.options klu

* Write cycles on rows 0, 1 and 2, the third measured. The measured window starts and ends just
* before a cycle's edges, so that no edge is cut in two.
.param edge=0.1n t0=1n cycle=40n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n
.param rwl_fall=35n eq_rise=36n wpre_rise=19n wpre_fall=35n
.param measured={t0 + 2 * cycle} quiet=0.5n

* Print at 1 ns. Against a 0.1 ns step this moved wbl_fj by 0.9% at tt_27.
.param step=1n stop={t0 + 3 * cycle}

* Supplies, one write bitline supply for each array
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}
vvddwbp vddwbp 0 {vdd}
vlow low 0 0

* Start as a checkerboard, in which row r of column c holds (r + c) mod 2. Each column then
* writes back alternate values, and the measured cycle holds 0 in column 0 and 1 in column 1.
.ic v(xdut.q0_0)=0 v(xdut.qb0_0)={vdd} v(xdut.q0_1)={vdd} v(xdut.qb0_1)=0
.ic v(xdut.q1_0)={vdd} v(xdut.qb1_0)=0 v(xdut.q1_1)=0 v(xdut.qb1_1)={vdd}
.ic v(xdut.q2_0)=0 v(xdut.qb2_0)={vdd} v(xdut.q2_1)={vdd} v(xdut.qb2_1)=0
.ic v(xdut.q3_0)={vdd} v(xdut.qb3_0)=0 v(xdut.q3_1)=0 v(xdut.qb3_1)={vdd}
.ic v(xdut.q4_0)=0 v(xdut.qb4_0)={vdd} v(xdut.q4_1)={vdd} v(xdut.qb4_1)=0
.ic v(xdut.q5_0)={vdd} v(xdut.qb5_0)=0 v(xdut.q5_1)=0 v(xdut.qb5_1)={vdd}
.ic v(xdut.q6_0)=0 v(xdut.qb6_0)={vdd} v(xdut.q6_1)={vdd} v(xdut.qb6_1)=0
.ic v(xdut.q7_0)={vdd} v(xdut.qb7_0)=0 v(xdut.q7_1)=0 v(xdut.qb7_1)={vdd}
.ic v(xdut.q8_0)=0 v(xdut.qb8_0)={vdd} v(xdut.q8_1)={vdd} v(xdut.qb8_1)=0
.ic v(xdut.q9_0)={vdd} v(xdut.qb9_0)=0 v(xdut.q9_1)=0 v(xdut.qb9_1)={vdd}
.ic v(xdut.q10_0)=0 v(xdut.qb10_0)={vdd} v(xdut.q10_1)={vdd} v(xdut.qb10_1)=0
.ic v(xdut.q11_0)={vdd} v(xdut.qb11_0)=0 v(xdut.q11_1)=0 v(xdut.qb11_1)={vdd}
.ic v(xdut.q12_0)=0 v(xdut.qb12_0)={vdd} v(xdut.q12_1)={vdd} v(xdut.qb12_1)=0
.ic v(xdut.q13_0)={vdd} v(xdut.qb13_0)=0 v(xdut.q13_1)=0 v(xdut.qb13_1)={vdd}
.ic v(xdut.q14_0)=0 v(xdut.qb14_0)={vdd} v(xdut.q14_1)={vdd} v(xdut.qb14_1)=0
.ic v(xdut.q15_0)={vdd} v(xdut.qb15_0)=0 v(xdut.q15_1)=0 v(xdut.qb15_1)={vdd}
.ic v(xpeer.q0_0)=0 v(xpeer.qb0_0)={vdd} v(xpeer.q0_1)={vdd} v(xpeer.qb0_1)=0
.ic v(xpeer.q1_0)={vdd} v(xpeer.qb1_0)=0 v(xpeer.q1_1)=0 v(xpeer.qb1_1)={vdd}
.ic v(xpeer.q2_0)=0 v(xpeer.qb2_0)={vdd} v(xpeer.q2_1)={vdd} v(xpeer.qb2_1)=0
.ic v(xpeer.q3_0)={vdd} v(xpeer.qb3_0)=0 v(xpeer.q3_1)=0 v(xpeer.qb3_1)={vdd}
.ic v(xpeer.q4_0)=0 v(xpeer.qb4_0)={vdd} v(xpeer.q4_1)={vdd} v(xpeer.qb4_1)=0
.ic v(xpeer.q5_0)={vdd} v(xpeer.qb5_0)=0 v(xpeer.q5_1)=0 v(xpeer.qb5_1)={vdd}
.ic v(xpeer.q6_0)=0 v(xpeer.qb6_0)={vdd} v(xpeer.q6_1)={vdd} v(xpeer.qb6_1)=0
.ic v(xpeer.q7_0)={vdd} v(xpeer.qb7_0)=0 v(xpeer.q7_1)=0 v(xpeer.qb7_1)={vdd}
.ic v(xpeer.q8_0)=0 v(xpeer.qb8_0)={vdd} v(xpeer.q8_1)={vdd} v(xpeer.qb8_1)=0
.ic v(xpeer.q9_0)={vdd} v(xpeer.qb9_0)=0 v(xpeer.q9_1)=0 v(xpeer.qb9_1)={vdd}
.ic v(xpeer.q10_0)=0 v(xpeer.qb10_0)={vdd} v(xpeer.q10_1)={vdd} v(xpeer.qb10_1)=0
.ic v(xpeer.q11_0)={vdd} v(xpeer.qb11_0)=0 v(xpeer.q11_1)=0 v(xpeer.qb11_1)={vdd}
.ic v(xpeer.q12_0)=0 v(xpeer.qb12_0)={vdd} v(xpeer.q12_1)={vdd} v(xpeer.qb12_1)=0
.ic v(xpeer.q13_0)={vdd} v(xpeer.qb13_0)=0 v(xpeer.q13_1)=0 v(xpeer.qb13_1)={vdd}
.ic v(xpeer.q14_0)=0 v(xpeer.qb14_0)={vdd} v(xpeer.q14_1)={vdd} v(xpeer.qb14_1)=0
.ic v(xpeer.q15_0)={vdd} v(xpeer.qb15_0)=0 v(xpeer.q15_1)=0 v(xpeer.qb15_1)={vdd}

* Start the write bitlines unequal, for the equalizer and the peer's precharge to meet
.ic v(xdut.wbl0)={vdd} v(xdut.wbln0)=0 v(xdut.wbl1)=0 v(xdut.wbln1)={vdd}
.ic v(xpeer.wbl0)={vdd} v(xpeer.wbln0)=0 v(xpeer.wbl1)=0 v(xpeer.wbln1)={vdd}

* Wordlines of rows 0, 1 and 2
vrwl0 rwl0 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0)
vrwl1 rwl1 0 pwl(0 0 {t0 + cycle} 0 {t0 + cycle + edge} {vdd} {t0 + cycle + rwl_fall} {vdd}
+ {t0 + cycle + rwl_fall + edge} 0)
vrwl2 rwl2 0 pwl(0 0 {measured} 0 {measured + edge} {vdd} {measured + rwl_fall} {vdd}
+ {measured + rwl_fall + edge} 0)
vwwl0 wwl0 0 pwl(0 0 {t0 + wwl_rise} 0 {t0 + wwl_rise + edge} {vdd} {t0 + wwl_fall} {vdd}
+ {t0 + wwl_fall + edge} 0)
vwwl1 wwl1 0 pwl(0 0 {t0 + cycle + wwl_rise} 0 {t0 + cycle + wwl_rise + edge} {vdd}
+ {t0 + cycle + wwl_fall} {vdd} {t0 + cycle + wwl_fall + edge} 0)
vwwl2 wwl2 0 pwl(0 0 {measured + wwl_rise} 0 {measured + wwl_rise + edge} {vdd}
+ {measured + wwl_fall} {vdd} {measured + wwl_fall + edge} 0)

* Half-select every column
vcle cle 0 0
vwd wd 0 0

* Repeat the cycle's driver enable, RBL precharge, equalizer and WBL precharge. RDE stays low,
* since no cycle is a read.
vdrn drn 0 pulse({vdd} 0 {t0 + drn_fall} {edge} {edge} {drn_rise - drn_fall - edge} {cycle})
vpreb preb 0 pulse(0 {vdd} {t0} {edge} {edge} {rwl_fall - edge} {cycle})
veq eq 0 pulse({vdd} 0 {t0} {edge} {edge} {eq_rise - edge} {cycle})
vwpreb wpreb 0 pulse(0 {vdd} {t0 + wpre_rise} {edge} {edge} {wpre_fall - wpre_rise - edge} {cycle})
vrde rde 0 0

* GRBL precharge and load of the level above
vglobal global 0 {vdd}
xgpre0 grbl0 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl0 grbl0 0 150f
xgpre1 grbl1 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl1 grbl1 0 150f
xgprep0 grblp0 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrblp0 grblp0 0 150f
xgprep1 grblp1 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrblp1 grblp1 0 150f

xdut wwl0 wwl1 wwl2 low low low low low low low low low low low low low
+ rwl0 rwl1 rwl2 low low low low low low low low low low low low low
+ cle cle drn eq preb rde wd wd grbl0 grbl1 vddwb vdd 0 local_array_16x2
xpeer wwl0 wwl1 wwl2 low low low low low low low low low low low low low
+ rwl0 rwl1 rwl2 low low low low low low low low low low low low low
+ cle cle drn wpreb preb rde wd wd grblp0 grblp1 vddwbp vdd 0 peer_array_16x2

* Mark the measured window, DRN falling and DRN rising
vbegin begin 0 {measured - quiet}
vend end 0 {measured + cycle - quiet}
vdrive drive 0 {measured + drn_fall}
vrest rest 0 {measured + drn_rise + edge}

.tran {step} {stop}

.control
run
let begin = v(begin)[0]
let end = v(end)[0]
let drive = v(drive)[0]
let rest = v(rest)[0]
set begin = "$&begin"
set end = "$&end"
set drive = "$&drive"
set rest = "$&rest"

* Integrate each write bitline supply over the measured window. ngspice's meas integ moved by
* 12% between print steps of 0.5 ns and 1 ns here, and the integral of the vector did not.
let drawn = integ(-i(vvddwb))
let drawnp = integ(-i(vvddwbp))
meas tran drawn_begin find drawn at=$begin
meas tran drawn_end find drawn at=$end
meas tran drawnp_begin find drawnp at=$begin
meas tran drawnp_end find drawnp at=$end
let charge = drawn_end - drawn_begin
let chargep = drawnp_end - drawnp_begin
let supply = v(vddwb)[0]
let wbl_fj = charge * supply / 2 / 1f
let peer_wbl_fj = chargep * supply / 2 / 1f
let wbl_ratio = wbl_fj / peer_wbl_fj

* Sample the low-swing lines as DRN falls and just after it rises
meas tran wbl0_drive find v(xdut.wbl0) at=$drive
meas tran wbln0_drive find v(xdut.wbln0) at=$drive
meas tran wbl1_drive find v(xdut.wbl1) at=$drive
meas tran wbln1_drive find v(xdut.wbln1) at=$drive
meas tran wbl0_rest find v(xdut.wbl0) at=$rest
meas tran wbln0_rest find v(xdut.wbln0) at=$rest
meas tran wbl1_rest find v(xdut.wbl1) at=$rest
meas tran wbln1_rest find v(xdut.wbln1) at=$rest

* Average the two columns. Column 0 holds 0, so it drives WBLN weak high, and column 1 holds 1
* and drives WBL.
let rise_mv = (wbln0_rest - wbln0_drive + wbl1_rest - wbl1_drive) / 2 * 1000
let equalized_mv = (wbln0_drive + wbl1_drive) / 2 * 1000
let weak_high_mv = (wbln0_rest + wbl1_rest) / 2 * 1000
let low_mv = (wbl0_rest + wbln1_rest) / 2 * 1000

echo "wbl_fj = $&wbl_fj"
echo "peer_wbl_fj = $&peer_wbl_fj"
echo "wbl_ratio = $&wbl_ratio"
echo "rise_mv = $&rise_mv"
echo "equalized_mv = $&equalized_mv"
echo "weak_high_mv = $&weak_high_mv"
echo "low_mv = $&low_mv"
.endc
