* fda_cmfb: two degenerated pairs on level-shifted outputs, boosted diode onto cmc, switched at x8
.subckt fda_cmfb outp outn vocm cmc nbias cc_on vdd vss

* level shift, a fifth of the way to vdd
* Each output and vocm sense through the same 50k/200k divider, so vdd cancels.
* The pairs' gates then sit at 1.06 to 1.10 V, where neither their tails at the
* output troughs nor their drains at the peaks leave saturation, and vocm can
* go down to 0.8 V at ss_cold. The MIMs in the resistor ratio keep the sense
* nodes fast. Without them an earlier version lost 10 degrees of CM margin.
XRTP vdd gp vss sky130_fd_pr__res_high_po w=1 l=615
XRBP outp gp vss sky130_fd_pr__res_high_po w=1 l=154
XCTP vdd gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBP outp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRTN vdd gn vss sky130_fd_pr__res_high_po w=1 l=615
XRBN outn gn vss sky130_fd_pr__res_high_po w=1 l=154
XCTN vdd gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBN outn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRTR vdd gr vss sky130_fd_pr__res_high_po w=1 l=615
XRBR vocm gr vss sky130_fd_pr__res_high_po w=1 l=154

* pair on outp, split 40 uA tails
* 3.2 kOhm between the sources holds each pair linear over the 0.32 V of
* sensed swing, so the CM loop gain no longer collapses at the output peaks.
* The tails copy nbias, the stage-1 tail reference taken at a similar Vds, so
* the CMFB current tracks the pair current it has to balance.
XMA1 cmc gp sa1 vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMA1S da gp sa1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 cmr gr sa2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRDA sa1 sa2 vss sky130_fd_pr__res_high_po w=1 l=9.7
XMTA1 sa1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA2 sa2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pair on outn
XMB1 cmc gn sb1 vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB1S db gn sb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 cmr gr sb2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRDB sb1 sb2 vss sky130_fd_pr__res_high_po w=1 l=9.7
XMTB1 sb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB2 sb2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diodes, 80 uA each at balance, about 1 uA/um
* The low density raises cmc to 0.58 V at ss_cold, above the pairs'
* sources. L = 0.35, the same as the stage-1 CMFB loads, keeps the ratio and
* the gate load on cmc small, and the width centres the settled output CM on
* vocm over the corners.
XMCR cmr cmr vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.35 nf=8 ad=12.18 as=12.18 pd=100 ps=100

* cmc keeps 0.3 of its diode and takes the rest as a copy of cmr, which moves
* the other way under a common-mode error. That multiplies the pairs' effective
* transconductance by 5.7 at DC, and holds the settled output CM within 5 mV of
* vocm over the corners and crossings despite the degeneration. The copy's gate
* is filtered at 1.6 MHz, so above that the boost falls to 3.3 and the CM loop
* keeps 58 degrees or more over the corners and crossings.
XMCD cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.35 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRFM cmr cmf vss sky130_fd_pr__res_high_po w=1 l=308
XCFM cmf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMCM cmc cmf vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.35 nf=1 ad=8.99 as=8.99 pd=62.58 ps=62.58
XMCMS dm cmf vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.35 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* section off at x8
* At x8 Cc is 2.56 pF against 4.6, which would lift the CM crossover by 1.8.
* 10/32 of each cmc-side pair device then sends its current into a PMOS diode of
* its own instead of cmc, so the high-frequency transconductance into cmc falls
* to 0.69 and the crossover rises by 1.2 only, and 27 um of the copy send about
* the same current into an NMOS diode. The diode on cmc keeps its current, so
* cmc holds its level, and the DC loop gain falls to 0.62 of its x4 value. A
* section of 14/32 held the crossover exactly, but left 0.46 of the DC loop gain,
* and with fda_stage1's diffusion stress the x8 output CM then sat 13 mV high at
* ss_hot. The part of the copy that stays (31 um) centres the output CM at x8,
* and the whole (58 um, switches and all) at x2 and x4, each over the corners.
* The PMOS diode runs at cmc's current density, so the pair sections see cmc's
* level: a spill to vdd kept them in saturation while the cmc-side devices went
* into triode at a high output CM, and latched the outputs at vdd.
XSA da en cmc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XTA da enb spill vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XSB db en cmc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XTB db enb spill vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XMSP spill spill vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.35 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XSM dm en cmc vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2
XTM dm enb sink vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2
XMSN sink sink vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.03 as=2.03 pd=16.6 ps=16.6

* keep-alive currents, about 1 uA
* With the section on, the spill and sink diodes carry nothing, and their gates
* sat where leakage and gmin put them. A trickle keeps each diode conducting.
XKP spill nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN sink cmf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate buffer
XN1 enb cc_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 enb cc_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends fda_cmfb
