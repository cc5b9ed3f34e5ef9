fda gain-of-4 stage on transistors: closed-loop AC, and the DC transfer of each half
.include header.spice
.include cells.spice
.include $ROOT/circuits/fda_pga.spice
.include $ROOT/benches/pins.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Rvocm vocmsrc vocm 1k
Vcm cm 0 0.9
Vsp sp stair dc 0 ac 0.5
* A staircase of 5 us plateaus takes the differential output from -0.8 to 0.8 V in 0.1 V steps.
* A DC sweep of this circuit converged to states with one output near ground at ss_cold_rc_low,
* so the transfer is read at the plateau ends, where the stage has settled from a known start.
Vstair stair cm dc 0 pwl(
+ 0 0 1u -0.1 5u -0.1 5.05u -0.0875 10u -0.0875 10.05u -0.075 15u -0.075 15.05u -0.0625 20u -0.0625
+ 20.05u -0.05 25u -0.05 25.05u -0.0375 30u -0.0375 30.05u -0.025 35u -0.025 35.05u -0.0125 40u
+ -0.0125 40.05u 0 45u 0 45.05u 0.0125 50u 0.0125 50.05u 0.025 55u 0.025 55.05u 0.0375 60u 0.0375
+ 60.05u 0.05 65u 0.05 65.05u 0.0625 70u 0.0625 70.05u 0.075 75u 0.075 75.05u 0.0875 80u 0.0875 80.05u
+ 0.1 85u 0.1 )
Esn sn cm sp cm -1
Rsp sp vip 50
Rsn sn vin 50
Xdut vip vin outp outn vocm ibias tap_on2 tap_on1 tap_on0 cc_on vdd 0 fda_pga
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=4
CLP outp 0 2p
CLN outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e9
let gain = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata model_transistors.dat gain

* the op amp's own pins, settled at each plateau
option reltol=1e-6 vntol=1e-9
tran 10n 85u 0 50n
let vid = v(xdut.inp)-v(xdut.inn)
let outp = v(outp)
let outn = v(outn)
let vref = v(vocm)
wrdata model_staircase.dat vid outp outn vref
.endc
.end
