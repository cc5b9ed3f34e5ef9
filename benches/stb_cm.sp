fda common-mode loop gain, double injection at cmc
.include $ROOT/circuits/fda_pga.spice
.include $ROOT/benches/pins.spice

.param gain = 4

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Rvocm vocmsrc vocm 1k
Vcm cm 0 0.9
Rsp cm vip 50
Rsn cm vin 50
CLP outp 0 2p
CLN outn 0 2p
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain={gain}

* fda_core wired out here, so the loop can break between the CMFB diode (cmcy)
* and the stage-1 load gates (cmcx)
Xbias ibias nb nbias pbias vdd 0 fda_bias
Xstage1 inp inn o1p o1n nbias cmcx pbias vdd 0 fda_stage1
Xstage2 o1p o1n outp outn vocm nb cc_on vdd 0 fda_stage2
Xcmfb outp outn vocm cmcy nbias cc_on vdd 0 fda_cmfb
Xwires cmcy outp outn 0 fda_core_wires
Xroutes inp inn o1p o1n 0 fda_core_routes
Xfeedback vip vin inp inn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Vprobe cmcy ncmc dc 0
Vinject ncmc cmcx dc 0 ac 1
Iinject 0 ncmc dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e10
let vx = v(cmcx)
let vy = v(cmcy)
wrdata stb_cm_v.dat vx vy
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1e3 1e10
let ix = i(vinject)
let iy = i(vprobe)
wrdata stb_cm_i.dat ix iy
.endc
.end
