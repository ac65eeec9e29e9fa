* Trip point of the schematic local read inverter
vvdd vdd 0 {vdd}
vrbl rbl 0 0
vpreb preb 0 {vdd}
vrde rde 0 0
xread rbl preb rde rd grbl vdd 0 local_read

.control
op
let supply = v(vdd)
set supply = "$&supply"
dc vrbl 0 $supply 0.001
meas dc trip when v(rd)=v(rbl)
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
.endc
