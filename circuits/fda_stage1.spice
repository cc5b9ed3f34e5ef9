* fda_stage1: neutralized NMOS input pair with split PMOS loads
.subckt fda_stage1 inp inn o1p o1n nbias cmc pbias vdd vss

* input pair, 180 uA each
* 1440/0.25 from the .noise run at ss_hot: 3.6 nV/rtHz a device at 1 MHz, and
* gm/gds near 55, where L = 0.15 gives 20
XM1 o1n inp tail vss sky130_fd_pr__nfet_01v8 w=1440 l=0.25 nf=72 ad=208.8 as=208.8 pd=1442 ps=1442 sa=1.420 sb=2.246 sd=1.333
XM2 o1p inn tail vss sky130_fd_pr__nfet_01v8 w=1440 l=0.25 nf=72 ad=208.8 as=208.8 pd=1442 ps=1442 sa=2.246 sb=1.420 sd=1.333

* neutralizers, half width, source and drain on the opposite drain
* Their gate overlap (two edges of W/2) matches the Cgd of the pair device, and
* the opposite drain swings in antiphase, so the Miller charge cancels.
* Vgs is Vin minus Vo1, 0.02 to 0.33 V over the corners and crossings (the top at
* sf, 1.71 V, -20 C), well under their threshold of about 0.8 V. Under a large input
* overdrive o1 falls towards 0.1 V and they invert, which costs some recovery time.
XMN1 o1p inp o1p vss sky130_fd_pr__nfet_01v8 w=720 l=0.25 nf=36 ad=104.4 as=104.4 pd=722 ps=722 sa=2.918 sb=2.118 sd=2.930
XMN2 o1n inn o1n vss sky130_fd_pr__nfet_01v8 w=720 l=0.25 nf=36 ad=104.4 as=104.4 pd=722 ps=722 sa=2.118 sb=2.918 sd=2.930

* two dummy fingers at each end of the pair row, in its diffusion, so that no pair finger
* sits at a diffusion edge. They are off with the gate on vss, and LVS keeps them because
* source and drain are on tail.
XMDP tail vss tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=13.7 as=13.7 pd=101.37 ps=101.37 sa=0.151 sb=0.151 sd=38.440

* tail, 360 uA, 18 times its reference unit
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=25.2 as=25.2 pd=185.04 ps=185.04 sa=2.483 sb=2.483 sd=0.581

* tail reference, 20 uA from fda_bias into nbias
* The pair slices follow the input common mode, so tr tracks the tail node and
* XMTR sets nbias at the tail's own Vds. The tail current then holds against
* the input common mode, even where the tail runs 0.1 V above Vdsat at
* ss_cold, and the common-mode path from the outputs through R2 and the
* tail's gds can't close a positive loop around stage 2.
XMRA nbias inp tr vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=11.6 pd=82 ps=82 sa=1.476 sb=1.645 sd=0.810
XMRB nbias inn tr vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=11.6 pd=82 ps=82 sa=1.645 sb=1.476 sd=0.810
XMTR tr nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28 sa=13.065 sb=19.465 sd=0.000
* off finger on the drain of XMTR, so that it sits inside the tail row as one half of a
* two-finger unit, and keeps the 10 um finger that the CMFB tails copy
XMOR tr vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28 sa=14.345 sb=18.185 sd=0.000
* dummy fingers at the ends of the replica row, on tr with the gate on vss
XMDR tr vss tr vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=13.7 as=13.7 pd=101.37 ps=101.37 sa=0.193 sb=0.193 sd=1.693

* half-circuit replica for the fixed load share, 1/9 of a side
* Built like the tail reference, so its 20 uA follows the pair current over
* the input common mode and the fixed share can never outpull the pair.
XMRC pbias inp tr2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=11.6 pd=82 ps=82 sa=1.476 sb=1.645 sd=0.810
XMRD pbias inn tr2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=11.6 pd=82 ps=82 sa=1.645 sb=1.476 sd=0.810
XMTR2 tr2 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28 sa=19.465 sb=13.065 sd=0.000
* off finger on the drain of XMTR2, as for XMTR
XMOR2 tr2 vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=1.4 as=1.4 pd=10.28 ps=10.28 sa=18.185 sb=14.345 sd=0.000
* dummy fingers at the ends of the replica row, on tr2 with the gate on vss
XMDR2 tr2 vss tr2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4 ad=13.7 as=13.7 pd=101.37 ps=101.37 sa=0.193 sb=0.193 sd=1.693

* fixed load share, 90 uA a side, from the replica bias
* 4.5 copies of the 20/1 replica diode at 1 uA/um; the long gate keeps their
* gm and flicker small beside the pair's.
* Each finger is its own island between two dummies a side, 2.825 um from both
* edges, near the bin's 3 um reference. The diode it copies is in fda_bias, which
* is not drawn and is simulated at that reference, where the kit's pfet carries
* its unstressed current; deep in a long row these fingers would carry far less.
* fda_bias must draw its diode as such an island too.
* BSIM4's evenly spaced fingers cannot all sit 2.825 um from the edges, so sa, sb
* and sd here give the drawn inverse sums, which is all the model reads, with sd
* at the island's gate gap (0.05 um for the dummies, whose sums need it closer).
XMLFP o1p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=8 ad=12.6 as=12.6 pd=92.24 ps=92.24 sa=0.040 sb=0.040 sd=3.375
XMLFN o1n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=8 ad=12.6 as=12.6 pd=92.24 ps=92.24 sa=0.040 sb=0.040 sd=3.375
* the dummy beside each fixed-share drain, off with its gate and far side on vdd;
* LVS keeps it because its near side is on the output
XMDFP o1p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=8 ad=12.6 as=12.6 pd=92.24 ps=92.24 sa=1.606 sb=0.010 sd=0.053
XMDFN o1n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=8 ad=12.6 as=12.6 pd=92.24 ps=92.24 sa=0.010 sb=1.606 sd=0.053

* CMFB load share, 80/0.35 at about 1.1 uA/um
* The width centres the settled output CM on vocm over the corners, and the low
* density matches the CMFB diodes. L = 0.35 keeps the gate load on cmc small.
* Two fingers on one drain make an island between two dummies a side, 1.525 and
* 2.155 um from the edges, whose mean inverse is that of the bin's 1.75 um
* reference. The CMFB diodes it copies are in fda_cmfb, which is not drawn and is
* simulated at that reference, so fda_cmfb must draw them as such islands too.
XMLCP o1p cmc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.2 as=11.2 pd=82.24 ps=82.24 sa=0.114 sb=0.114 sd=3.709
XMLCN o1n cmc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.2 as=11.2 pd=82.24 ps=82.24 sa=0.114 sb=0.114 sd=3.709

.ends fda_stage1
