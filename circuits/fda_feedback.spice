* fda_feedback: res_high_po strings with Kelvin-switched taps for x2, x4 and x8
.subckt fda_feedback vip vin inp inn outp outn tap_on2 tap_on1 tap_on0 vdd vss

* strings, source pin to the opposite output
* From the source pin: 2.728 kOhm to the x8 tap, 2.222 kOhm on to x4, 3.333 kOhm
* on to x2 and 16.667 kOhm to the output. With the 50 Ohm source that is 45 units
* of 555.6 Ohm, taps at 5, 9 and 15 units, so every ratio is one of equal legs.
XSP vip t8p t4p t2p outp vss fda_feedback_string
XSN vin t8n t4n t2n outn vss fda_feedback_string

* Kelvin switches, tap to op amp input
* They carry the op amp's input current alone, so their resistance never enters
* the gain. In an isolated p-well on the op amp side, 50/0.15 is 240 Ohm or less
* at ss and fs, 1.71 V, -20 C, which with the 3 pF at the op amp input puts the
* pole at 220 MHz, ten times the DM crossover.
XK8P t8p g8p inn k8p sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
XK4P t4p g4p inn k4p sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
XK2P t2p g2p inn k2p sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
XK8N t8n g8n inp k8n sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
XK4N t4n g4n inp k4n sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8
XK2N t2n g2n inp k2n sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=55.8 ps=55.8

* feedforward capacitors, one a tap, switched with it
* Cf across the feedback part of the string cancels the pole that the op amp's
* input capacitance makes with the string. x4 keeps the first cut's 0.34 pF, x8
* takes half of it for half the Rin/Rback ratio, and x2 is set from the ac and
* stb runs at ss_hot and ss_cold_rc_low.
XCF8P outp c8p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XCF4P outp c4p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCF2P outp c2p sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
XCF8N outn c8n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XCF4N outn c4n sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCF2N outn c2n sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8

* Cf switches, in the tap's well
* 10/0.15 is 1 kOhm at the slow cold corners, 0.6 ns with the largest Cf.
XQ8P c8p g8p inn k8p sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XQ4P c4p g4p inn k4p sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XQ2P c2p g2p inn k2p sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XQ8N c8n g8n inp k8n sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XQ4N c4n g4n inp k4n sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
XQ2N c2n g2n inp k2n sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6

* tap wells, on the op amp input while on and on vss while off
* An off tap's string node swings against the summing node, and an off Cf plate
* follows the output, so a well left on the summing node would forward-bias
* their junctions.
XW8P k8p g8p inn k8p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4P k4p g4p inn k4p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2P k2p g2p inn k2p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW8N k8n g8n inp k8n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4N k4n g4n inp k4n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2N k2n g2n inp k2n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ8P k8p g8pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ4P k4p g4pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ2P k2p g2pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ8N k8n g8nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ4N k4n g4nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ2N k2n g2nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off Cf shorted to its output
* An off plate follows the output through a small transmission gate, so the
* capacitor holds no charge and loads nothing. Closing it takes only the charge
* of the output's signal and of vocm against the summing-node level. A plate
* left to leakage sat where gmin put it, and closing the tap dumped its charge
* into both summing nodes.
XS8P c8p g8pb outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P c4p g4pb outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P c2p g2pb outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8N c8n g8nb outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N c4n g4nb outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N c2n g2nb outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8P c8p g8p outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4P c4p g4p outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2P c2p g2p outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8N c8n g8n outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4N c4n g4n outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2N c2n g2n outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap wells, 10 x 8 um, three to a 34 x 11 um deep n-well at vdd a side
* The junctions are capacitors with the kit's diode_pw2dn and diode_ps2dn
* parameters at their reverse bias, and move with the corner as those do. The
* kit's diode instances themselves sent the operating-point search to NaN.
.param cpw_area = {sw_pw_dnw_cj*1e-12*pow(1+(vdd-0.9)/0.58758, -0.33982)}
.param cpw_perim = {3.743e-16*sw_func_pw_dnw_cj*pow(1+(vdd-0.9)/0.5348, -0.23357)}
.param cdw_area = {sw_dnw_sub_cj*1e-12*pow(1+vdd/0.5348, -0.49)}
.param cdw_perim = {8.1664e-16*sw_func_dnw_sub_cj*pow(1+vdd/0.5348, -0.20024)}
CW8P k8p vdd {80*cpw_area + 36*cpw_perim}
CW4P k4p vdd {80*cpw_area + 36*cpw_perim}
CW2P k2p vdd {80*cpw_area + 36*cpw_perim}
CW8N k8n vdd {80*cpw_area + 36*cpw_perim}
CW4N k4n vdd {80*cpw_area + 36*cpw_perim}
CW2N k2n vdd {80*cpw_area + 36*cpw_perim}
CDP vdd vss {374*cdw_area + 90*cdw_perim}
CDN vdd vss {374*cdw_area + 90*cdw_perim}

