* Read-back of row 0 through GRBL after the write-back cycle

* KLU solves the extracted array about seven times faster than the default solver
.options klu

* Print at 1 ns. The time-step control still resolves every edge, and against a 0.1 ns step
* this moved readback_ns by 0.06 ns at ss_m40.
.param step=1n stop={t0 + read_end}

* Value that each column must read back
vexpect0 expect0 0 {select0 ? write0 : data0}
vexpect1 expect1 0 {select1 ? write1 : data1}

.tran {step} {stop}

.control
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
set half = "$&half"

* Count the columns whose GRBL ends on the wrong side of half swing
let grbl0_end = v(grbl0)[last]
let grbl1_end = v(grbl1)[last]
let read0 = grbl0_end gt half
let read1 = grbl1_end gt half
let flips = abs(read0 - v(expect0)[0]) + abs(read1 - v(expect1)[0])

* Time the read-back on the column that reads 0
set zero_column = 0
if v(expect0)[0] gt 0.5
  set zero_column = 1
end
let readback = -1
meas tran readback trig v(rwl0) val=$half rise=2 targ v(grbl$zero_column) val=$half fall=1

* A GRBL that never crosses leaves readback at -1 and its figure out
echo "flips = $&flips"
let grbl0_mv = grbl0_end * 1000
let grbl1_mv = grbl1_end * 1000
echo "grbl0_mv = $&grbl0_mv"
echo "grbl1_mv = $&grbl1_mv"
if readback gt 0
  let readback_ns = readback / 1n
  echo "readback_ns = $&readback_ns"
end
.endc
