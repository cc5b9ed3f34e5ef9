fda HD3 at 1 MHz, 0.8 Vpp differential out
.param gain = 4
.include $ROOT/benches/fixture.spice
.options reltol=1e-5
* differential output, V peak-to-peak
.param swing = 0.8

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* swing/gain peak-to-peak differential at the source, half on each side
Vsp sp cm dc 0 sin(0 {swing/(4*gain)} 1meg)
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 2n
let vout = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vref = v(vocm)
wrdata hd3.dat vout vcm vref
.endc
.end
