# Rows and corners for the tests of the swept-run generators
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

[[cell]]
name = "fda_stage1"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "stb_dm"
deck = "benches/stb_dm.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"
post = "python3 benches/hd3_figures.py --f0 1e6 --periods 8"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "dm_phase_margin"
figure = "stb_dm.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -50
unit = "dBc"

[[spec]]
name = "cm_shift_1mhz"
figure = "hd3.cm_shift_mv"
min = -5
max = 5
unit = "mV"

[[spec]]
name = "cm_ripple_1mhz"
figure = "hd3.cm_ripple_mv"
max = 10
unit = "mV"

[[spec]]
name = "psrr_dm_1mhz"
figure = "psrr.psrr_dm_1mhz_db"
max = -50
unit = "dB"
samples = 3
