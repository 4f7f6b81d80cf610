# Specification of the cascoded symmetric subthreshold OTA on SKY130 (sky130A).
# Binding at tt and at the ss/ff extremes, including the minimum supply of 1.62 V.
# Ib is the tail current of the input pair. A bench that runs at one Ib takes it as the parameter ib;
# one that sweeps Ib takes its lowest value as ib_min (both in amperes, defaults 1n).
# No limit in this file is ever revised. A row that analysis and three recorded attempts show out of
# reach keeps its limit and gains out_of_reach, naming the records of those attempts.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_vmin"
process = "tt"
vdd = 1.62
temp = 27

[[corner]]
name = "ss_vmin"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_vmin"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_vmax"
process = "ss"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_vmax"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

