include = "tests/cases/values_limits.toml"

[[corner]]
name = "x_ss_m20_1v71_rc_low"
process = "ss"
vdd = 1.71
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "x_ff_85_1v71_rc_high"
process = "ff"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "x_tt_85_1v71_rc_low"
process = "tt"
vdd = 1.71
temp = 85
res = "low"
cap = "low"
