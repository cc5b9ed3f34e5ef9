# Rows for the tests of the values.csv generators
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[spec]]
name = "gain"
figure = "ac.gain"
min = 3.92
max = 4.08
unit = "V/V"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 20
unit = "nV/rtHz"

[[spec]]
name = "hd3_stretch"
figure = "hd3.hd3_dbc"
max = -60
unit = "dBc"
stretch = true

[[spec]]
name = "output_offset"
figure = "mismatch.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "model_agreement"
figure = "model.bw_error_pct"
max = 10
unit = "%"
