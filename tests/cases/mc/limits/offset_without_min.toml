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

[[spec]]
name = "gm_over_ib_error"
figure = "gm.err_pct"
max = 20
unit = "%"
about = "largest |Gm/Ib over the sizer's prediction - 1| at Ib = 1, 2, 5, 10, 20 and 50 nA, same process, temperature and supply"

[[spec]]
name = "asymmetry"
figure = "iout.asym_pct"
max = 3
unit = "%"
about = "|Iout(+50 mV) + Iout(-50 mV)| / Ib at Ib = 1 nA, the worse of the upward and the downward sweep"
at = {ib = "1n"}

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "least DC voltage gain at Ib = 1, 2, 5, 10, 20 and 50 nA"

[[spec]]
name = "quiescent"
figure = "op.iq_over_ib"
max = 3
about = "all current drawn from the supply and the bias pin, over Ib, at Ib = 10 nA"
at = {ib = "10n"}

[[spec]]
name = "offset_3sigma"
figure = "mc.offset_mv"
max = 15
unit = "mV"
about = "input offset, mean -/+ 3 sigma of 40 mismatch samples at the minimum supply"
samples = 40
statistic = "3sigma"
corners = ["tt_vmin"]

[[spec]]
name = "yield"
figure = "mc.pass_all"
min = 0.95
about = "share of mismatch samples at the minimum supply in which every binding row holds within the sample (offset: |offset| <= 15 mV)"
samples = 40
statistic = "mean"
corners = ["tt_vmin"]

[[spec]]
name = "gm_over_ib_error_100p"
figure = "gm.err_pct"
max = 20
unit = "%"
about = "stretch: the same from Ib = 100 pA up"
at = {ib_min = "100p"}
stretch = true

[[spec]]
name = "asymmetry_100p"
figure = "iout.asym_pct"
max = 3
unit = "%"
about = "stretch: asymmetry at Ib = 100 pA"
at = {ib = "100p"}
stretch = true

[[spec]]
name = "dc_gain_100p"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "stretch: least DC gain from Ib = 100 pA up"
at = {ib_min = "100p"}
stretch = true

[[spec]]
name = "area"
figure = "sym_cascode_ota.area_um2"
max = 10000
unit = "um2"
about = "stretch: bounding box of the whole OTA, guard rings included, at most 0.01 mm2"
stretch = true
