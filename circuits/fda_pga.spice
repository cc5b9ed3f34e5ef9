* fda_pga: inverting stage, gain x2, x4 or x8
.include fda_core.spice

.subckt fda_pga vip vin outp outn vocm ibias tap_on2 tap_on1 tap_on0 cc_on vdd vss
Xcore inp inn outp outn vocm ibias cc_on vdd vss fda_core
Xfeedback vip vin inp inn outp outn tap_on2 tap_on1 tap_on0 vdd vss fda_feedback
.ends fda_pga
