* stand-in control cell for the hold bench: a sharp decision on a filtered vrep, a trip set by the
* output state, and the state seen through an ideal delay line, so trips in the proteretic order
* oscillate at a known period and trips in the hysteretic order settle
*
* answers at vdd = 0.7 V with the defaults below (open_trip -30 mV, closed_trip +30 mV, so vrep at
* -20 and +8 mV lies between them)
*   the gate crosses vload/2 delay = 20 ns after each decision and the state follows state_delay =
*   500 ns later, so the decision flips again at once: one crossing every 520 ns
*   lower rest: the 50 ns filter reaches -30 mV 93 ns after the ramp ends at 0.5228571 us, first
*   crossing 0.6360 us, then 1.6760 to 5.3160 us in the window 1.5228571 to 5.5228571 us: 8
*   upper rest: the filter falls through +30 mV 166.4 ns after the fall starts at 6.5571429 us, first
*   crossing 6.7435 us, then 7.7835 to 11.4235 us in the window 7.7104762 to 11.7104762 us: 8
*   supply power 0.49/3.5meg = 140 nW open, 0.49/7meg = 70 nW closed

.subckt control vrep vload vss prot_en gate open_trip=-30m closed_trip=30m delay=20n state_delay=500n
+ roff=3.5meg ron=7meg

* vrep seen through 50 ns, far below the ripple
rfilter vrep seen 1k
cfilter seen vss 50p

* output state, 1 while the gate is below vload/2, through a matched delay line
bstate state_in vss v = 0.5 * (1 - tanh((v(gate, vss) - v(vload, vss) / 2) / 1m))
rline state_in line_in 1k
tline line_in vss line_out vss z0=1k td={state_delay}
rend line_out vss 1k

* trip and decision
btrip trip vss v = 2 * v(line_out, vss) * closed_trip + (1 - 2 * v(line_out, vss)) * open_trip
bdecide decide vss v = 0.5 * (1 + tanh((v(seen, vload) - v(trip, vss)) / 0.1m))
bout out vss v = v(decide, vss) * v(vload, vss)

* gate, a time constant of delay / ln 2 towards its rail
cdelay slow vss 1p
bdelay vss slow i = 1p * (v(vload, vss) * (1 - v(decide, vss)) - v(slow, vss)) / delay * ln(2)
egate drive vss slow vss 1
rgate drive gate 1k

* supply
bsupply vload vss i = v(vload, vss) * (v(state_in, vss) / ron + (1 - v(state_in, vss)) / roff)
.ends control
