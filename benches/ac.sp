fda closed-loop ac
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9
Vsp sp cm dc 0 ac 0.5
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point for the log
op
let o1 = v(xdut.xcore.o1p)
let tail = v(xdut.xcore.xstage1.tail)
let neutralizer_vgs = v(xdut.inp)-v(xdut.xcore.o1p)
let cmc = v(xdut.xcore.cmc)
let pbias = v(xdut.xcore.pbias)
let nbias = v(xdut.xcore.nbias)
let outcm = (v(outp)+v(outn))/2
let cmfb_source = v(xdut.xcore.xcmfb.sa1)
let reference = v(ibias)
let pcas = v(xdut.xcore.xbias.pc)
let pcas_source = v(xdut.xcore.xbias.x4)
echo "operating point: o1p $&o1 tail $&tail neutralizer Vgs $&neutralizer_vgs cmc $&cmc pbias $&pbias nbias $&nbias output CM $&outcm CMFB source $&cmfb_source ibias pin $&reference cascode gate $&pcas cascode source $&pcas_source"

ac dec 40 1e3 1e9
let gain = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata ac.dat gain
.endc
.end
