Design failures
===============

Failures met while building the design, each with its cause and fix. Figures are from ``signoff sim`` runs at the corner named, on the schematic unless the note says otherwise.

Closed-loop gain 3.84 instead of 4
----------------------------------

The first cut had the pair at L = 0.15 um and the stage-2 PMOS at L = 0.15 um. The ac bench at tt read a gain of 3.842, which is 4% low. The op amp's DC gain was only 122: stage 1 gave 18.6 (the pair's gm/gds is about 20 at L = 0.15) and stage 2 gave 6.5 (the short pfet's gm/gds is 8).

Fix: pair at 1440/0.25 (gm/gds near 55 at the same noise, 3.65 nV/rtHz a device at ss_hot) and stage 2 at L = 0.2 (gm/gds 35). Stage 1 now gives 49 and stage 2 18, and the gain reads 3.978 at tt.

Output common mode 34 mV above vocm
-----------------------------------

With the CMFB reference-side drains on vdd and the CMFB load share sized by its nominal ratio, the output common mode settled at 0.934 V at tt. The CMFB pairs ran with 3.7 uA of imbalance, because their two drains sat at different Vds, and the PMOS mirror from the CMFB diode (Vsd 1.24 V) to the loads (Vsd 0.82 V) gave 4.08 instead of 4.5.

Fix: a dummy PMOS diode on the reference side of the CMFB pairs, so both drains of each pair see the same Vds, and the CMFB load share sized for 4.5 times the diode at its own Vsd (W = 21 um). The settled error is now under 3.5 mV at every corner.

Common-mode loop with the wrong sign at cmc
-------------------------------------------

stb_cm rejected the loop gain at tt because T started at -179 degrees. The CMFB path itself had the right sign, but a second common-mode path was positive and had a gain above 1. The outputs move the op amp inputs by R1/(R1 + R2), the pair's sources follow, and the tail current follows its own Vds. The stage-1 outputs carry only the PMOS loads' 9 uS for common mode, so they moved by 1.7 V/V in the direction that turns stage 2 further on. Around stage 2 that loop had a gain near 6. With the CMFB loop closed the circuit still settled, but the inner loop was unstable on its own, and a latch at power-up was possible.

Lengthening the tail from 180/1 to 720/4 did not help, because the tail sits only 0.15 V above its Vdsat at tt and its gds stayed at 41 uS. A tail reference taken at the tail's own Vds, through a replica whose pair slice had its gate on vocm, held the tail current. But nbias then moved with the input common mode and shifted the fixed load share, which came from a second replica also at vocm, so the stage-1 gain from the input common mode stayed at 1.4.

Fix: both replicas (the tail reference and the fixed-share sink) sit in fda_stage1, with their pair slices split between inp and inn, so their sources track the real tail node. The tail current and the fixed share then both follow the same reference at the tail's own Vds, and the tail went back to 180/1. stb_cm now reads 71 to 80 degrees over the corners.

DM phase margin 43 degrees
--------------------------

With the noise-sized pair the op amp's input capacitance is about 2.7 pF a side at 100 kHz, and it forms a pole with R1 || R2 (4 kOhm) near the DM crossover. stb_dm read 43 degrees at tt.

Fix: a MIM Cf of 13 x 13 um (0.34 pF) across each R2. Cf R2 is close to Cin R1, so the zero that Cf adds cancels the input pole. The margin is now 62 to 73 degrees over the corners, and the closed-loop pole at 1/(2 pi R2 Cf) leaves the bandwidth at 11.1 MHz at ss_hot. A larger Cf (16 x 16 um) gave 76 degrees at tt but would pull the ss_hot bandwidth under 10 MHz.

Reference pin 0.15 V below the supply
-------------------------------------

The first fda_bias took the 20 uA into a stacked cascode diode, so the ibias pin sat two Vgs up, 1.56 V at ss_cold against a 1.71 V supply. The ADC's reference source would have had 0.15 V to work with.

Fix: the pin goes into one NMOS unit (0.69 to 0.74 V over the corners), and the cascode moves to the PMOS side, with its gate from a quarter-size diode on its own branch. In the first try only the PMOS copies were cascoded, while the PMOS reference diode sat at a Vsd of 1.25 V against 0.29 V for the copies, so every copy came out 6.5% low. The tail current fell to 336 uA and the ss_hot bandwidth to 10.96 MHz. The reference diode is now a wide-swing cascode diode at the same Vsd as its copies, and the bandwidth is back at 11.2 MHz.

DM margin set by the resistor corner
------------------------------------

Over the crossings the first cut's DM margin depended on the passive corner alone: 60 degrees with res and cap low and 72 degrees with them high, at any process and temperature. The nulling resistor (res_high_po, w = 2, l = 1.8) was taken at its body alone, about 290 Ohm, and so read as sitting under 1/gm2 of the 240 uA stage 2 (357 Ohm at ss_cold), with the zero in the right half plane. With its heads it is 415 to 568 Ohm over the corners, 1.2 to 1.5 times 1/gm2, so the zero was in the left half plane but far out, and a low resistor corner moved it further out and took its lead away from the crossover. Raising Rz alone bought margin but cost bandwidth: at a body value of 585 Ohm the margin was 67.8 degrees and the bandwidth 9.7 MHz at 85 C with res and cap high.

Fix: stage 2 at 400 uA a side with W scaled to keep the stage-1 outputs where they were, Rz of w = 2, l = 2.4, and Cc cut from 7.2 to 4.6 pF. With its heads Rz is 496 to 683 Ohm over the corners, 2.3 to 3.1 times 1/gm2 (a probe of the resistor and of gm2 at the five corners), so the zero sits at about 70 to 140 MHz, four to six times the DM crossover, and gives 9 to 15 degrees of lead there. The margin is now 63.9 degrees at ss_cold_rc_low and the bandwidth 13.1 MHz at ss_hot on the extraction.

Cascode gate of the bias
------------------------

With the PMOS bias units at 1 uA/um, a 2/1 cascode-gate diode set pc so low that its sink XMN2 kept only 26 mV at sf, 1.71 V, -20 C, and a 4/1 diode left the units 55 mV. A 6/1 diode put the units under 10 mV. Fix: 3/1, which leaves both 90 mV or more at every corner and crossing.

CMFB offset after degeneration
------------------------------

The first degenerated CMFB (split 10 uA tails from nb, 36 kOhm between the sources) settled the output common mode 33 to 105 mV above vocm. By hand the pairs' transconductance had fallen to about 1/46 kOhm, so every microampere that the cmc diode had to supply beyond its share cost tens of millivolts, and there were several: the 5/1 tails ran at 0.3 to 0.4 V of Vds against 0.7 V for their nb reference and gave 8.5 to 9.3 uA instead of 10. Less degeneration helped little, because the pair devices' own 2/gm was most of it.

Fix: the CMFB tails copy nbias, the stage-1 tail reference at a similar Vds, and the cmc diode is boosted by a copy of cmr (0.3 diode, 0.7 copy), which multiplies the effective transconductance by 5.7. The settled error is within 2.6 mV at the corners and 4.6 mV at the crossings.

CM margin with the boosted diode
--------------------------------

The first boosted CMFB (copy fraction 0.5 to 0.67, 10 uA tails) had a CM margin of 20 to 38 degrees. Two poles had moved near the 20 MHz CM crossover: the level-shift node (40 kOhm against the res_high_po body and the pair gates) and cmc, which now carried the wider low-density loads on half a diode. A MIM in the resistor ratio across each divider resistor brought the margin to 47.5 degrees. Doubling the CMFB current (diode conductance up, linear range kept by halving the degeneration) brought 56 degrees, and the CMFB loads and diodes at L = 0.35 instead of 0.5 (30% less gate area on cmc) 60 degrees. A stronger boost to hold the settled error at the crossings then cost 5 degrees again, because the boost raises the CM crossover too.

Fix: 40 uA tails with a copy fraction of 0.7, and the copy's gate filtered at 1.6 MHz (100 kOhm, 1 pF), so the boost is 5.7 at DC and 3.3 near the crossover. The margin is 61.3 degrees at ss_cold_rc_low and 58.3 at the worst crossing on the extraction.

CM shift at the crossings
-------------------------

Three sizings of the boosted CMFB were recorded against the 5 mV CM shift at full swing over the 17 crossings. With a copy fraction of 0.6 and 30 uA tails the shift spanned -5.7 to +5.2 mV (sf, -20 C and fs, 85 C, both with res and cap high), 10.9 mV wide, so no load width could centre it. With 40 uA tails and a fraction of 0.7 it was 7.9 mV wide at a CM margin of 55 degrees. With the copy's gate filtered it is -4.5 to +3.0 mV on the extraction at a margin of 58.3 degrees.

Finger counts move the CMFB balance
-----------------------------------

Writing the swept CMFB and bias by hand with two fingers where the sweep had one moved the settled output CM by 12 mV at every corner (9.3 to 14.2 mV), because the kit's models take nf into their stress and geometry terms, and the cmc mirror ratio shifted by several percent. Fix: the netlists keep the finger counts that were swept, and the CMFB diodes, not the drawn loads, are what recentres the balance. The extraction, with one device a finger, moved it by less than 0.5 mV.

Coupling from the stage-1 outputs to the tail
---------------------------------------------

The first layout of fda_stage1 ran each drain and source strip's met1 across the whole finger, so every output coupled about 270 fF to the tail node, and the DM margin at ss_cold_rc_low on the extraction came to 57.2 degrees (on the circuit of that day). Fix: each strip's met1 stays within its own band, which brought the coupling to about 110 fF. The margin there is now 64.3 degrees.


Model HD3 20 dB above the transistors'
--------------------------------------

The first model put the halves' cubic after the differential poles, as a static bend of the output. At tt it gave -81.6 dBc at 1 MHz and 0.8 Vpp against -101.6 dBc on the transistors. The DC transfer bends because the output stage's conductance, which sets the DC gain, changes with swing. Above the dominant pole the gain is gm1 over the Miller capacitance and no longer depends on that conductance, so the bend fades. Fix: the halves' odd terms and the difference of their even terms bend the leak of the dominant node instead. The model now gives -104.0 dBc at tt and stays 1.3 to 3.5 dB under the transistors at the five corners.

Model CM shift twice the transistors'
-------------------------------------

Fitted over the whole DC sweep to 0.8 V differential, the halves' second-order term was dominated by the steep rise of the CMFB's sensing error near the ends (-15.8 mV of output CM at 0.8 V against -1.0 mV at 0.4 V), and the model's CM shift at 0.8 Vpp came to -1.8 mV against -0.9 mV on the transistors at tt. Fix: the cubics are fitted to 0.5 V differential, which holds the specification's 0.8 Vpp with room. The model's CM shift is now within 0.25 mV of the transistors' at the five corners. The offset of the output CM from vocm had also been taken against the staircase's vocm pin, which sits 3.6 mV under the source behind its 1 kOhm, instead of the block run's. It now comes from the block run, where the fit is made.

Output common mode falling at large swing
-----------------------------------------

A DC sweep of the servoed op amp needed gmin stepping at every point, and at ss_cold_rc_low it converged at 0.2 and 0.3 V of differential drive to states with one output at 0.06 to 0.14 V and the other near 1 V. The solver was not at fault. Past about 1.2 Vpp of differential output each CMFB pair has switched fully (2 against 78 uA at 1.6 Vpp and tt), the loop no longer senses the peaks, and the output common mode falls. On 5 us plateaus through the gain-of-4 stage with fda_stage1 extracted (``signoff sim``), the output CM less vocm at the peaks of 1.6 and 2.0 Vpp is -16 and -72 mV at tt and -36 and -125 mV at ss_cold_rc_low. The tran bench with its sine raised to 1.6 Vpp gives 15 mV pp of CM ripple at tt.

Fix: none in the circuit, since at the specified 0.8 Vpp the CM shift stays within 3 mV. The DC transfer for the model is read at the ends of a staircase of 5 us plateaus through the gain-of-4 stage, in a transient that starts from the settled operating point, and its cubics are fitted within 0.5 V differential.

The servo itself had a second state. Each output returned to the opposite input through an inductor, so at DC the op amp was a unity-gain follower, and at ss_cold, ff_cold and ss_cold_rc_low on the schematic the operating point came out with both outputs near 8 mV, the stage-1 outputs at 1.67 V and the pair off, which holds itself up when the inputs follow the outputs. In the gain-of-4 stage the inputs sit at four fifths of the source common mode, so the pair cannot turn off that way. Fix: the block run is the gain-of-4 stage itself, with its summing nodes held at AC through 1 F, so its operating point is the stage's own.

CM loop fit with a pole in the wrong half plane
-----------------------------------------------

With one fit band (1 kHz to 200 MHz) the Sanathanan-Koerner iteration left the CM loop at ss_cold with a real pole at 2.7 GHz in the right half plane and one doublet too few, and with Cc doubled it failed at every band tried, so the planted fault crashed the bench instead of failing the model's row. Fix: each pass mirrors a right-half-plane root into the left half plane, a complex pair among the CM loop's poles is taken as its high-frequency pair wherever it falls, and bands from 1 kHz to 100, 150, 200 and 300 MHz are tried and the fit closest to the response up to 100 MHz is kept. The CM loop now fits within 4.3% at every corner and within 5% with Cc doubled.

Model CM margin 1.5 degrees low
-------------------------------

The CMFB loop was first fitted in the servo bench, with the op amp's inputs held at AC ground and R2 to an ideal 0.9 V. The model's CM margin then read 1.4 to 1.7 degrees under the stb_cm bench's at the five corners. In use the inputs follow the output common mode through the feedback network, so each output sees R2 and Cf in series with R1 and the input capacitance. The model's outputs are stiff, so only a fit under the real loads can carry that. Fix: the CMFB loop is fitted by double injection at cmc inside the gain-of-4 stage, as stb_cm measures it, and the model's CM margin now lies within 0.2 degree of the transistors'.

Ratio-critical fingers at the diffusion edges
---------------------------------------------

The first drawing of fda_stage1 put every unit whose current ratio matters at the end of its diffusion row, with the dummies on separate islands 0.27 um away: the tail reference XMTR and the fixed-share replica XMTR2 at the two ends of the tail row, o1p at both ends of the CMFB load row and XM1 at both ends of the pair row. The kit's nfet_01v8 and pfet_01v8 carry BSIM4's length-of-diffusion terms, which Magic's extraction leaves out, so no extracted run could see it. The stress bench (fda_stage1's schematic with sa, sb and sd from the drawn rows, ``signoff sim signoff/fda.toml stress`` at the five corners) gave a settled output CM error of +25.3 to +32.1 mV and a differential offset of +21.3 to +22.2 mV, against 10 and 3 mV.

