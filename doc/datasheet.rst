fda datasheet
=============

The fda is an inverting gain-of-4 stage for the ADC driver of an ultrasound-patch receiver. A fully differential two-stage Miller op amp with common-mode feedback sits inside res_high_po feedback (R1 = 4.95 kOhm plus the source's 50 Ohm, R2 = 20 kOhm), and each output drives the ADC's 2 pF. It runs from 1.71 to 1.89 V over -20 to 85 C, from a 20 uA reference current, with source and output common mode at 0.9 V.

The first stage is drawn (layout/fda_stage1.py) and every bench simulates its extraction, with parasitic capacitance. The other blocks are simulated from their schematics with junction areas and estimated wire loads on the nets that no drawn block carries yet. The Verilog-A model does not exist yet.

Pins
----

======  =========  ====================================================================================
Pin     Direction  Use
======  =========  ====================================================================================
vip     in         positive input, through the source's 50 Ohm; 0.9 V common mode
vin     in         negative input; vout = -4 (vip - vin)
outp    out        positive output, 2 pF load; 0.8 Vpp differential is the specified swing
outn    out        negative output, 2 pF load
vocm    in         output common-mode reference, 0.8 to 1.0 V
ibias   in         20 uA reference current into the pin, which sits at 0.69 to 0.74 V
vdd     supply     1.71 to 1.89 V, 2.6 mW at 1.8 V and 27 C
vss     supply     ground and substrate
======  =========  ====================================================================================

The vocm pin is not a bare gate. The CMFB senses it through a 250 kOhm level shifter to vdd (see below), so the pin sources (vdd - vocm)/250 kOhm, about 3.6 uA at tt, into the ADC's reference. Each output carries the same 250 kOhm to vdd.

How it works
------------

Stage 1 is an NMOS pair (1440/0.25 um, 180 uA each) on an NMOS tail, loaded by PMOS devices in two shares. Half of each side's current comes from a fixed share (90/1 um) whose gate, pbias, is set by a replica of the stage-1 half circuit. The other half comes from the CMFB share (80/0.35 um) on cmc. The pair sits in weak inversion, so its sources stay at 0.22 V or more and the tail keeps its headroom at ss_cold.

The tail and the fixed share both take their reference from small replicas inside fda_stage1. Each replica is a pair slice at the pair's current density, split between inp and inn, on top of one tail unit. Its source therefore sits exactly where the tail node sits, and the 20 uA that fda_bias pushes into nbias sets the tail gate at the tail's own Vds. The outputs reach the op amp inputs through R2 (a fifth of the output common mode), and a tail whose current followed its Vds would close a positive common-mode loop around stage 2 (see doc/failures.rst). With the replicas the tail current and the fixed share follow the input common mode together, so the fixed share can never outpull the pair, even when vocm arrives late.

Each input also drives a neutralizer, an nfet of half the pair's width with its source and drain on the opposite stage-1 output. Its two overlap edges give the same capacitance as the pair device's Cgd, but they see the antiphase swing, so the Miller charge cancels. Its Vgs is the input minus the stage-1 output, 0.04 to 0.30 V over the corners and up to 0.33 V at sf, 1.71 V and -20 C, while its threshold is about 0.8 V, so it stays in cutoff in normal operation. The benefit is largest where stage 1 has gain. At 100 kHz Re A1 is about 31, and the neutralizers cut the differential input capacitance from 6.55 pF to 1.32 pF at tt (extraction). Near the DM crossover stage 1 has little gain, and there the input capacitance is close to Cgs + 2 Cgd with or without them.

Under input overload the stage-1 outputs fall towards 0.1 V and the neutralizers invert (a peak Vgs of 0.61 to 0.70 V over the corners with 0.5 V a side at the source). After release the output is back within 1% of its final value in 0.11 to 0.13 us (overdrive bench).

Stage 2 is a PMOS common source (100/0.2 um, 400 uA a side) on NMOS sinks, with Rz (res_high_po, about 390 Ohm) and Cc (4.6 pF, cap_mim_m3_1) from each stage-1 output to the opposite output. The short pfet has a low threshold, so the stage-1 outputs sit at 0.60 V or more, and its gm/gds keeps the stage gain under 20, where Re A1 at 100 kHz still covers the input-capacitance ratio. Rz is 1.5 to 1.9 times 1/gm2 over the corners, which keeps the compensation zero in the left half plane whatever the resistor corner. The stage-2 current sets the output pole and so the DM margin at the fast end (cold, R and C low), while Cc sets the bandwidth at the slow end (hot, R and C high).

The CMFB compares each output with vocm in its own NMOS pair, and the pairs' output-side drains meet on cmc, which drives the CMFB share of the stage-1 loads. A rising output common mode pulls cmc down, the CMFB loads push the stage-1 outputs up, and stage 2 pulls the outputs back down. The same Miller capacitors compensate this loop. Three things keep the loop linear over the full 0.8 Vpp swing and accurate over vocm from 0.8 to 1.0 V.

- Each output and vocm are sensed through the same 50k/200k res_high_po divider to vdd, so the pair gates sit at 1.06 to 1.10 V and see four fifths of the swing. With vocm at 0.8 V an NMOS pair at the output level would leave its tail in triode at ss_cold. MIM capacitors in the resistor ratio keep the sense nodes fast.
- Each pair has split 40 uA tails and 3.2 kOhm of res_high_po between its sources, so it stays linear over the sensed swing, and its tails copy nbias, so the CMFB current tracks the stage-1 current it has to balance.
- The degeneration lowers the pairs' transconductance. Without more gain, the few percent of current imbalance that the mirrors have over process left the settled output common mode 5 to 33 mV off vocm over the corners. cmc therefore keeps only 0.3 of its diode and takes the rest as a copy of the reference-side diode cmr, which moves the other way. That multiplies the effective transconductance by 5.7 at DC. The copy's gate is filtered at 1.6 MHz, so the boost falls to 3.3 near the CM crossover and the CM margin stays at 58 degrees or more.

fda_bias takes the 20 uA reference into one NMOS unit (10/1 um), so the ibias pin sits only one Vgs up and leaves the reference source about 1 V of headroom at 1.71 V. An NMOS copy feeds the PMOS reference, a wide-swing cascode diode at 1 uA/um, whose cascode gate pc comes from a 3/1 diode on a branch of its own. Cascoded PMOS copies of it rebuild nb in a second NMOS unit for the stage-2 sinks, and push the tail reference current into nbias. Every device that must be saturated keeps 96 mV or more above Vdsat at every corner and crossing (op bench, least at sf, 1.71 V, -20 C).

A 0.34 pF MIM across each R2 cancels the pole that the op amp's input capacitance makes with R1 || R2.

Layout of fda_stage1
--------------------

.. image:: plots/fda_stage1_layout.png

layout/fda_stage1.py draws the cell in plain klayout.db shapes (7197 um2). The middle row holds the pair and the neutralizers, 216 fingers of 20 um in groups of three mirrored about the centre (XM1, XMN2, XM1 sharing o1n, and XM2, XMN1, XM2 sharing o1p), with two dummy fingers at each end. Every finger on inp therefore faces two o1n edges (XM1) or two o1p edges (XMN1), and likewise on inn, so the neutralization holds on the extraction. The inp bus runs along the top of the row and the inn bus along the bottom, and the o1p and o1n runs up to the loads are mirror images. The tail row below holds the tail reference, the 18 tail fingers and the fixed-share replica, with the replica slices on either side. The PMOS loads sit in their own n-well above, with the CMFB and fixed shares in common centroid and dummies at both ends.

``signoff run signoff/fda_stage1.toml`` finds no error in Magic's full DRC rules or in the kit's KLayout deck, an LVS match, and the cell's own row (differential transconductance into stage-2 gates, 3.7 mS or more, limit 3.0 mS). The extraction carries about 140 fF of wiring on each input and 250 fF on each stage-1 output. Magic also puts 731 um2 of drain junction on each stage-1 output against 442 um2 in the schematic, because it counts source-and-drain-shorted devices twice, so the extraction overstates that node's capacitance a little. doc/extraction.rst compares every row on the schematic and on the extraction. The largest change is the DM margin at ss_cold_rc_low, 67.3 degrees on the schematic and 64.3 on the extraction.

Two planted faults guard the cell, and both fail LVS. A neutralizer strap left off o1p (tests/faults/neutralizer_strap.patch) is not dropped by netgen as a floating shorted device, because the neutralizer fingers share their drain diffusion with XM2: the cut leaves two floating nets, each with an XM2 drain and one side of a neutralizer finger, which do not match the schematic. The schematic slip of a neutralizer tied to its own side's drain (tests/faults/neutralizer_own_drain.patch) no longer matches the drawn cell.

Results
-------

.. include:: results.rst

Every figure above comes from ``signoff run signoff/fda.toml`` with fda_stage1 extracted. signoff labels the rows of its plain decks "on the schematic" because four of the five blocks are schematics, but each run's cells.spice holds the extracted cell. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, res and cap high), ss_hot (1.71 V, 85 C, res and cap high), ff_cold (1.89 V, -20 C, res and cap low) and ss_cold_rc_low (1.71 V, -20 C, res and cap low). HD3 also meets the stretch limit of -60 dBc at every corner.

The same benches were run at 17 crossings of process, supply, temperature and passives (doc/crossings.rst, ``make crossings``). Every row holds there. The least margins are 63.1 degrees of DM margin (fs, 85 C, 1.71 V, R and C low), 12.85 MHz of bandwidth and 18.5 nV/rtHz of noise (ff, 85 C, 1.71 V, R and C high), 58.3 degrees of CM margin and a CM shift of -4.5 mV at full swing (fs, -20 C, 1.71 V, R and C high).

The input pair was sized from the single-device noise runs in doc/pair_noise.rst. By hand, the resistors alone give 4kT (2 R1 + 2 R2/16), which is 14.4 nV/rtHz at tt and 17.0 nV/rtHz at ss_hot (res high, 85 C), so the op amp adds about 7 nV/rtHz in quadrature at ss_hot, referred to the source. A lone res_high_po of 4.95 kOhm in .noise at tt gives 9.058 nV/rtHz against 9.058 for sqrt(4kTR), so the kit's poly resistors do carry their thermal noise into the noise bench.

.. image:: plots/closed_loop.png

.. image:: plots/loop_gain.png

.. image:: plots/startup.png

The plots come from ``make plots``, which runs the benches again through ``signoff sim``.

Not done yet
------------

The Verilog-A model with its bench, its own rows and its long-record runs, and the planted fault that doubles the compensation capacitor for the model, are listed in signoff/pending. Until the model exists, the model_agreement row has no figure and the verdict of ``signoff run signoff/fda.toml`` is SIGNOFF OPEN.
