* Disturb bench: storage nodes of row 0 through a write-back cycle
.include write_back_cycle.inc
.include local_array_16x2.inc

* KLU solves the extracted array about seven times faster than the default solver
.options klu

* Print at 1 ns. The time-step control still resolves every edge, and against a 0.1 ns step
* this moved margin_mv by 0.1 mV at sf_m40.
.param step=1n stop={t0 + wwl_fall + 1n}

* Data of row 0 and the instants at which WWL of row 0 starts to rise and to fall
vstored0 stored0 0 {data0}
vstored1 stored1 0 {data1}
vopen wwl_open 0 {t0 + wwl_rise}
vclose wwl_close 0 {t0 + wwl_fall}
vshut wwl_shut 0 {t0 + wwl_fall + edge}

.tran {step} {stop}

.control
run
let open = v(wwl_open)[0]
let close = v(wwl_close)[0]
let shut = v(wwl_shut)[0]
set open = "$&open"
set close = "$&close"
set shut = "$&shut"

* Storing-high node less storing-low node of each half-selected cell while WWL is high
let sign0 = 2 * v(stored0)[0] - 1
let sign1 = 2 * v(stored1)[0] - 1
let gap0 = sign0 * (v(xdut.q0_0) - v(xdut.qb0_0))
let gap1 = sign1 * (v(xdut.q0_1) - v(xdut.qb0_1))
meas tran margin0 min gap0 from=$open to=$shut
meas tran margin1 min gap1 from=$open to=$shut

* Weak-high line of each column as WWL starts to fall: WBL where the cell stores 1, else WBLN
set line0 = wbln0
set line1 = wbln1
if v(stored0)[0] gt 0.5
  set line0 = wbl0
end
if v(stored1)[0] gt 0.5
  set line1 = wbl1
end
meas tran wbl_high0 find v(xdut.$line0) at=$close
meas tran wbl_high1 find v(xdut.$line1) at=$close

let margin0_mv = margin0 * 1000
let margin1_mv = margin1 * 1000
let margin_mv = (margin0_mv + margin1_mv - abs(margin0_mv - margin1_mv)) / 2
let wbl_high0_mv = wbl_high0 * 1000
let wbl_high1_mv = wbl_high1 * 1000
let wbl_high_mv = (wbl_high0_mv + wbl_high1_mv - abs(wbl_high0_mv - wbl_high1_mv)) / 2
echo "margin_mv = $&margin_mv"
echo "margin0_mv = $&margin0_mv"
echo "margin1_mv = $&margin1_mv"
echo "wbl_high_mv = $&wbl_high_mv"
echo "wbl_high0_mv = $&wbl_high0_mv"
echo "wbl_high1_mv = $&wbl_high1_mv"
.endc