First fix: every row continues its diffusion into two dummy fingers at each end, XMTR and XMTR2 sit inside the tail row between tail fingers, and the pair, load and replica rows are arranged so that each half is the image of the other. The offset went to zero at every corner, but the CM error rose to +34.0 to +40.9 mV. Switching the stress off one group of devices at a time (tt) showed where it came from: the CMFB load share gave +22.3 mV, the fixed share +8.8 mV, the tail row +3.1 mV and the pair and replicas under 0.3 mV. The kit's pfet has a strong length-of-diffusion term. A 10/0.35 finger carries 2.8 times its unstressed current 0.3 um from both diffusion edges and 0.67 times deep inside a long row. The two PMOS load shares copy references in blocks that are not drawn yet (the pbias diode in fda_bias and the CMFB diodes in fda_cmfb), which the bench simulates without sa and sb, that is at the reference geometry of their model bins (saref 1.75 um at L = 0.35 and 3 um at L = 1). The interior fingers of the long load rows sat far beyond it and carried less current than their references.

Second fix: each load unit sits in a short diffusion of its own, drawn at the reference length of its bin. A unit of the CMFB share is two dummies, two fingers sharing their drain and two dummies, which puts its fingers 1.5 and 2.2 um from the edges. Each finger of the fixed share has an island of its own with two dummies a side, 2.8 um from both edges. Two-finger islands there (2.8 and 4.1 um) left 2 mV more CM error at every corner, typed by hand into the schematic before drawing. The stress bench now gives +1.0 to +6.0 mV of CM error (ss_hot the largest) and no offset at the five corners. What remains comes mostly from nbias, which XMTR sets inside the tail row and the CMFB tails in fda_cmfb copy. fda_bias and fda_cmfb must draw their references the same way when they are drawn. The residue still shows at full swing: with the stress, the schematic run of ``make compare`` gives a CM shift of 5.9 mV at ss_hot, over the 5 mV of its project rows, which the extracted runs meet. It stands in signoff/pending until fda_cmfb is drawn.

