* fda_pins: a gain code (2, 4 or 8) onto the control pins
* Each pin is driven as a standard cell's output: 0 or vdd through 1 kOhm.
* Any other code makes the output resistance infinite, which ngspice refuses.
.subckt fda_pins tap_on2 tap_on1 tap_on0 cc_on vss gain=4
.param valid = {(gain == 2) + (gain == 4) + (gain == 8)}
.param rout = {1k/valid}
VT2 d2 vss {vdd*(gain == 8)}
VT1 d1 vss {vdd*(gain == 4)}
VT0 d0 vss {vdd*(gain == 2)}
VC e vss {vdd*(gain <= 4)}
RT2 d2 tap_on2 {rout}
RT1 d1 tap_on1 {rout}
RT0 d0 tap_on0 {rout}
RC e cc_on {rout}
.ends fda_pins
