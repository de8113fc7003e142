supply bench: where the supply-good detector hands the switch to the comparator and takes it back

* vload up from 0 V to vdd in 20 us and back down in 20 us, vrep 100 mV under it and clipped at 0 V
vsup vload 0 pwl(0 0 20u {vdd} 40u 0)
brep vrep 0 v = max(v(vload) - 0.1, 0)
xdut vrep vload 0 vload gate control
xsw vload vload gate switch
ehalf half 0 vload 0 0.5

.tran 1n 40u 0 10n

.control
pre_set num_threads=1
run

* vrep is under vload, so once the comparator has the switch it opens it
meas tran release_v find v(vload) when v(gate)=v(half) rise=last from=0 to=20u
meas tran engage_v find v(vload) when v(gate)=v(half) fall=1 td=20u

* held closed from 0.25 V up to 10 mV under the take-back level on both ramps
let open_side = pos(v(gate) - v(half))
let low_supply = (v(vload) gt 0.25) and (v(vload) lt engage_v - 0.01)
let held_ok = vecmax(open_side * low_supply) lt 0.5
let hysteresis_mv = (release_v - engage_v) * 1e3
print release_v
print engage_v
print hysteresis_mv
print held_ok
.endc
.end