Tail row of 5 um fingers
------------------------

Drawing the tail in 5 um fingers, so that XMTR and XMTR2 could each be a two-finger unit with the tail's own neighbours, moved the output common mode by -4.3 mV at tt (settled CM error -4.75 mV, CM shift at 100 kHz -5.37 mV against 5 mV). XMTR sets nbias, and the CMFB tails in fda_cmfb, single 20 um fingers, copy it, and the kit's models take the finger width into their geometry terms. Fix: the tail row keeps 10 um fingers, and XMTR and XMTR2 each share their drain with an off finger (gate and source on vss), XMOR and XMOR2, so each sits in a two-finger unit like the tail fingers.

Halves unequal in the extraction
--------------------------------

The first drawing routed the two halves differently: o1n-tail 115.3 fF against o1p-tail 107.9 fF and inp-o1n 32.9 fF against inn-o1p 29.4 fF, and the differential PSRR at 1 MHz read -61 dB at tt where the schematic gives none. Mirroring the risers was not enough. The output bands still saw 8% more vss on one side, because Magic's sidewall halo (8 um) reached past the substrate rails to the tail row, the load rows gave 5% more cmc and 3% more pbias to the band nearer each gate bus, and the nbias and pbias risers sat inside the halo of the output risers (o1n-nbias 2.10 fF against o1p-nbias 1.24 fF). Fix: met2 over the rails on both sides of the pair row, output bands moved inward on the load rows with vdd guards along both edges and equal lengths in both rows, and 16 um between the tail row and the replica rows. Every coupling of one half now lies within 1% of its twin in the other (within 0.02% before the loads were drawn as islands), and the differential PSRR of the extraction without mismatch is -88.8 dB at tt (``make settle-psrr``).

