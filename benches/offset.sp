offset bench: comparator input offset at vload = vdd, proteretic legs off

vsup vload 0 {vdd}
vdiff vrep vload 0
xdut vrep vload 0 0 gate control
ehalf half 0 vload 0 0.5

.control
pre_set num_threads=1
dc vdiff -80m 80m 0.1m

* vdiff is vrep minus vload
let last = length(v(gate)) - 1
let crossed = (v(gate)[0] gt v(half)[0]) and (v(gate)[last] lt v(half)[last])
if crossed
  meas dc crossing when v(gate)=v(half) fall=1
  let offset_mv = crossing * 1e3
  print offset_mv
else
  echo "no offset figure because the gate does not fall through vload/2 inside the sweep"
end
.endc
.end
