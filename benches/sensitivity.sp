sensitivity bench: open-circuit rectifier output at -12 dBm available, single tone, matched

.param pav_dbm=-12 rsource=50 frequency=2.45g
.param vsource={sqrt(8*rsource*1e-3*pow(10, pav_dbm/10))}
.include $ROOT/views/matching.spice

* floating differential source, 50 Ohm in all
vsp sp mid sin(0 {vsource/2} {frequency})
vsn mid sn sin(0 {vsource/2} {frequency})
rmid mid 0 1g
rsp sp src_p {rsource/2}
rsn sn src_n {rsource/2}
xmatch src_p src_n mp mn matching

* rectifier and replica, both open
vip mp rf_p 0
vin mn rf_n 0
xrect rf_p rf_n vrec 0 rectifier
xrep rf_p rf_n vrep 0 replica

.control
pre_set num_threads=1
* 3000 periods, the last 300 (a tenth) saved for the figures
tran 10p 1224.4898n 1102.0408n 10p
* available power from the source elements as built
let amplitude = 2 * @vsp[sin][1]
let resistance = @rsp[resistance] + @rsn[resistance]
let pav_dbm = 10 * log10(amplitude * amplitude / (8 * resistance) / 1e-3)
print pav_dbm
meas tran first avg v(vrec) from=1102.0408n to=1114.2857n
meas tran last avg v(vrec) from=1212.2449n to=1224.4898n
let drift_mv = (last - first) * 1e3
print drift_mv
if abs(drift_mv) < 1
  let voc_v = last
  print voc_v
else
  echo "vrec still moves by more than 1 mV over the last tenth"
end

* input admittance of rectifier and replica at the fundamental
linearize v(rf_p) v(rf_n) i(vip)
let frequency = @vsp[sin][2]
let phase = 2 * pi * frequency * time
let vin = v(rf_p) - v(rf_n)
let vre = 2 * mean(vin * cos(phase))
let vim = -2 * mean(vin * sin(phase))
let ire = 2 * mean(i(vip) * cos(phase))
let iim = -2 * mean(i(vip) * sin(phase))
let gin = (ire * vre + iim * vim) / (vre * vre + vim * vim)
let bin = (iim * vre - ire * vim) / (vre * vre + vim * vim)
let rin_kohm = 1 / gin / 1e3
let cin_ff = bin / (2 * pi * frequency) * 1e15
let amplitude_v = sqrt(vre * vre + vim * vim)
print rin_kohm
print cin_ff
print amplitude_v
.endc
.end
