legs bench: static trip points with each proteretic leg enabled, the switch gate held

* the gate is held by a source, so the legs' arming follows it and not the comparator:
* gate high (switch open) enables the early-on leg, gate low the early-off leg, prot_en low neither
vsup vload 0 {vdd}
vdiff vrep vload 0
vgate gate 0 {vdd}
vprot prot_en 0 {vdd}
xdut vrep vload 0 prot_en gate control
ehalf half 0 vload 0 0.5

.control
pre_set num_threads=1
* vdiff is vrep minus vload, the trip is where the second-stage output rises through vload/2
dc vdiff -150m 150m 0.25m
meas dc on_trip when v(xdut.out)=v(half) rise=1
let on_trip_mv = on_trip * 1e3
print on_trip_mv
alter vgate dc=0
dc vdiff -150m 150m 0.25m
meas dc off_trip when v(xdut.out)=v(half) rise=1
let off_trip_mv = off_trip * 1e3
print off_trip_mv
alter vprot dc=0
dc vdiff -150m 150m 0.25m
meas dc idle_trip when v(xdut.out)=v(half) rise=1
let idle_trip_mv = idle_trip * 1e3
print idle_trip_mv
.endc
.end
