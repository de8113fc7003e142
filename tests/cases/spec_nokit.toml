kit = "nokit"
limits = "signoff/harvester.limits.toml"

[rf]
frequency = "2.45 GHz"
source_impedance = "50 Ohm"
inductor_q = 35
input_power = "-12 dBm"

[supply]
target = "0.7 V"

[bias]
tail = "50 nA"

[slopes]
rise = "3.5 mV/ns"
fall = "0.6 mV/ns"
burst_width = "0.65 us"

[rectifier]
ripple = "7 mV"
nmos_width = ["4 um", "48 um"]

[replica]
min_units = 8

[devices]
lengths = ["0.13 um", "0.2 um", "0.3 um", "0.5 um", "1 um", "2 um", "4 um", "5 um"]
finger_widths = ["0.3 um", "1 um", "4 um"]
