* fda bench fixture: 50 Ohm source, vocm source resistance, 2 pF ADC loads
.param cload = 2p
.include $ROOT/circuits/fda_gain4.spice

Rsp sp vip 50
Rsn sn vin 50
* ADC reference output resistance
Rvocm vocmsrc vocm 1k
Xdut vip vin outp outn vocm ibias vdd 0 fda_gain4
CLP outp 0 {cload}
CLN outn 0 {cload}
