switch bench: on-resistance and reverse current of the power switch

* on: gate at 0 V, load side at vdd, 10 mV across
vloadon loadon 0 {vdd}
vrecon recon 0 {vdd+0.01}
vgateon gateon 0 0
xon recon loadon gateon switch

* off: gate at vload, rectifier side at 0 V
vloadoff loadoff 0 {vdd}
vrecoff recoff 0 0
xoff recoff loadoff loadoff switch

.control
op
let ron_kohm = 0.01 / (-i(vrecon)) / 1e3
let reverse_na = -i(vloadoff) * 1e9
print ron_kohm
print reverse_na
.endc
.end
