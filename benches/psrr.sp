fda supply rejection, differential and common mode
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice

* the supply alone carries the AC; the 20 uA reference, vocm through its 1 kOhm and the
* source through its 50 Ohm stay quiet
Vdd vdd 0 dc {vdd} ac 1
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9

* both inputs at 0.9 V through their own 50 Ohm
Vcm cm 0 0.9
Vsp sp cm 0
Vsn sn cm 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100k 100meg
let dm = (v(outp)-v(outn))/v(vdd)
let cm = (v(outp)+v(outn))/2/v(vdd)
wrdata psrr.dat dm cm
.endc
.end
