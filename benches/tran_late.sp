fda power-up with vocm and the source common mode arriving late
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice

* supply and reference first, vocm and the source common mode 9 us later
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd ibias pwl(0 0 1u 20u)
Vocm vocmsrc 0 pwl(0 0 10u 0 11u 0.9)
Vcm cm 0 pwl(0 0 10u 0 11u 0.9)
Vsp sp cm 0
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 40u 0 20n
let vcm = (v(outp)+v(outn))/2
let vref = v(vocm)
let psupply = -v(vdd)*i(vdd)
wrdata tran_late.dat vcm vref psupply
.endc
.end
