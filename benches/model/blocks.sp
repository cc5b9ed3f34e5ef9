fda_core block runs for the model fit
.include header.spice
.include cells.spice
.include $ROOT/circuits/fda_core.spice
.include $ROOT/benches/pins.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocm 0 0.9

* the gain-of-4 stage as in use, so the operating point is the stage's own
Vcm cm 0 0.9
Rsp cm vip 50
Rsn cm vin 50
Xcore inp inn outp outn vocm ibias cc_on vdd 0 fda_core
Xfeedback vip vin sump sumn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=4
CLP outp 0 2p
CLN outn 0 2p

* AC drive through 1 F holds the summing nodes from 100 Hz up, which opens the loop there
* and leaves R2 and Cf on the outputs; the meters read the current into the op amp's pins
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 180
Cdrivep drivep sump 1
Cdriven driven sumn 1
Vmeterp sump inp dc 0
Vmetern sumn inn dc 0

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
let o1p = v(xcore.o1p)
let o1n = v(xcore.o1n)
let cmc = v(xcore.cmc)
let pbias = v(xcore.pbias)
let nbias = v(xcore.nbias)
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

.endc
.end
