fda switch-network junctions at 1.6 Vpp differential out, 1 MHz
.param gain = 4
.include $ROOT/benches/fixture.spice
* differential output, V peak-to-peak
.param swing = 1.6

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
.param vocm = 0.9
Vocm vocmsrc 0 {vocm}
Vcm cm 0 0.9

* swing/gain peak-to-peak differential at the source, half on each side
Vsp sp cm dc 0 sin(0 {swing/(4*gain)} 1meg)
Esn sn cm sp cm -1

* the isolated wells and their switches' terminals, and the switch-network nodes
* whose diffusions sit in the substrate or in an n-well on vdd
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xfeedback.k8p) v(xdut.xfeedback.t8p) v(xdut.xfeedback.c8p) v(xdut.xfeedback.k4p)
+ v(xdut.xfeedback.t4p) v(xdut.xfeedback.c4p) v(xdut.xfeedback.k2p) v(xdut.xfeedback.t2p)
+ v(xdut.xfeedback.c2p) v(xdut.inn) v(xdut.xcore.xstage2.b1p) v(xdut.xcore.xstage2.r1p)
+ v(xdut.xcore.xstage2.z1p) v(xdut.xcore.xstage2.b2p) v(xdut.xcore.xstage2.m2p)
+ v(xdut.xcore.xstage2.w1p) v(xdut.xfeedback.k8n) v(xdut.xfeedback.t8n)
+ v(xdut.xfeedback.c8n) v(xdut.xfeedback.k4n) v(xdut.xfeedback.t4n) v(xdut.xfeedback.c4n)
+ v(xdut.xfeedback.k2n) v(xdut.xfeedback.t2n) v(xdut.xfeedback.c2n) v(xdut.inp)
+ v(xdut.xcore.xstage2.b1n) v(xdut.xcore.xstage2.r1n) v(xdut.xcore.xstage2.z1n)
+ v(xdut.xcore.xstage2.b2n) v(xdut.xcore.xstage2.m2n) v(xdut.xcore.xstage2.w1n) v(outp)
+ v(outn) v(xdut.xcore.xstage2.ro1) v(xdut.xcore.xstage2.vh) v(xdut.xcore.xcmfb.da)
+ v(xdut.xcore.xcmfb.db) v(xdut.xcore.xcmfb.dm) v(xdut.xcore.xcmfb.spill)
+ v(xdut.xcore.xcmfb.sink) v(xdut.xcore.cmc) v(vdd)
tran 1n 3u 0 2n
wrdata junctions.dat v(xdut.xfeedback.k8p) v(xdut.xfeedback.t8p) v(xdut.xfeedback.c8p) v(xdut.xfeedback.k4p)
+ v(xdut.xfeedback.t4p) v(xdut.xfeedback.c4p) v(xdut.xfeedback.k2p) v(xdut.xfeedback.t2p)
+ v(xdut.xfeedback.c2p) v(xdut.inn) v(xdut.xcore.xstage2.b1p) v(xdut.xcore.xstage2.r1p)
+ v(xdut.xcore.xstage2.z1p) v(xdut.xcore.xstage2.b2p) v(xdut.xcore.xstage2.m2p)
+ v(xdut.xcore.xstage2.w1p) v(xdut.xfeedback.k8n) v(xdut.xfeedback.t8n)
+ v(xdut.xfeedback.c8n) v(xdut.xfeedback.k4n) v(xdut.xfeedback.t4n) v(xdut.xfeedback.c4n)
+ v(xdut.xfeedback.k2n) v(xdut.xfeedback.t2n) v(xdut.xfeedback.c2n) v(xdut.inp)
+ v(xdut.xcore.xstage2.b1n) v(xdut.xcore.xstage2.r1n) v(xdut.xcore.xstage2.z1n)
+ v(xdut.xcore.xstage2.b2n) v(xdut.xcore.xstage2.m2n) v(xdut.xcore.xstage2.w1n) v(outp)
+ v(outn) v(xdut.xcore.xstage2.ro1) v(xdut.xcore.xstage2.vh) v(xdut.xcore.xcmfb.da)
+ v(xdut.xcore.xcmfb.db) v(xdut.xcore.xcmfb.dm) v(xdut.xcore.xcmfb.spill)
+ v(xdut.xcore.xcmfb.sink) v(xdut.xcore.cmc) v(vdd)
.endc
.end
