* fda_stage2: PMOS common-source stage with switched Miller compensation
.subckt fda_stage2 o1p o1n outp outn vocm nb cc_on vdd vss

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
* Each part has its own nulling resistor. The resistor heads count: 160 Ohm at
* w = 2 plus about 162 Ohm per um of body at tt. With both parts at the first
* cut's 2.7 ns (590 Ohm times 4.6 pF) the margin was 61 degrees at
* ss_cold_rc_low once the switches were in. A zero lower on the fixed part gives
* 63.6 degrees or more at every code, and a longer Rz on the segment too cost
* 0.01% settling at ss_hot.
* fixed 2.56 pF, Rz 1.38 kOhm
XRZ0P o1n z0p vss sky130_fd_pr__res_high_po w=2 l=7.5
XCC0P z0p outp sky130_fd_pr__cap_mim_m3_1 w=35.8 l=35.8
XRZ0N o1p z0n vss sky130_fd_pr__res_high_po w=2 l=7.5
XCC0N z0n outn sky130_fd_pr__cap_mim_m3_1 w=35.8 l=35.8

* 2.04 pF, off at x8, switched at both plates
* Rz 1.05 kOhm, and the two switches add about 100 and 200 Ohm.
XRZ1P o1n r1p vss sky130_fd_pr__res_high_po w=2 l=5.5
XCC1P z1p w1p sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9
XRZ1N o1p r1n vss sky130_fd_pr__res_high_po w=2 l=5.5
XCC1N z1n w1n sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9

* o1 side, NMOS in an isolated p-well
* The node sits at the stage-1 output level, 0.6 to 0.81 V, where a body at vss
* leaves an NMOS at 3.8 kOhm for 10/0.15 at ss, -20 C. With the well on the
* resistor side it is 600 Ohm, so 20/0.15 makes about 100 Ohm.
XS1P r1p e1p z1p b1p sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2
XS1N r1n e1n z1n b1n sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2

* output side, NMOS in an isolated p-well beside a PMOS in an n-well of its own
* The output swings 0.4 to 1.4 V. With the wells on the rails a transmission
* gate is 4 kOhm at 0.9 V at ss, 1.71 V, -20 C, so while on both wells follow
* the plate and the pair stays under 300 Ohm over the swing.
XO1P w1p e1p outp b2p sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=46.4 ps=46.4
XP1P w1p e1pb outp m2p sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=92.8 ps=92.8
XO1N w1n e1n outn b2n sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=46.4 ps=46.4
XP1N w1n e1nb outn m2n sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=92.8 ps=92.8

* wells onto their switch while it is on
XT1P b1p e1p r1p b1p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P b2p e1p w1p b2p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P b2p e1pb w1p m2p sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4P m2p e1p w1p b2p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5P m2p e1pb w1p m2p sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N b1n e1n r1n b1n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N b2n e1n w1n b2n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N b2n e1nb w1n m2n sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4N m2n e1n w1n b2n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5N m2n e1nb w1n m2n sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wells onto the rails while off
* A well left on its switch would forward-bias a junction once the output
* swings away from the held plate.
XR1P b1p e1pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2P b2p e1pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3P m2p e1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1N b1n e1nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2N b2n e1nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3N m2n e1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plates held while off
* Each plate is held through a conducting device at its own on-state level, the
* o1 plate at a replica of the stage-1 output level and the output plate at vh,
* vocm filtered. The capacitor then reconnects holding its on-state charge, apart from
* the signal, and loads neither o1 nor the output.
XH1P z1p e1pb ro1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH1N z1n e1nb ro1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHW1P w1p e1pb vh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHV1P w1p e1p vh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XHW1N w1n e1nb vh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHV1N w1n e1n vh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* output plates' level, vocm through 50 kOhm and 1 pF
* The holds' switching charge lands on the capacitor and not on the vocm pin,
* which the ADC's reference drives through about 1 kOhm.
XRH vocm vh vss sky130_fd_pr__res_high_po w=1 l=155
XCH vh vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stage-1 output level replica, 20 uA
* At the common-source devices' own density ro1 sat 14 to 24 mV above o1p and
* o1n, because the diode's Vsd is higher and its sink's Vds lower than theirs.
* 4 um, at a quarter more density, puts it within 5.4 mV over the corners.
XMRO ro1 ro1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS ro1 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wells of a side: 10 x 6 um and 14 x 6 um p-wells in one 28 x 10 um deep
* n-well at vdd, and a 20 x 8 um n-well
* Junction capacitors from the kit's diode parameters, as in fda_feedback.
.param cpw_area = {sw_pw_dnw_cj*1e-12*pow(1+(vdd-0.8)/0.58758, -0.33982)}
.param cpw_perim = {3.743e-16*sw_func_pw_dnw_cj*pow(1+(vdd-0.8)/0.5348, -0.23357)}
.param cnw_area = {sw_nw_pw_cj*1e-12*pow(1+0.9/0.5348, -0.4509)}
.param cnw_perim = {5.822e-16*sw_func_nw_pw_cj*pow(1+0.9/0.5348, -0.2433)}
.param cdw_area = {sw_dnw_sub_cj*1e-12*pow(1+vdd/0.5348, -0.49)}
.param cdw_perim = {8.1664e-16*sw_func_dnw_sub_cj*pow(1+vdd/0.5348, -0.20024)}
CW1P b1p vdd {60*cpw_area + 32*cpw_perim}
CW1N b1n vdd {60*cpw_area + 32*cpw_perim}
CW2P b2p vdd {84*cpw_area + 40*cpw_perim}
CW2N b2n vdd {84*cpw_area + 40*cpw_perim}
CM2P m2p vss {160*cnw_area + 56*cnw_perim}
CM2N m2n vss {160*cnw_area + 56*cnw_perim}
CDP vdd vss {280*cdw_area + 76*cdw_perim}
CDN vdd vss {280*cdw_area + 76*cdw_perim}

* gate buffers, one a side
XB1P cc_on e1pb e1p vdd vss fda_stage2_buffer
XB1N cc_on e1nb e1n vdd vss fda_stage2_buffer

.ends fda_stage2

* two-inverter gate buffer, both phases out
* Each phase drives 48 um of switch gate.
.subckt fda_stage2_buffer in inb out vdd vss
XN1 inb in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 out inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fda_stage2_buffer
