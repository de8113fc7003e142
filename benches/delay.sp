delay bench: vrep crossing vload to the switch gate at vload/2, proteretic legs off

.param rise_end = {1u + 1.32 / 3.5e6}
.param fall_start = {rise_end + 200n}
.param fall_end = {fall_start + (1.32 - vdd + 0.1) / 0.6e6}

* settle at 0 V, up at 3.5 mV/ns to the clamp level, down at 0.6 mV/ns to 100 mV under vload
vsup vload 0 {vdd}
vrep vrep 0 pwl(0 0 1u 0 {rise_end} 1.32 {fall_start} 1.32 {fall_end} {vdd - 0.1} {fall_end + 1u} {vdd - 0.1})
vrec vrec 0 pwl(0 0 1u 0 {rise_end} 1.32 {fall_start} 1.32 {fall_end} {vdd - 0.1} {fall_end + 1u} {vdd - 0.1})
xdut vrep vload 0 0 gate control
xsw vrec vload gate switch
ehalf half 0 vload 0 0.5

* dummy sources whose corners set a finer step on each ramp, because tran has only one maximum step
vpace_rise pace_rise 0 pulse(0 1 1u 1n 1n 1n 4n {ceil((rise_end - 1u) / 4n)})
vpace_fall pace pace_rise pulse(0 1 {fall_start} 2n 2n 2n 8n {ceil((fall_end - fall_start) / 8n)})
rpace pace 0 1k

.tran 1n {fall_end + 1u} 0 20n

.control
pre_set num_threads=1
run

* gate open before the rise, closed after the high hold, open at the end
meas tran gate_before find v(gate) at=1u
meas tran gate_high find v(gate) at=1.5771429u
let last = length(time) - 1
let half_v = v(half)[last]

let switched = (gate_before gt half_v) and (gate_high lt half_v) and (v(gate)[last] gt half_v)
if switched
  meas tran vrep_up when v(vrep)=v(vload) rise=1
  meas tran vrep_down when v(vrep)=v(vload) fall=1
  meas tran gate_down when v(gate)=v(half) fall=1 td=1u
  meas tran gate_up when v(gate)=v(half) rise=1 td=1.5771429u
  let rise_ns = (gate_down - vrep_up) * 1e9
  let fall_ns = (gate_up - vrep_down) * 1e9
  print rise_ns
  print fall_ns
else
  echo "no delay figure because the gate did not close on the rise and open on the fall"
end
.endc
.end
