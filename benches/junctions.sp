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
set junction_nodes = ( xdut.xfeedback.k8p xdut.xfeedback.t8p xdut.xfeedback.c8p xdut.xfeedback.k4p
+ xdut.xfeedback.t4p xdut.xfeedback.c4p xdut.xfeedback.k2p xdut.xfeedback.t2p
+ xdut.xfeedback.c2p xdut.inn xdut.xcore.xstage2.b1p xdut.xcore.xstage2.r1p
+ xdut.xcore.xstage2.z1p xdut.xcore.xstage2.b2p xdut.xcore.xstage2.m2p
+ xdut.xcore.xstage2.w1p xdut.xfeedback.k8n xdut.xfeedback.t8n xdut.xfeedback.c8n
+ xdut.xfeedback.k4n xdut.xfeedback.t4n xdut.xfeedback.c4n xdut.xfeedback.k2n
+ xdut.xfeedback.t2n xdut.xfeedback.c2n xdut.inp xdut.xcore.xstage2.b1n
+ xdut.xcore.xstage2.r1n xdut.xcore.xstage2.z1n xdut.xcore.xstage2.b2n
+ xdut.xcore.xstage2.m2n xdut.xcore.xstage2.w1n outp outn xdut.xcore.xstage2.ro1
+ xdut.xcore.xstage2.vh xdut.xcore.xcmfb.da xdut.xcore.xcmfb.db xdut.xcore.xcmfb.dm
+ xdut.xcore.xcmfb.spill xdut.xcore.xcmfb.sink xdut.xcore.cmc vdd )
save $junction_nodes
tran 1n 3u 0 2n
wrdata junctions.dat $junction_nodes
.endc
.end
