quiescent bench: control supply power with the switch open and closed, proteretic legs on

* supply ramp, vrep 100 mV under vload and clipped at 0 V, then 100 mV over
* the bias net rings for up to 11 us after the ramp at ss_cold before the open-state power is within
* 1 %, and the closed state takes 2.5 us more, so the holds are 15 us open and 5 us closed
vsup vload 0 pwl(0 0 5u {vdd})
vrep vrep 0 pwl(0 0 {0.5u / vdd} 0 5u {vdd - 0.1} 20u {vdd - 0.1} 20.0571429u {vdd + 0.1}
+ 25.0571429u {vdd + 0.1})
xdut vrep vload 0 vload gate control
xsw vload vload gate switch

* dummy sources whose corners set a finer step on each ramp, because tran has only one maximum step
vpace_supply pace_supply 0 pulse(0 1 0 10n 10n 10n 40n 125)
vpace_rise pace pace_supply pulse(0 1 20u 1n 1n 1n 4n 15)
rpace pace 0 1k

* gear integration, because trapezoidal steps leave the supply current ringing for hundreds of
* microseconds after the switch closes, and the closed window would then read the ringing's phase
.options method=gear
.tran 1n 25.0571429u 0 20n

.control
pre_set num_threads=1
run

* supply power over the last 0.5 us of each hold
let supply_w = -i(vsup) * v(vload)
meas tran off_w avg supply_w from=19.5u to=20u
meas tran on_w avg supply_w from=24.5571429u to=25.0571429u
meas tran gate_off min v(gate) from=19.5u to=20u
meas tran gate_on max v(gate) from=24.5571429u to=25.0571429u
meas tran vload_v find v(vload) at=20u

let settled = (gate_off gt 0.9 * vload_v) and (gate_on lt 0.1 * vload_v)
if settled
  let off_nw = off_w * 1e9
  let on_nw = on_w * 1e9
  let power_nw = off_nw
  let on_larger = on_nw gt off_nw
  if on_larger
    let power_nw = on_nw
  end
  print off_nw
  print on_nw
  print power_nw
else
  echo "no power figure because the gate did not reach both states by the end of its hold"
end
.endc
.end