* gate buffers, one a tap and side, so both halves switch alike
XB8P tap_on2 g8pb g8p vdd vss fda_feedback_buffer
XB4P tap_on1 g4pb g4p vdd vss fda_feedback_buffer
XB2P tap_on0 g2pb g2p vdd vss fda_feedback_buffer
XB8N tap_on2 g8nb g8n vdd vss fda_feedback_buffer
XB4N tap_on1 g4nb g4n vdd vss fda_feedback_buffer
XB2N tap_on0 g2nb g2n vdd vss fda_feedback_buffer

.ends fda_feedback

* one side's string: 5 legs trimmed by the source's 50 Ohm, then 4, 6 and 30 units
.subckt fda_feedback_string src t8 t4 t2 out vss
* 545.6 Ohm, 10 Ohm short of a unit
XR1 src s1 vss sky130_fd_pr__res_high_po w=2.85 l=3.622
XR2 s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=3.622
XR3 s2 s3 vss sky130_fd_pr__res_high_po w=2.85 l=3.622
XR4 s3 s4 vss sky130_fd_pr__res_high_po w=2.85 l=3.622
XR5 s4 t8 vss sky130_fd_pr__res_high_po w=2.85 l=3.622
XU6 t8 s6 vss fda_feedback_two
XU8 s6 t4 vss fda_feedback_two
XU10 t4 t2 vss fda_feedback_six
XU16 t2 s16 vss fda_feedback_six
XU22 s16 s22 vss fda_feedback_six
XU28 s22 s28 vss fda_feedback_six
XU34 s28 s34 vss fda_feedback_six
XU40 s34 out vss fda_feedback_six
.ends fda_feedback_string

* unit legs, 555.6 Ohm at tt with the heads
* W = 2.85 um holds the string's ratios to 0.3% (1 sigma) at x4.
.subckt fda_feedback_two a b vss
XR1 a m vss sky130_fd_pr__res_high_po w=2.85 l=3.711
XR2 m b vss sky130_fd_pr__res_high_po w=2.85 l=3.711
.ends fda_feedback_two

.subckt fda_feedback_six a b vss
XR1 a m1 vss sky130_fd_pr__res_high_po w=2.85 l=3.711
XR2 m1 m2 vss sky130_fd_pr__res_high_po w=2.85 l=3.711
XR3 m2 m3 vss sky130_fd_pr__res_high_po w=2.85 l=3.711
XR4 m3 m4 vss sky130_fd_pr__res_high_po w=2.85 l=3.711
XR5 m4 m5 vss sky130_fd_pr__res_high_po w=2.85 l=3.711
XR6 m5 b vss sky130_fd_pr__res_high_po w=2.85 l=3.711
.ends fda_feedback_six

* two-inverter gate buffer, both phases out
* The second inverter swings a switch gate of 0.15 pF in about 1 ns.
.subckt fda_feedback_buffer in inb out vdd vss
XN1 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fda_feedback_buffer
