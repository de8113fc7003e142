coldstart bench: vload charged from 0 V through the switch by the rectifier and replica at 0.8 V

* the output resistances and capacitances of rectifier and replica, written by the tool
.include $ROOT/views/source.spice

vopen open 0 0.8
rmain open vrec {rectifier_rout}
cmain vrec 0 {rectifier_cap}
rreplica open vrep {replica_rout}
creplica vrep 0 {replica_cap}
cload vload 0 100p
.ic v(vload)=0
xdut vrep vload 0 vload gate control
xsw vrec vload gate switch
ehalf half 0 vload 0 0.5

.options method=gear
.tran 1n 20u 0 10n

.control
pre_set num_threads=1
run

meas tran vload_v find v(vload) at=20u
* crossings of vload/2 while vload is above 0.6 V: changes of the gate's side between simulated points
let points = length(time)
let side = pos(v(gate) - v(half))
let change = abs(side[1,points-1] - side[0,points-2])
let after = v(vload)[1,points-1] gt 0.6
let toggles = mean(change * after) * (points - 1)
print vload_v
print toggles
.endc
.end
