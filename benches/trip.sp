trip bench: proteretic legs against the baseline, switching errors and compensated delays

* the designed leg offsets at tt, written by the tool
.include $ROOT/views/legs.spice

.param rise_end = {1u + 1.32 / 3.5e6}
.param fall_start = {rise_end + 200n}
.param fall_end = {fall_start + (1.32 - vdd + 0.1) / 0.6e6}
.param legs_on = 0

* settle at 0 V, up at 3.5 mV/ns to the clamp level, down at 0.6 mV/ns to 100 mV under vload
vsup vload 0 {vdd}
vrep vrep 0 pwl(0 0 1u 0 {rise_end} 1.32 {fall_start} 1.32 {fall_end} {vdd - 0.1} {fall_end + 1u} {vdd - 0.1})
vrec vrec 0 pwl(0 0 1u 0 {rise_end} 1.32 {fall_start} 1.32 {fall_end} {vdd - 0.1} {fall_end + 1u} {vdd - 0.1})
eprot prot_en 0 vload 0 {legs_on}
xdut vrep vload 0 prot_en gate control
xsw vrec vload gate switch
ehalf half 0 vload 0 0.5

* the designed offsets as node levels, for the control script
von_mv on_mv 0 {early_on_mv}
voff_mv off_mv 0 {early_off_mv}

* dummy sources whose corners set a finer step on each ramp, because tran has only one maximum step
vpace_rise pace_rise 0 pulse(0 1 1u 1n 1n 1n 4n {ceil((rise_end - 1u) / 4n)})
vpace_fall pace pace_rise pulse(0 1 {fall_start} 2n 2n 2n 8n {ceil((fall_end - fall_start) / 8n)})
rpace pace 0 1k

.tran 1n {fall_end + 1u} 0 20n

.control
pre_set num_threads=1

* baseline: legs off, as on the delay bench
run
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
  let base_rise_ns = (gate_down - vrep_up) * 1e9
  let base_fall_ns = (gate_up - vrep_down) * 1e9
  print base_rise_ns
  print base_fall_ns
else
  echo "no baseline figure because the gate did not close on the rise and open on the fall"
end

* legs on
alterparam legs_on = 1
reset
run
meas tran gate_before find v(gate) at=1u
meas tran gate_high find v(gate) at=1.5771429u
let last = length(time) - 1
let half_v = v(half)[last]
let overdrive = v(vrep) - v(vload)
let switched = (gate_before gt half_v) and (gate_high lt half_v) and (v(gate)[last] gt half_v)
if switched
  meas tran vrep_up when v(vrep)=v(vload) rise=1
  meas tran vrep_down when v(vrep)=v(vload) fall=1
  meas tran gate_down when v(gate)=v(half) fall=1 td=1u
  meas tran gate_up when v(gate)=v(half) rise=1 td=1.5771429u
  meas tran on_error find overdrive when v(gate)=v(half) fall=1 td=1u
  meas tran off_error find overdrive when v(gate)=v(half) rise=1 td=1.5771429u
  let on_error_mv = on_error * 1e3
  let off_error_mv = off_error * 1e3
  let rise_ns = (gate_down - vrep_up) * 1e9
  let fall_ns = (gate_up - vrep_down) * 1e9
  print on_error_mv
  print off_error_mv
  print rise_ns
  print fall_ns
  * compensated delay less its prediction: baseline less the designed offset over the slope
  if tran1.switched
    let rise_error_ns = rise_ns - (tran1.base_rise_ns - v(on_mv)[0] / 3.5)
    let fall_error_ns = fall_ns - (tran1.base_fall_ns - v(off_mv)[0] / 0.6)
    print rise_error_ns
    print fall_error_ns
  end
else
  echo "no trip figure because the gate did not close on the rise and open on the fall"
end
.endc
.end
