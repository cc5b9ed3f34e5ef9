fda common-mode to differential gain at 1 MHz
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9

* both inputs driven together through their own 50 Ohm
Vcm cm 0 dc 0.9 ac 1
Vsp sp cm 0
Vsn sn cm 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 21 0.5meg 2meg
let gain = (v(outp)-v(outn))/v(cm)
wrdata cm2dm.dat gain
.endc
.end
