fda gain-of-4 stage on the Verilog-A model of fda_core, long sine record
.include header.spice
.include cells.spice
.include model_card.spice
.include $ROOT/benches/pins.spice

* source sine peak on each side, its frequency, the periods kept after settling and the steps per period
.param amplitude=0.05
.param frequency=1meg
.param settle=64
.param periods=256
.param steps=1024
.csparam tstep={1/(frequency*steps)}
.csparam tstop={(settle+periods)/frequency}

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 dc 0.9
Rvocm vocmsrc vocm 1k
Vcm cm 0 dc 0.9
Vsp sp sine dc 0
Vsine sine cm dc 0 sin(0 {amplitude} {frequency})
Esn sn cm sp cm -1
Rsp sp vip 50
Rsn sn vin 50
CLP outp 0 2p
CLN outn 0 2p

Ncore fp fn outp outn vocm ibias vdd 0 fda_core_fit
Xfeedback vip vin fp fn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Full digits in the record. With the default, the rounding of the time column alone shows as
* spurs near -123 dBc at 1 MHz.
set numdgt=15

* The maximum step is the analysis grid's step, so the simulator's points keep a fixed offset from
* the grid, and the resampling changes the gain but adds next to nothing to the harmonics.
tran $&tstep $&tstop 0 $&tstep
let vout = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2-v(vocm)
wrdata long.dat vout vcm
.endc
.end