Model CM loop fit short of the relaid cell
------------------------------------------

With the first stage relaid, the model bench stopped at ss_cold: the CM loop fitted with two doublets was 10.7% off somewhere up to 100 MHz, over the bench's own 10%, and 8.9% off at ss_hot. The relaid cell's CM loop has up to 1 dB more gain near 30 MHz and up to 7 degrees less lag from 30 to 100 MHz than the first drawing's (ss_cold). No band from 100 to 300 MHz did better with two doublets, while three zeros and six poles fitted it within 0.71%, with a third doublet of about 72 MHz (zero) and 260 MHz (pole). Two probes left the two-doublet fit at 10.8%: the nbias riser stopped at the tail's gates, which took the coupling from the stage-1 outputs to nbias from 1.4 fF to 0.03 fF, and the pair row's end dummies moved off tail. We took the new shape to be the cell's own. Fix: the CM loop is fitted with two doublets and with three, and the closer fit is kept. The model carries a third doublet, whose pole and zero sit together at the high-frequency pair where two fit best. The CM loop now fits within 1.04% at every corner.

Outputs latched at vdd at x8
----------------------------

The first switched CMFB section sent the current of its pair slices (14/32 of each cmc-side device) to vdd at x8. The ac bench at tt then read a gain of 0.0018 at x8: the operating point had both outputs at 1.78 V and the stage-1 outputs at 0.06 V. With the outputs high, the pairs' sources rose with their gates until the cmc-side devices, whose drains sit on cmc at about 0.8 V, went into triode, while the slices draining to vdd stayed in saturation and took the whole tail current. cmc then lost its pull-down and the stage-1 loads turned off, which held the outputs high.

