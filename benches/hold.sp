hold bench: vrep resting inside the proteretic band with the replica's ripple, and a rest found by the circuit

* the rectifier's output resistance, written by the tool
.include $ROOT/views/source.spice

* the replica's 4.9 GHz ripple, 93 mV peak to peak in a one-unit run at tt
.param ripple = 93m
.param found = 0

* fixed rests: up at 3.5 mV/ns from 100 mV under vload to the lower rest at vload - 20 mV, 5 us, up to
* 100 mV over vload, 1 us, down at 0.6 mV/ns to the upper rest at vload + 8 mV, 5 us
vlevel level 0 pwl(0 {vdd - 0.1} 0.5u {vdd - 0.1} 0.5228571u {vdd - 0.02} 5.5228571u {vdd - 0.02}
+ 5.5571429u {vdd + 0.1} 6.5571429u {vdd + 0.1} 6.7104762u {vdd + 0.008} 11.7104762u {vdd + 0.008})

* found rest: vload on 100 pF from 100 mV under vdd, charged through the switch from an open-circuit
* vdd behind the main rectifier's output resistance, vrep on the rectifier side
bsource thevenin 0 v = (1 - found) * v(level) + found * vdd
rsource thevenin vrec {1m + found * rectifier_rout}
vripple vrep vrec sin(0 {ripple / 2} 4.9G)

* vload from the supply in the fixed rests, and on its capacitor after 0.1 us in the found rest
vsup supply 0 {vdd - 0.1 * found}
vhold hold 0 pwl(0 1 0.1u 1 0.101u {1 - found})
shold supply vload hold 0 tie
.model tie sw vt=0.5 vh=0.1 ron=1m roff=1e15
cload vload 0 100p

* control supplied through a meter
vmeter vload control_supply 0
vprot prot_en 0 {vdd}
xdut vrep control_supply 0 prot_en gate control
xsw vrec vload gate switch

* four points a ripple period
.options method=gear
.tran 50p 11.7104762u 0 50p

.control
pre_set num_threads=1
run

* crossings of vload/2 in a window: changes of the gate's side between simulated points
let points = length(time)
let side = pos(v(gate) - 0.5 * v(vload))
let change = abs(side[1,points-1] - side[0,points-2])
let after = time[1,points-1]
let lower_window = (after gt 1.5228571u) and (after le 5.5228571u)
let upper_window = (after gt 7.7104762u) and (after le 11.7104762u)
let lower_toggles = mean(change * lower_window) * (points - 1)
let upper_toggles = mean(change * upper_window) * (points - 1)

let supply_w = i(vmeter) * v(control_supply)
meas tran lower_w avg supply_w from=1.5228571u to=5.5228571u
meas tran upper_w avg supply_w from=7.7104762u to=11.7104762u
meas tran lower_gate min v(gate) from=5.4228571u to=5.5228571u
meas tran lower_vload find v(vload) at=5.5228571u
let open_ok = lower_gate gt 0.9 * lower_vload
let lower_nw = lower_w * 1e9
let upper_nw = upper_w * 1e9
print lower_toggles
print upper_toggles
print open_ok
print lower_nw
print upper_nw

* found rest
alterparam found = 1
reset
tran 50p 6u 0 50p
let points = length(time)
let side = pos(v(gate) - 0.5 * v(vload))
let change = abs(side[1,points-1] - side[0,points-2])
let after = time[1,points-1]
let window = (after gt 3u)
let found_toggles = mean(change * window) * (points - 1)
let supply_w = i(vmeter) * v(control_supply)
meas tran found_w avg supply_w from=3u to=6u
meas tran found_v find v(vload) at=6u

* share of the found rest that the second-stage output spends between 10 and 90 % of vload
let midrail = (v(xdut.out) gt 0.1 * v(vload)) and (v(xdut.out) lt 0.9 * v(vload))
meas tran midrail_share avg midrail from=3u to=6u
let midrail_pct = midrail_share * 100
let rail_ok = midrail_pct lt 10
let found_nw = found_w * 1e9
print found_toggles
print found_nw
print found_v
print midrail_pct
print rail_ok
.endc
.end
