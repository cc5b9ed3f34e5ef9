* fda_stage2: PMOS common-source stage with Miller compensation
.subckt fda_stage2 o1p o1n outp outn nb vdd vss

* common source, 400 uA a side
* Short L keeps the pfet threshold low, so o1p and o1n sit at 0.6 to 0.86 V,
* the pair stays out of triode and the neutralizers stay in cutoff. L = 0.2
* rather than 0.15 lifts gm/gds from 8 to 35, and the stage gain of about 18
* stays under 20, where Re A1 at 100 kHz still covers cin_ratio. The current
* sets the output pole: at 240 uA the DM margin fell to 60 degrees with R and
* C low, and W follows the current so o1p and o1n stay where they were.
XMP2P outp o1n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=14.5 pd=104 ps=104
XMP2N outn o1p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=14.5 pd=104 ps=104

* sinks, 20 units of the 10/1 reference
XMS2P outp nb vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=29 pd=210 ps=210
XMS2N outn nb vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=29 pd=210 ps=210

* Miller branch, o1p drives outn
* Rz with the resistor heads is 590 Ohm at tt and 496 to 682 Ohm over the
* corners, 2.3 to 3.1 times 1/gm2, which puts the zero in the left half plane at
* about 70 to 140 MHz, four to six times the DM crossover. The first cut's
* l = 1.8 (415 to 568 Ohm) was only 1.2 times 1/gm2 with R low and 1.5 times with
* R high (357 Ohm at ss, -20 C), so its zero sat far out and moved with the
* resistor corner: 60 degrees of DM margin with R and C low against 72 with them
* high. Cc of 4.6 pF puts the DM crossover at 15 to 22 MHz over the corners.
XRZP o1n zp vss sky130_fd_pr__res_high_po w=2 l=2.4
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XRZN o1p zn vss sky130_fd_pr__res_high_po w=2 l=2.4
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=48 l=48

.ends fda_stage2
