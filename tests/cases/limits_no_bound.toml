kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 27

[[spec]]
name = "switch_on_resistance"
figure = "switch.ron_kohm"
unit = "kOhm"
