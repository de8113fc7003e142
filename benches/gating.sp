gating bench: on and off decisions after a supply ramp, proteretic legs on

* supply ramp with vrep 100 mV under vload and clipped at 0 V, hold, then up at 3.5 mV/ns to 100 mV
* over, hold, and down at 0.6 mV/ns to 100 mV under, hold
* the corners inside the holds at 6.2571429u and 7.5904762u put a time point on the start of each
* judged window, because meas min and max read only simulated points
vsup vload 0 pwl(0 0 5u {vdd})
vrep vrep 0 pwl(0 0 {0.5u / vdd} 0 5u {vdd - 0.1} 6u {vdd - 0.1} 6.0571429u {vdd + 0.1}
+ 6.2571429u {vdd + 0.1} 7.0571429u {vdd + 0.1} 7.3904762u {vdd - 0.1} 7.5904762u {vdd - 0.1}
+ 8.3904762u {vdd - 0.1})
xdut vrep vload 0 vload gate control
xsw vload vload gate switch

* dummy sources whose corners set a finer step on each ramp, because tran has only one maximum step
vpace_supply pace_supply 0 pulse(0 1 0 10n 10n 10n 40n 125)
vpace_rise pace_rise pace_supply pulse(0 1 6u 1n 1n 1n 4n 15)
vpace_fall pace pace_rise pulse(0 1 7.0571429u 2n 2n 2n 8n 42)
rpace pace 0 1k

.tran 1n 8.3904762u 0 20n

.control
pre_set num_threads=1
run

* the first low hold is judged whole, the high hold and the second low hold only after their first
* 200 ns, because the switch may take up to 80 ns to close and 200 ns to open
meas tran first_low min v(gate) from=5u to=6u
meas tran second_low min v(gate) from=7.5904762u to=8.3904762u
meas tran low_max max v(gate) from=6.2571429u to=7.0571429u
meas tran vload_v min v(vload) from=5u to=8.3904762u

let gate_low_max_v = low_max
let gate_high_min_v = first_low
let second_lower = second_low lt first_low
if second_lower
  let gate_high_min_v = second_low
end
let decision_ok = (gate_high_min_v gt 0.9 * vload_v) and (gate_low_max_v lt 0.1 * vload_v)
print decision_ok

* the decisions after the first, which leave out the start-up that the supply-good detector covers
let settled_ok = (second_low gt 0.9 * vload_v) and (gate_low_max_v lt 0.1 * vload_v)
print settled_ok
print gate_high_min_v
print gate_low_max_v
.endc
.end