Fix: the slices drain into a PMOS diode of their own at cmc's current density, so they see cmc's level and leave saturation together with the cmc-side devices. The copy section that is switched out with them sends its current into an NMOS diode, so no device is left idle in triode at x8.

Operating point lost with the kit's well diodes
-----------------------------------------------

The isolated p-wells of the tap and segment switches were first modelled with the kit's diode_pw2dn and diode_ps2dn instances, sized from the planned wells. With them, stb_cm and stb_dm failed to find an operating point in six of thirty runs (ss_cold at x4, tt, ss_cold and ss_cold_rc_low at x2, ss_cold_rc_low at x8, all node voltages NaN), and most others needed gmin stepping or the transient fallback. Without them every run converged at once. 300 Ohm of well resistance in series did not help. In a DC sweep on its own the diode behaves, but its series resistance scales to a few picoOhm, so a forward step in the operating-point search overflows it.

Fix: each junction is a capacitor whose value comes from the kit's own diode parameters (cj, mj, pb, cjsw, mjsw and php, with the corner's sw_pw_dnw_cj and sw_dnw_sub_cj) at its reverse bias, so it moves with the corner as the diode's capacitance does. The junctions stay reverse-biased by at least 0.8 V in every state, so their DC current is not missed. Every run now converges without stepping.

