fda noise referred to the source at 1 MHz
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* one differential source: sn follows sp inverted through a noiseless VCVS
Vsp sp cm dc 0 ac 0.5
Esn sn cm sp cm -1

* one side's feedback string alone, for the resistor floor
.csparam gain_code = {gain}
Vstring string 0 0.1
Xstring string string8 string4 string2 0 0 fda_feedback_string

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU gives wrong .noise results
option sparse
op
let string_ohm = -0.1/i(vstring)
let code = gain_code
wrdata noise_string.dat string_ohm code
ac lin 21 0.5meg 2meg
let gain = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata noise_gain.dat gain
noise v(outp,outn) vsp lin 21 0.5meg 2meg
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise
.endc
.end
