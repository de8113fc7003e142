* stand-in switch with a known answer: 1.5 kOhm while the gate is low, 3 nA reverse while it is high
.subckt switch vrec vload gate
bon vrec vload i = (v(vrec) - v(vload)) / 1500 * (v(gate) < 0.35 ? 1 : 0)
boff vload vrec i = 3n * (v(vload) - v(vrec)) / 0.7 * (v(gate) < 0.35 ? 0 : 1)
.ends switch