Output common mode 11 mV above vocm at x8
-----------------------------------------

With the CMFB section that is switched off at x8 sized by the ratio of widths (14/32 of the pair devices, and 37 of the copy's 59 um), the tran bench at tt read a settled CM error of +11.3 mV at x8, against the project's 10 mV, and +12.6 mV at vocm = 0.8 V. At x8 that section left 0.46 of the CM loop's DC gain, so 1 um of the copy moved the output CM by 4.7 mV, and the copy's current is not in proportion to its width, because its Vsd differs from its diode's.

A sweep of the split (31, 34, 37, 40 and 43 um switched at tt, 39 and 40 um at the five corners) put the x8 error within 5.7 mV with 20 um of copy left on, and a sweep at x4 (37, 38, 40 and 41 um switched) centred x4 with 58 um in all. But in the schematic run of ``make compare``, where fda_stage1 carries the length-of-diffusion stress of its drawn rows, x8 then read 13.3 mV at ss_hot and vocm = 0.8 V. The stress moves the output CM at x4 too (stress_cm_error, 5.5 mV at ss_hot), and half the DC gain doubled it.

Fix: the section is 10/32 of the pair devices, which leaves 0.62 of the DC gain at x8 and lets the CM crossover rise by 1.2 instead of holding it (stb_cm reads 63.6 degrees at ss_cold_rc_low at x8, against 59.4 at x4). 31 um of copy stay on and 27 um are switched, found by the same kind of sweep (30 and 31 um at the five corners). The extracted x8 error is within 3.3 mV at every corner and vocm, the stressed schematic reads 9.2 mV at ss_hot and vocm = 0.8 V, and x4 is as before.

Settling 341 ns at ss_hot with the Cf switches in
-------------------------------------------------

With the three tap switches, three Cf switches and their wells in place, the settle bench at ss_hot took 340.9 ns to settle to 0.01% after the falling 0.8 V output step, against 150 ns, and 145.5 ns after the rising one. The tail decayed over about 200 ns from 0.7 mV. With the plates of the two off Cfs (x8 and x2 at x4) cut to 1 um squares the bench gave 144.8 ns, and with the Cf switches' junction areas set to zero 145.0 ns. So the cause was the off Cf's switch-side plate. It hangs from the output through Cf and floated at the op amp input's level, and a falling output drove it far enough below the p-well, which is the op amp input, to forward-bias its junction and draw charge from the input.

Two fixes failed first. A weak PMOS (0.42/4 um) that held the off plate at vdd let the plate relax through it within the settling window, and settling took 120 to 244 ns over the five corners, slower at every corner in both directions. Cf switches in the substrate with their bodies at vss (25, 50 and 90 um for Ron Cf of 0.8 ns) left the plates floating at 0.13 to 0.16 V in the operating point, so the same junction, now into the substrate, forward-biased again (304 ns at tt, 384 ns at ss_cold, and ss_hot not settled within the bench's window). Their body effect also cost the DM margin at x4, 58.3 degrees at ss_cold_rc_low.

Fix: the Cf switches stay 10/0.15 um in the tap switches' p-well, and each off plate carries a PMOS (1/0.15 um) with its gate at vdd, whose leakage lifts the plate towards vdd over milliseconds (1.31 to 1.79 V in the operating point over the corners). The junction then stays reverse-biased at any swing, and nothing conducts within the settling window. The settle bench reads 112 to 145 ns over the corners, and 147.9 ns at the worst crossing.

x2 margin 55 degrees with a third Miller segment
------------------------------------------------

The plan gave x2 a third Miller segment of 3.07 pF, for 7.67 pF in all, and a Cf near 0.5 pF. stb_dm read 54.9 degrees at ss_cold_rc_low and 56.9 at ff_cold at x2, against 60. At x2 the op amp's 3 pF input capacitance with the 5.6 kOhm of the string makes a pole near 9.5 MHz, which Cf must cancel, and a larger Cf puts its own pole, 1/(2 pi Rback Cf), into the closed-loop gain. A sweep of Cf (0.5 to 0.9 pF) and of the third segment (0 to 3.6 pF) at ss_cold_rc_low, ff_cold and ss_hot showed that every picofarad of the segment cost margin and bandwidth: with 0.69 pF of Cf the margin went from 61.4 degrees with 1.8 pF of segment to 64.8 without, and the ss_hot bandwidth from 9.98 to 10.12 MHz.

Fix: x2 keeps the x4 Miller capacitor (4.6 pF) and takes a Cf of 0.634 pF (17.8 by 17.8 um). stb_dm reads 64.0 degrees at ss_cold_rc_low and the bandwidth 11.0 MHz at ss_hot. The third segment and its control pin were not built, so the stage has one Miller control pin, cc_on, off at x8.

A met3 area error at a pin of the hardened logic
------------------------------------------------

The first run of the kit's stock flow on the gain control logic routed with no violation, and its setup and hold slack were 13.52 and 0.14 ns. The kit's KLayout deck (sky130A_mr.drc, front end, back end and off-grid) still found one error in its GDS, m3.6 at the tap_on[2] pin: the routed met3 stub was under the 0.24 um2 minimum area. The flow places the pins on the side edges on met3, and the GDS carries each pin box on the pin layer only, so the stub that the router counted together with the pin box stood alone in the GDS and ended about 0.58 um short of the edge.

Fix: the pins go on the top and bottom edges only (``PLACE_PINS_ARGS = -exclude left:* -exclude right:*`` in flow/config.mk), on met2, whose stubs clear its minimum area. The deck then finds no error (``signoff sim signoff/fda.toml flow --corner tt``, gds_drc_errors = 0), and the flow bench runs the deck on every GDS it builds.

Switch networks held by leakage
-------------------------------

The gain step as first built left several nodes of its switch networks to leakage: the plate of an off Cf (lifted towards vdd by an off PMOS), the switch-side plate of the off Miller segment (held through a weak 0.42/4 um keeper), and, with the CMFB section on, the gates of its spill and sink diodes, which then carried no current. From the operating point every row held, but the states that a part reaches in use broke it. Closing a tap dumped the off plate's charge into both summing nodes, and the output common mode left vocm by 49.3 mV at tt and 73.7 mV at ff_cold in the gain_step bench. A plate just released sat at the summing-node level, and a falling step forward-biased its junction into the summing node. The keeper made a doublet with the off segment that stretched 0.01% settling at x8 to 755 to 1998 ns, and its nonlinear resistance drew a signal current from the output into the stage-1 output: the hd3 bench at ss_hot and x8 read -79.7 dBc with it and -90.6 dBc with the keeper taken out. The op_gmin bench, added with the fix, found the spill node 277 mV apart between gmin 1e-12 and 1e-15 at tt, x2 and x4.

Three attempts failed on the way.

- Transmission gates with their bodies on the rails, for the Cf switches and for the output side of the Miller segment. At 0.9 V, ss, 1.71 V and -20 C a 20/0.15 and 40/0.15 um pair is 4.2 kOhm, and the same pair with each body on its own source is 400 Ohm (a DC sweep of the two pairs alone). With the rail bodies the Cf lost its effect: stb_dm read 38.6 degrees at x2 and 56.5 at x4 at ss_cold_rc_low.
- Holding the off segment's o1-side plate at a level while its other plate stayed on the output. That hangs 2.04 pF from each output at x8, and stb_dm read 56.2 degrees there at ss_cold_rc_low.
- Holding the off segment's output plate on the vocm pin. When cc_on fell, the holds' switching charge moved the pin by 0.21 V for about 1 ns through the ADC reference's 1 kOhm, and the gain_step bench read 215 mV of CM deviation at tt, nearly all of it on vocm.

Fix: every node of the three switch networks is set through a conducting device in both states of its switch, and every junction sits at zero or reverse bias at any swing.

- An off Cf is shorted to its own output through a small transmission gate, so it holds no charge and loads nothing. The tap's Kelvin switch and Cf switch share an isolated p-well that a 1 um NMOS ties to the op amp input while the tap is on, and another ties to vss while it is off.
- The Miller segment is switched at both plates. On the o1 side the NMOS switch stays, in a well tied to its resistor side while on and to vss while off. On the output side an NMOS in an isolated p-well sits beside a PMOS in an n-well of its own. While on, both wells follow the plate through small devices, so the 40/0.15 and 80/0.15 um pair stays under about 300 Ohm over the swing, and while off they go to vss and vdd. The off plates are held at a replica of the stage-1 output level and at vocm through 50 kOhm and 1 pF, so the segment reconnects with its on-state charge apart from the signal.
- The CMFB's spill and sink diodes each carry about 1 uA.

With nothing resistive left in series with an off segment, the nulling resistor of the fixed Miller part went from 1.06 to 1.38 kOhm, which brought the DM margin to 63.6 degrees or more at every code and corner. The op_gmin bench now moves no node by more than 2.7 mV, and the other figures are in the datasheet.

The op_gmin bench has a limit of its own. While the feedback's gate buffers were rewired, their inverted outputs were left unconnected for one run, so the well pulls and the shorting gates' NMOS sat at 0.38 V where gmin put them. Those gates moved only 2.4 mV between the two gmin values, under the row's 10 mV, because a gate has no junction and gmin reaches it only through the devices around it. The bench names the node that moved most in its log, and that name showed the fault.
