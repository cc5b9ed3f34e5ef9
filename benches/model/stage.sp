fda gain-of-4 stage on the Verilog-A model of fda_core
.include header.spice
.include cells.spice
.include model_card.spice
.include $ROOT/benches/pins.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 dc 0.9 ac 0
Rvocm vocmsrc vocm 1k
Vcm cm 0 dc 0.9 ac 0
Vsp sp sine dc 0 ac 0.5
Vsine sine cm dc 0 sin(0 0.05 1meg)
Esn sn cm sp cm -1
Rsp sp vip 50
Rsn sn vin 50
CLP outp 0 2p
CLN outn 0 2p

* DM loop broken between the feedback network and the model's pins, as in stb_dm
Ncore ap an outp outn vocm ibias vdd 0 fda_core_fit
Xfeedback vip vin fp fn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=4
Vprobep fp np dc 0
Vinjectp np ap dc 0 ac 0
Iinjectp 0 np dc 0 ac 0
Vproben fn nn dc 0
Vinjectn nn an dc 0 ac 0 180
Iinjectn 0 nn dc 0 ac 0 180

* a second instance with its inputs held reads the model's own CM loop from its vocm response
Vocmheld vocmheldsrc 0 dc 0.9 ac 0
Rvocmheld vocmheldsrc vocmheld 1k
Vheld held 0 0.9
Iheld vdd ibiasheld 20u
Nheld held held heldp heldn vocmheld ibiasheld vdd 0 fda_core_fit
CLPHELD heldp 0 2p
CLNHELD heldn 0 2p

.control
set wr_singlescale
set wr_vecnames

* closed-loop gain
ac dec 40 1e3 1e9
let gain = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata model_gain.dat gain

* vocm to output CM of the held instance
alter @vsp[acmag]=0
alter @vocmheld[acmag]=1
ac dec 40 1e3 1e9
let vocm_gain = (v(heldp)+v(heldn))/2/v(vocmheld)
wrdata model_vocm.dat vocm_gain
alter @vocmheld[acmag]=0

* source CM to differential output
alter @vcm[acmag]=1
ac lin 21 0.5meg 2meg
let cm_dm = (v(outp)-v(outn))/v(cm)
wrdata model_cm2dm.dat cm_dm
alter @vcm[acmag]=0

* DM loop gain by double injection
alter @vinjectp[acmag]=1
alter @vinjectn[acmag]=1
ac dec 40 1e3 1e10
let vx = v(ap)-v(an)
let vy = v(fp)-v(fn)
wrdata model_dm_v.dat vx vy
alter @vinjectp[acmag]=0
alter @vinjectn[acmag]=0
alter @iinjectp[acmag]=1
alter @iinjectn[acmag]=1
ac dec 40 1e3 1e10
let ix = i(vinjectp)-i(vinjectn)
let iy = i(vprobep)-i(vproben)
wrdata model_dm_i.dat ix iy
alter @iinjectp[acmag]=0
alter @iinjectn[acmag]=0

* HD3 at 1 MHz, 0.4 V peak differential out
tran 1n 12u 0 2n
let vout = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vref = v(vocm)
wrdata model_hd3.dat vout vcm vref
.endc
.end
