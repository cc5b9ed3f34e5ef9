fda noise spectrum referred to the source, 1 kHz to 100 MHz
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* one differential source: sn follows sp inverted through a noiseless VCVS
Vsp sp cm dc 0 ac 0.5
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU gives wrong .noise results
option sparse
ac dec 20 1k 100meg
let gain = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata noise_spectrum_gain.dat gain
noise v(outp,outn) vsp dec 20 1k 100meg
setplot noise1
let onoise = onoise_spectrum
wrdata noise_spectrum.dat onoise
.endc
.end
