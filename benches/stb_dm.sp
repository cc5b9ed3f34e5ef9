fda differential loop gain, double injection at the summing nodes
.include $ROOT/circuits/fda_pga.spice
.include $ROOT/benches/pins.spice
.param cload = 2p

.param gain = 4

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Rvocm vocmsrc vocm 1k
Vcm cm 0 0.9
Rsp cm vip 50
Rsn cm vin 50
CLP outp 0 {cload}
CLN outn 0 {cload}
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain={gain}

* loop broken between the feedback network (fp, fn) and the op amp pins (ap, an)
Xcore ap an outp outn vocm ibias cc_on vdd 0 fda_core
Xfeedback vip vin fp fn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Vprobep fp np dc 0
Vinjectp np ap dc 0 ac 1
Iinjectp 0 np dc 0 ac 0
Vproben fn nn dc 0
Vinjectn nn an dc 0 ac 1 180
Iinjectn 0 nn dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e10
let vx = v(ap)-v(an)
let vy = v(fp)-v(fn)
wrdata stb_dm_v.dat vx vy
alter @vinjectp[acmag]=0
alter @vinjectn[acmag]=0
alter @iinjectp[acmag]=1
alter @iinjectn[acmag]=1
ac dec 40 1e3 1e10
let ix = i(vinjectp)-i(vinjectn)
let iy = i(vprobep)-i(vproben)
wrdata stb_dm_i.dat ix iy
.endc
.end
