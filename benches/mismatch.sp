fda output offset and output common-mode error under mismatch
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9

* both inputs at 0.9 V through their own 50 Ohm
Vcm cm 0 0.9
Vsp sp cm 0
Vsn sn cm 0

.control
set num_threads=1
op
let offset_mv = (v(outp)-v(outn))*1e3
let cm_error_mv = ((v(outp)+v(outn))/2-v(vocm))*1e3
print offset_mv cm_error_mv
.endc
.end
