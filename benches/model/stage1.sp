fda_stage1 differential output current against differential input, outputs held
.include header.spice
.include cells.spice
.include stage1_op.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias ibias nb nbias pbias vdd 0 fda_bias
Xstage1 inp inn o1p o1n nbias cmc pbias vdd 0 fda_stage1

* outputs and cmc held where the amplifier's operating point puts them
Vo1p o1p 0 {o1p}
Vo1n o1n 0 {o1n}
Vcmc cmc 0 {cmc}
Vic ic 0 {vic}
Vid id 0 0
Einp inp ic id 0 0.5
Einn inn ic id 0 -0.5

.control
set wr_singlescale
set wr_vecnames
dc vid -0.6 0.6 0.01
let current = i(vo1p)-i(vo1n)
wrdata model_stage1.dat current
.endc
.end
