* stand-in rectifier and replica for the sensitivity bench: 8 kOhm in parallel with 100 fF across the
* input, and an output held at 0.55 V, so every figure of the bench has a known answer

.subckt rectifier rf_p rf_n vrec vss
rin rf_p rf_n 8k
cin rf_p rf_n 100f
vout vrec vss 0.55
.ends rectifier

.subckt replica rf_p rf_n vrep vss
rrep vrep vss 1meg
.ends replica
