* Read bench: access time and read-1 margin of the 16x2 array
.param vdd=1.0 start=5n swap=0 force=0

* KLU solves the extracted array about seven times faster than the default solver
.options klu
.param zero={swap ? vdd : 0} one={swap ? 0 : vdd}

* Supplies and the controls of a read cycle of row 15
vvdd vdd 0 {vdd}
vpreb preb 0 pulse({force * vdd} {vdd} {start} 0.1n 0.1n 35n 100n)
vrde rde 0 pulse(0 {vdd} {start} 0.1n 0.1n 35n 100n)
veq eq 0 pulse({vdd} 0 {start} 0.1n 0.1n 36n 100n)
vrwl rwl15 0 pulse(0 {vdd} {start} 0.1n 0.1n 35n 100n)
vdrn drn 0 {vdd}
vlow low 0 0

* GRBL precharge and load of the level above
xgpre0 grbl0 preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl0 grbl0 0 150f
xgpre1 grbl1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl1 grbl1 0 150f

* Forcing source for the trip point of the column that reads 1, parted by 1 Tohm in the transient
vtrip trip 0 0
rtrip0 xdut.rbl0 trip {force * swap > 0.5 ? 1m : 1T}
rtrip1 xdut.rbl1 trip {force * (1 - swap) > 0.5 ? 1m : 1T}

* Hold the RBL of the other column at VDD in the sweep, where no precharge drives it
rhold0 xdut.rbl0 vdd {force * (1 - swap) > 0.5 ? 1m : 1T}
rhold1 xdut.rbl1 vdd {force * swap > 0.5 ? 1m : 1T}
vswap swapped 0 {swap}

xdut low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low rwl15
+ low low drn eq preb rde low low grbl0 grbl1 vdd vdd 0 local_array_16x2

* Row 15 stores 0 in column 0 and 1 in column 1, or the reverse with swap=1; every other cell of a
* column stores the opposite of its row 15
.ic v(xdut.q0_0)={one} v(xdut.qb0_0)={zero} v(xdut.q1_0)={one} v(xdut.qb1_0)={zero}
.ic v(xdut.q2_0)={one} v(xdut.qb2_0)={zero} v(xdut.q3_0)={one} v(xdut.qb3_0)={zero}
.ic v(xdut.q4_0)={one} v(xdut.qb4_0)={zero} v(xdut.q5_0)={one} v(xdut.qb5_0)={zero}
.ic v(xdut.q6_0)={one} v(xdut.qb6_0)={zero} v(xdut.q7_0)={one} v(xdut.qb7_0)={zero}
.ic v(xdut.q8_0)={one} v(xdut.qb8_0)={zero} v(xdut.q9_0)={one} v(xdut.qb9_0)={zero}
.ic v(xdut.q10_0)={one} v(xdut.qb10_0)={zero} v(xdut.q11_0)={one} v(xdut.qb11_0)={zero}
.ic v(xdut.q12_0)={one} v(xdut.qb12_0)={zero} v(xdut.q13_0)={one} v(xdut.qb13_0)={zero}
.ic v(xdut.q14_0)={one} v(xdut.qb14_0)={zero} v(xdut.q15_0)={zero} v(xdut.qb15_0)={one}
.ic v(xdut.q0_1)={zero} v(xdut.qb0_1)={one} v(xdut.q1_1)={zero} v(xdut.qb1_1)={one}
.ic v(xdut.q2_1)={zero} v(xdut.qb2_1)={one} v(xdut.q3_1)={zero} v(xdut.qb3_1)={one}
.ic v(xdut.q4_1)={zero} v(xdut.qb4_1)={one} v(xdut.q5_1)={zero} v(xdut.qb5_1)={one}
.ic v(xdut.q6_1)={zero} v(xdut.qb6_1)={one} v(xdut.q7_1)={zero} v(xdut.qb7_1)={one}
.ic v(xdut.q8_1)={zero} v(xdut.qb8_1)={one} v(xdut.q9_1)={zero} v(xdut.qb9_1)={one}
.ic v(xdut.q10_1)={zero} v(xdut.qb10_1)={one} v(xdut.q11_1)={zero} v(xdut.qb11_1)={one}
.ic v(xdut.q12_1)={zero} v(xdut.qb12_1)={one} v(xdut.q13_1)={zero} v(xdut.qb13_1)={one}
.ic v(xdut.q14_1)={zero} v(xdut.qb14_1)={one} v(xdut.q15_1)={one} v(xdut.qb15_1)={zero}

.control
set wr_singlescale
tran 0.2n 41n

* Name the column that reads 0 and the one that reads 1
let swap = v(swapped)[0]
set zero_column = 0
set one_column = 1
if swap > 0.5
  set zero_column = 1
  set one_column = 0
end

let half = v(vdd)[0] / 2
set half = "$&half"
meas tran access trig v(rwl15) val=$half rise=1 targ v(grbl$zero_column) val=$half fall=1
meas tran rbl_low min v(xdut.rbl$one_column) from=5n to=40n
meas tran grbl_zero_end find v(grbl$zero_column) at=40n
meas tran grbl_one_low min v(grbl$one_column) from=5n to=40n
let access_ns = access / 1n
let rbl_low_mv = rbl_low * 1000
let grbl_zero_end_mv = grbl_zero_end * 1000
let grbl_one_low_mv = grbl_one_low * 1000
set access_text = "$&access_ns"
set rbl_text = "$&rbl_low_mv"
set grbl_zero_text = "$&grbl_zero_end_mv"
set grbl_one_text = "$&grbl_one_low_mv"
let supply = v(vdd)[0]
set supply = "$&supply"

* Trip point of the local inverter of the column that reads 1, with its RBL forced and the
* precharge off, so that no current flows in the RBL wire between the force and the gate
alterparam force=1
reset
dc vtrip 0 $supply 0.1
meas dc rough when v(xdut.rd$one_column)=v(trip)

* Sweep within 50 mV of the rough point, which lay up to 24 mV off, in 10 mV steps. Each DC
* point costs 40 to 140 iterations on the extraction, and 5 mV steps moved the trip point by
* 0.17 mV at most (CI budget page, Read bench run time).
let fine_start = rough - 0.05
let fine_stop = rough + 0.05
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
let rough_mv = rough * 1000
set rough_text = "$&rough_mv"
dc vtrip $fine_start $fine_stop 0.01
meas dc trip when v(xdut.rd$one_column)=v(trip)
let trip_mv = trip * 1000
let margin = $rbl_text - trip_mv
echo "access_ns = $access_text"
echo "rbl_one_low_mv = $rbl_text"
echo "rough_trip_mv = $rough_text"
echo "trip_mv = $&trip_mv"
echo "read1_margin_mv = $&margin"
echo "grbl_zero_end_mv = $grbl_zero_text"
echo "grbl_one_low_mv = $grbl_one_text"
.endc
