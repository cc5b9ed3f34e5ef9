* fda_bias: reference mirror with cascoded PMOS outputs, and the stage-1 bias currents
.subckt fda_bias ibias nb nbias pbias vdd vss

* reference, 20 uA in from the pin
* 10/1 at 2 uA/um, the NMOS unit of every current source; the pin sits one Vgs up
XMR0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS reference, a wide-swing cascode diode
* 20/1 at 1 uA/um keeps Vdsat near 0.13 V. At 2.5 uA/um the units had 25 mV
* left under their cascodes at sf, 1.71 V, -20 C.
XMN1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1 x1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1C pb pc x1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS cascode gate
* 3/1 sets pc so that both the units above the cascodes and XMN2 below pc keep
* 90 mV or more over every corner and crossing. 2/1 starved XMN2 and 4/1 the units.
XMN2 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nb, rebuilt from a cascoded PMOS copy
* The diode is one NMOS unit, so every nb current source copies 20 uA per
* unit, and the pin stays out of the signal blocks' gates.
XMP3 x3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3C nb pc x3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail reference current, into the replica in fda_stage1
XMP4 x4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4C nbias pc x4 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fixed load share diode, sunk by the replica in fda_stage1
* 1 uA/um holds pbias 0.25 V above the replica's source at ss_cold. It is
* 1/4.5 of one fixed load, so the fixed share is half of the half current.
XMPR pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=22 ps=22

.ends fda_bias
