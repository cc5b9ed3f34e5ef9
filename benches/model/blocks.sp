fda_core block runs for the model fit
.include header.spice
.include cells.spice
.include $ROOT/circuits/fda_core_wires.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocm 0 0.9
Vsum sum 0 0.9

* fda_core wired out, so the CM loop can break at cmc (cmcy from the CMFB diode, cmcx to the loads)
Xbias ibias nb nbias pbias vdd 0 fda_bias
Xstage1 inp inn o1p o1n nbias cmcx pbias vdd 0 fda_stage1
Xstage2 o1p o1n outp outn nb vdd 0 fda_stage2
Xcmfb outp outn vocm cmcy nbias vdd 0 fda_cmfb
Xwires cmcy outp outn 0 fda_core_wires
Vprobe cmcy ncmc dc 0
Vinject ncmc cmcx dc 0 ac 0
Iinject 0 ncmc dc 0 ac 0

* loads as in the gain-of-4 stage: R2 and Cf to the virtual ground, 2 pF
Xfeedback sum sum sum sum outp outn 0 fda_feedback
CLP outp 0 2p
CLN outn 0 2p

* DC servo: each output returns to the opposite input through 1 GH, open from 1 kHz up
Lservop outn inp 1e9
Lservon outp inn 1e9

* AC drive through 1 F, shorted from 1 kHz up; the meters read the input current
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 180
Vmeterp drivep meterp dc 0
Vmetern driven metern dc 0
Cdrivep meterp inp 1
Cdriven metern inn 1

.control
set wr_singlescale
set wr_vecnames

op
let vid = v(inp)-v(inn)
let outcm = (v(outp)+v(outn))/2
let vic = (v(inp)+v(inn))/2
let supply = -i(vdd)
let bias = v(ibias)
let vocm_current = i(vocm)
let o1p = v(o1p)
let o1n = v(o1n)
let cmc = v(cmcx)
let pbias = v(pbias)
let nbias = v(nbias)
let vref = v(vocm)
wrdata model_op.dat vid outcm vic supply bias vocm_current o1p o1n cmc pbias nbias vref

* differential drive
ac dec 20 100 1e9
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adc = (v(outp)+v(outn))/2/(v(inp)-v(inn))
let ip = i(vmeterp)
let in = i(vmetern)
let vp = v(inp)
let vn = v(inn)
wrdata model_dm.dat adm adc ip in vp vn

* common-mode drive
alter @vdriven[acphase]=0
ac dec 20 100 1e9
let vic = (v(inp)+v(inn))/2
let acd = (v(outp)-v(outn))/vic
let acc = (v(outp)+v(outn))/2/vic
let ip = i(vmeterp)
let in = i(vmetern)
let vp = v(inp)
let vn = v(inn)
wrdata model_cm.dat acd acc ip in vp vn

* CM loop gain by double injection at cmc
alter @vdrivep[acmag]=0
alter @vdriven[acmag]=0
alter @vinject[acmag]=1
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
