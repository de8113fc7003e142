* small extracted netlist with a known capacitance on vrep
.subckt replica rf_p rf_n vrep vss
X2 vrep__label3xt5 vss__label2xt0 cap_cmim l=2.0u w=3.0u
Cw0 rf_n rf_p 9.5e-16
Cw1 rf_n vrep__label3xn7 2f
Cw2 vrep__label3xt0 vss 0.5f
Cw3 vrep__a vrep__b 7f
R0 vrep__a vrep__b 1.5
.ends replica
