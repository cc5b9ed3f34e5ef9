fda recovery from input overdrive
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9

* 0.5 V a side at the source from 0.1 us, released at 5.1 us to 0.1 V differential
* (vin above vip) for 0.4 V out, with 5 ns edges
* The post line in signoff/fda.toml repeats the release time, so change both together.
Vsp sp 0 pwl(0 0.9 0.1u 0.9 0.105u 1.4 5.1u 1.4 5.105u 0.85)
Vsn sn 0 pwl(0 0.9 0.1u 0.9 0.105u 0.4 5.1u 0.4 5.105u 0.95)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 10.1u 0 5n
let vout = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vgsp = v(xdut.inp)-v(xdut.xcore.o1p)
let vgsn = v(xdut.inn)-v(xdut.xcore.o1n)
wrdata overdrive.dat vout vcm vgsp vgsn
.endc
.end
