* fda_stage2: PMOS common-source stage with switched Miller compensation
.subckt fda_stage2 o1p o1n outp outn nb cc_on vdd vss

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

* Miller capacitors, o1p drives outn
* Each side is a fixed 2.56 pF and a 2.04 pF segment that is off at x8, so Cc
* is 4.6 pF at x2 and x4 and 2.56 pF at x8, and the DM crossover, beta gm1 / Cc,
* stays near its x4 value at x8. At x2 a third segment of up to 3.07 pF only
* cost margin and bandwidth (doc/failures.rst), so x2 keeps the x4 capacitor.
* Each part has its own nulling resistor, sized so that (Rz + Ron) C is 2.7 ns,
* the first cut's 590 Ohm times 4.6 pF. The resistor heads count: 160 Ohm at
* w = 2 plus about 162 Ohm per um of body at tt.
* fixed 2.56 pF, Rz 1.06 kOhm
XRZ0P o1n z0p vss sky130_fd_pr__res_high_po w=2 l=5.29
XCC0P z0p outp sky130_fd_pr__cap_mim_m3_1 w=35.8 l=35.8
XRZ0N o1p z0n vss sky130_fd_pr__res_high_po w=2 l=5.29
XCC0N z0n outn sky130_fd_pr__cap_mim_m3_1 w=35.8 l=35.8

* 2.04 pF, off at x8, Rz 1.23 kOhm and a 100 Ohm switch
XRZ1P o1n r1p vss sky130_fd_pr__res_high_po w=2 l=6.33
XCC1P z1p outp sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9
XRZ1N o1p r1n vss sky130_fd_pr__res_high_po w=2 l=6.33
XCC1N z1n outn sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9

* segment switch, between Rz and the capacitor
* The node sits at the stage-1 output level, 0.6 to 0.81 V, where a body at vss
* leaves an NMOS at 3.8 kOhm for 10/0.15 at ss, -20 C. In an isolated p-well
* with the body on the resistor side it is 600 Ohm, so 20/0.15 makes Ron about
* 1/10 of Rz.
XS1P r1p e1p z1p r1p sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2
XS1N r1n e1n z1n r1n sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2

* keepers, on while the segment is off
* An off segment's switch-side plate would float and follow the output, and
* switching it on would then dump up to 1.5 pC onto the stage-1 output. A weak
* device across the switch holds the plate at the stage-1 output level, with
* 100 kOhm or more, so the off segment adds under 2% to Cc's admittance at the
* crossover.
XH1P r1p e1pb z1p r1p sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1N r1n e1nb z1n r1n sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolated p-wells, one a side, 10 x 6 um in deep n-well at vdd
* Junction capacitors from the kit's diode parameters, as in fda_feedback.
.param cpw_area = {sw_pw_dnw_cj*1e-12*pow(1+(vdd-0.7)/0.58758, -0.33982)}
.param cpw_perim = {3.743e-16*sw_func_pw_dnw_cj*pow(1+(vdd-0.7)/0.5348, -0.23357)}
.param cdw_area = {sw_dnw_sub_cj*1e-12*pow(1+vdd/0.5348, -0.49)}
.param cdw_perim = {8.1664e-16*sw_func_dnw_sub_cj*pow(1+vdd/0.5348, -0.20024)}
CW1P r1p vdd {60*cpw_area + 32*cpw_perim}
CW1N r1n vdd {60*cpw_area + 32*cpw_perim}
CD1 vdd vss {600*cdw_area + 100*cdw_perim}

* gate buffers, one a side
XB1P cc_on e1pb e1p vdd vss fda_stage2_buffer
XB1N cc_on e1nb e1n vdd vss fda_stage2_buffer

.ends fda_stage2

* two-inverter gate buffer, both phases out
.subckt fda_stage2_buffer in inb out vdd vss
XN1 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fda_stage2_buffer
