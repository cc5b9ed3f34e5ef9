* fda stage as the ADC driver sees it: 50 Ohm source, vocm source resistance, 2 pF ADC loads
.param cload = 2p
.include $ROOT/circuits/fda_pga.spice

Rsp sp vip 50
Rsn sn vin 50
* ADC reference output resistance
Rvocm vocmsrc vocm 1k
Xdut vip vin outp outn vocm ibias tap_on2 tap_on1 tap_on0 cc_on vdd 0 fda_pga
CLP outp 0 {cload}
CLN outn 0 {cload}
