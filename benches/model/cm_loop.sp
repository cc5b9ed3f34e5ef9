fda CMFB loop gain in the gain-of-4 stage, double injection at cmc
.include header.spice
.include cells.spice
.include $ROOT/circuits/fda_core_wires.spice
.include $ROOT/benches/pins.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Rvocm vocmsrc vocm 1k
Vcm cm 0 0.9
Rsp cm vip 50
Rsn cm vin 50
CLP outp 0 2p
CLN outn 0 2p

* fda_core wired out, so the loop can break between the CMFB diode (cmcy) and the
* stage-1 load gates (cmcx); the outputs see the feedback network as they do in use
Xbias ibias nb nbias pbias vdd 0 fda_bias
Xstage1 inp inn o1p o1n nbias cmcx pbias vdd 0 fda_stage1
Xstage2 o1p o1n outp outn vocm nb cc_on vdd 0 fda_stage2
Xcmfb outp outn vocm cmcy nbias cc_on vdd 0 fda_cmfb
Xwires cmcy outp outn 0 fda_core_wires
Xroutes inp inn o1p o1n 0 fda_core_routes
Xfeedback vip vin inp inn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=4
Vprobe cmcy ncmc dc 0
Vinject ncmc cmcx dc 0 ac 1
Iinject 0 ncmc dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 1e9
let vx = v(cmcx)
let vy = v(cmcy)
wrdata model_cm_v.dat vx vy
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 20 100 1e9
let ix = i(vinject)
let iy = i(vprobe)
wrdata model_cm_i.dat ix iy
.endc
.end
