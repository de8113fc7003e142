levels bench: first-stage rest and low levels against the trip replica, proteretic legs off

* supply ramp with vrep 100 mV under vload, hold until the bias net has settled, then 100 mV over
vsup vload 0 pwl(0 0 5u {vdd})
vrep vrep 0 pwl(0 0 {0.5u / vdd} 0 5u {vdd - 0.1} 20u {vdd - 0.1} 20.1u {vdd + 0.1} 30u {vdd + 0.1})
xdut vrep vload 0 0 gate control
xsw vload vload gate switch

.tran 10n 30u 0 50n

.control
pre_set num_threads=1
run

meas tran rest_v find v(xdut.first) at=20u
meas tran trip_v find v(xdut.trip) at=20u
meas tran closed_v find v(xdut.first) at=30u
meas tran gate_open find v(gate) at=20u
meas tran gate_closed find v(gate) at=30u
meas tran vload_v find v(vload) at=30u

let settled = (gate_open gt 0.9 * vload_v) and (gate_closed lt 0.1 * vload_v)
if settled
  let swing_v = rest_v - closed_v
  print rest_v
  print closed_v
  print trip_v
  print swing_v
else
  echo "no level figure because the gate did not reach both states"
end
.endc
.end
