* Peer half-select bench: full-swing write-back cycle of row 0, read back through GRBL
.include write_back_cycle.inc
.include peer_array_16x2.inc
.include half_select_readback.inc

* Instants at which WWL of row 0 starts to fall and the next cycle starts
vclose wwl_close 0 {t0 + wwl_fall}
vnext next_cycle 0 {t0 + read_start}

* ngspice runs this block after that of the read-back, on the same transient
.control
let close = v(wwl_close)[0]
let next = v(next_cycle)[0]
set close = "$&close"
set next = "$&next"

* Bitline swing of each column as WWL starts to fall, signed by the value it must hold, so a
* write-back of the wrong value gives a negative swing
meas tran wbl0_close find v(xdut.wbl0) at=$close
meas tran wbln0_close find v(xdut.wbln0) at=$close
meas tran wbl1_close find v(xdut.wbl1) at=$close
meas tran wbln1_close find v(xdut.wbln1) at=$close
let swing0_mv = (2 * v(expect0)[0] - 1) * (wbl0_close - wbln0_close) * 1000
let swing1_mv = (2 * v(expect1)[0] - 1) * (wbl1_close - wbln1_close) * 1000

* Take the least swing of the half-selected columns
let halves = 0
let swing_mv = 0
if v(cle0)[0] lt v(vdd)[0] / 2
  let halves = 1
  let swing_mv = swing0_mv
end
if v(cle1)[0] lt v(vdd)[0] / 2
  if halves eq 0
    let swing_mv = swing1_mv
  end
  if swing1_mv lt swing_mv
    let swing_mv = swing1_mv
  end
  let halves = halves + 1
end

* Supply less the lowest write bitline at the start of the next cycle
meas tran supply_next find v(vddwb) at=$next
meas tran wbl0_next find v(xdut.wbl0) at=$next
meas tran wbln0_next find v(xdut.wbln0) at=$next
meas tran wbl1_next find v(xdut.wbl1) at=$next
meas tran wbln1_next find v(xdut.wbln1) at=$next
let low0 = (wbl0_next + wbln0_next - abs(wbl0_next - wbln0_next)) / 2
let low1 = (wbl1_next + wbln1_next - abs(wbl1_next - wbln1_next)) / 2
let lowest = (low0 + low1 - abs(low0 - low1)) / 2
let precharge_gap_mv = (supply_next - lowest) * 1000

echo "swing0_mv = $&swing0_mv"
echo "swing1_mv = $&swing1_mv"
if halves gt 0
  echo "swing_mv = $&swing_mv"
end
echo "precharge_gap_mv = $&precharge_gap_mv"
.endc
