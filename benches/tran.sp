fda power-up and 100 kHz sine, transient
.param gain = 4
.include $ROOT/benches/fixture.spice
.param vocm = 0.9

* supply, reference, vocm and source common mode ramp together over 1 us
* The source common mode stays at 0.9 V when a run moves vocm.
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd ibias pwl(0 0 1u 20u)
Vocm vocmsrc 0 pwl(0 0 1u {vocm})
Vcm cm 0 pwl(0 0 1u 0.9)

* 100 kHz, 0.4 V peak differential out, from 30 us
Vsp sp cm dc 0 sin(0 {0.2/gain} 100k 30u)
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 80u 0 20n
let vout = v(outp)-v(outn)
let vsrc = v(sp)-v(sn)
let vcm = (v(outp)+v(outn))/2
let vref = v(vocm)
let psupply = -v(vdd)*i(vdd)
wrdata tran.dat vout vsrc vcm vref psupply
.endc
.end
