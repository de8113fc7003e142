* stand-in control cell with known answers: a sharp decision at a trip point, a first-order delay to
* the gate that crosses vload/2 exactly delay_on (falling) or delay_off (rising) after the decision,
* and a supply current set by the output state
*
* answers at vdd = 0.7 V with the defaults below
*   quiescent  off_nw = 0.49/3.5meg = 140, on_nw = 0.49/7meg = 70, power_nw = 140
*   offset     offset_mv = 5
*   delay      rise_ns = 30 + 5/3.5 = 31.43, fall_ns = 80 - 5/0.6 = 71.67
*   trip       base_rise_ns = 31.43, base_fall_ns = 71.67 (the delay figures, legs off),
*              on_error_mv = -20 + 3.5*30 = 85, off_error_mv = 10 - 0.6*80 = -38,
*              rise_ns = 30 - 20/3.5 = 24.29, fall_ns = 80 - 10/0.6 = 63.33, and with designed offsets
*              of 20 and 10 mV rise_error_ns = 24.29 - (31.43 - 20/3.5) = -1.43,
*              fall_error_ns = 63.33 - (71.67 - 10/0.6) = 8.33
*   legs       on_trip_mv = -20, off_trip_mv = 10, idle_trip_mv = 5 (second-stage output at out)
*   supply     release_v = 0.5 + 80 ns x 35 mV/us = 0.5028, engage_v = 0.45 - 30 ns x 35 mV/us =
*              0.4490, hysteresis_mv = 53.8, held_ok = 1 (gate held low below the detector)
*   gating     decision_ok = 1, gate_low_max_v = 0.7*2^(-234.29/30) = 3.12 mV (decision 22.86 ns
*              into the rising ramp, window from 257.14 ns, about 2.9 mV simulated with the 20 ns hold
*              step), gate_high_min_v = 0.7*(1 - 2^(-383.33/80)) = 0.6747 V (decision 150 ns into the
*              falling ramp, window from 533.33 ns)

.subckt control vrep vload vss prot_en gate offset=5m early_on=-20m early_off=10m delay_on=30n
+ delay_off=80n roff=3.5meg ron=7meg release=0.5 engage=0.45

* state from the output
bon on vss v = 0.5 * (1 - tanh((v(gate, vss) - v(vload, vss) / 2) / 10m))
benable enable vss v = 0.5 * (1 + tanh((v(prot_en, vss) - v(vload, vss) / 2) / 10m))

* trip point and decision
btrip trip vss v = v(enable, vss) * (v(on, vss) * early_off + (1 - v(on, vss)) * early_on)
+ + (1 - v(enable, vss)) * offset
bdecide decide vss v = 0.5 * (1 + tanh((v(vrep, vload) - v(trip, vss)) / 0.1m))
bout out vss v = v(decide, vss) * v(vload, vss)

* delay, a time constant of delay / ln 2 for each edge
cdelay slow vss 1p
bdelay vss slow i = 1p * (v(vload, vss) * (1 - v(decide, vss)) * v(good, vss) - v(slow, vss))
+ / (v(vload, vss) * (1 - v(decide, vss)) * v(good, vss) > v(slow, vss) ? delay_off : delay_on) * ln(2)
* supply-good detector with its hysteresis, the gate held low below it
bgoodset goodset vss v = v(vload, vss) > (v(good, vss) > 0.5 ? engage : release) ? 1 : 0
rgood goodset good 1k
cgood good vss 1p

* the gate is driven through 1 kOhm, so a bench may hold it with a source
egate drive vss slow vss 1
rgate drive gate 1k

* supply
bsupply vload vss i = v(vload, vss) * (v(on, vss) / ron + (1 - v(on, vss)) / roff)
.ends control
