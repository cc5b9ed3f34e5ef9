Design review
=============

The design plan was reviewed twice by reading it against the requirements, the first cut once more by running its benches, the signed-off design with its drawn first stage again by running its benches (rows 19 to 25), and the plan of the programmable gain by reading it with hand estimates and small numerical models started from the built x4 figures (rows 26 to 33), and the built gain step by reading it and running the settle bench at each code with 4 us holds, the settle bench with the off feedforward plates started at the summing-node level, a gain change with the control pins driven from sources at four corners, and operating points at two gmin values (rows 34 to 38). Each row is one finding, with what the design does about it and the run that covers it, or why that run has not happened yet. Figures name their bench and corner and come from ``signoff run signoff/fda.toml`` with fda_stage1 extracted, unless the row says otherwise. Crossings are the 17 corners of doc/crossings.rst (``make crossings``), also with fda_stage1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A 120/0.5 pair at 120 uA gives 7.3 nV/rtHz a device at 1 MHz (flicker), 22 nV/rtHz at the source with the resistors at ss_hot, against 20.
     - serious
     - The pair was sized from single-device .noise runs at ss and 85 C before anything else. 1440/0.25 at 180 uA gives 3.65 nV/rtHz a device and a gm/gds near 55.
     - ``make pair-noise`` (doc/pair_noise.rst, run); noise row at every corner, 18.4 nV/rtHz at ss_hot and 18.5 at the worst crossing (run).
   * - 2
     - The op amp's input capacitance makes a pole with R1 || R2 near the DM crossover, and the DM margin falls under 60 degrees at ff_cold.
     - serious
     - The noise-sized pair gives about 2.7 pF a side at 100 kHz, more than budgeted. A 0.34 pF MIM across each R2 cancels the pole (Cf R2 near Cin R1). Without it the margin was 43 degrees at tt.
     - dm_phase_margin, 64.3 degrees at ss_cold_rc_low (stb_dm, run); see also row 13.
   * - 3
     - cin_ratio budgeted with abs(A1), while only Re A1 at 100 kHz multiplies Cgd, and the neutralizer's own gate capacitance adds to Cin.
     - serious
     - Stage 2 kept at a gain under 20 and stage 1 at about 49. The cin bench measures Im(Y)/(2 pi f) at the op amp pins with and without the neutralizers and prints Re A1 (30.6 at tt).
     - cin_ratio, 0.202 at tt on the extraction, 0.198 on the schematic (cin, run); tests/test_admittance.py has an admittance with a large real part (run). The planted fault neutralizer_own_drain failed cin_ratio on the schematic; with the cell drawn, it now fails LVS in signoff/fda_stage1.toml (run).
   * - 4
     - The HD3 budget used the loop gain at 1 MHz, but the third harmonic is corrected at 3 MHz, where 1 + T is near 11 dB at ss_hot.
     - serious
     - No change to the budget's method. The closed-loop first cut was run at ss_hot early and gave -81.4 dBc (``make hd3-ss-hot``), and the circuit as it stands gives -96.7 dBc there. The open-loop HD3 of fda_core that the budget names was not simulated.
     - hd3 row at every corner, -96.8 dBc worst at ss_hot (hd3, run).
   * - 5
     - The planted fault that must move a figure of the model can fail nothing, because the model is refitted from the same netlist.
     - serious
     - The model prints its own bandwidth and gain, held by project rows model_bandwidth (10 MHz) and model_gain (3.92 to 4.08 V/V), and "compensation capacitor doubled" fails the model's bandwidth row.
     - [[fault]] cc_doubled in signoff/fda.toml, fails = spec:model_bandwidth. signoff run's faults check finds the row failed. On a copy with the patch applied, signoff sim of the model bench gives 8.4 MHz at ss_hot for the refitted model (8.4 MHz for the transistors), against 13.05 MHz without.
   * - 6
     - Start-up judged through the sine, and the bench's reference was on before the supply, so the bias never started up in the bench.
     - serious
     - The tran bench ramps supply, reference, vocm and source common mode together over 1 us, and takes startup_us, power_mw and the settled CM error from the idle window before the sine. The fixed load share comes from a replica of the stage-1 half circuit. The settled CM error is within 2.6 mV at every corner.
     - startup row at every corner, 1.37 us worst (tran, run).
   * - 7
     - The CM loop budget gives 53 to 55 degrees at its edge at ff_cold.
     - minor
     - The cmc node pole was kept far out (CMFB loads and diodes at L = 0.35, the boost filtered above 1.6 MHz). The CM crossover is 14 to 23 MHz, still above the budget's half of the DM crossover, and the margin holds with 6 degrees to spare.
     - cm_phase_margin, 61.4 degrees at ss_cold_rc_low and 58.6 at the worst crossing (stb_cm, run).
   * - 8
     - Body effect leaves the tail about 60 mV above saturation at ss_cold.
     - minor
     - The wide pair sits in weak inversion, so the tail node is at 0.22 V at ss_cold. The tail reference is taken at the tail's own Vds through a replica that follows the input common mode, so the tail current holds even near triode.
     - Rows at ss_cold and ss_cold_rc_low (run); the op bench's saturation row, 96 mV least at the crossings (run).
   * - 9
     - res_high_po is +18% at ss_hot, and the combined models give 2.06%/sqrt(W L) mismatch, not 3.88%.
     - minor
     - Budgets use the combined models that signoff loads. R1 and R2 are 2.85 um wide.
     - noise at ss_hot, 18.4 nV/rtHz (run); cm_to_dm over 30 samples, -43.3 dB worst (cm2dm, run).
   * - 10
     - The stage-1 outputs sit lower than planned, and the Cc range did not match the GBW budget.
     - minor
     - Stage-1 outputs sit at 0.60 V (ss_cold) to 0.86 V (ff_cold). Cc is 4.6 pF a side since stage 2 runs at 400 uA (row 13).
     - Operating-point line in the ac bench log at every corner, and the op bench (run).
   * - 11
     - The CPU estimate left out the planted faults.
     - minor
     - The whole signoff run of the amplifier (12 benches, 5 corners, two sets of 30 mismatch samples, fda_stage1 extracted) takes about 85 s of wall time on 8 cores, and the drawn cell's run with DRC, LVS and two faults about 12 s.
     - README, CI wall time.
   * - 12
     - vocm arrives after the supply at ss_cold: the CMFB drives the outputs to ground, and when vocm rises the fixed load share (about 70% of the pair current) holds the stage-1 outputs at vdd, so the amplifier stays latched.
     - serious
     - The fixed share is sunk by a replica whose pair slices sit on inp and inn, so it is half of the actual pair current at any input common mode, and the tail current is held by a reference at the tail's own Vds. A project bench starts vocm and the source common mode 9 us after the supply.
     - startup_vocm_late, 1.0 us worst from the vocm ramp (tran_late, run).
   * - 13
     - DM margin 60.5 to 60.6 degrees at cold or hot with res and cap low, whatever the process, and 10.9 MHz of bandwidth at 85 C with res and cap high. The nulling resistor (w = 2 um, l = 1.8 um) is 415 to 568 Ohm over the corners with its heads, not the 290 Ohm of its body, and so 1.2 (R low) to 1.5 (R high) times the 357 Ohm of 1/gm2 at ss and -20 C. Its zero sat far out in the left half plane and moved with the resistor corner. Extraction of the pair's wiring would take more.
     - serious
     - Fifth locked corner ss_cold_rc_low. Stage 2 at 400 uA a side (100/0.2 um) raises the output pole, Rz of 590 Ohm at tt (496 to 682 Ohm and 2.3 to 3.1 times 1/gm2 over the corners, from the operating point through ``signoff sim --schematic`` beside one resistor of the same size) brings the zero in to about 70 to 140 MHz in the left half plane, and Cc of 4.6 pF restores the bandwidth at the slow end. On the schematic the design reaches 66.0 degrees, 12.7 MHz and 18.5 nV/rtHz at every corner and crossing (``signoff sim char/crossings.toml ... --schematic``, run).
     - dm_phase_margin and bandwidth at five corners, 63.9 degrees and 13.1 MHz worst on the extraction; crossings, 62.7 degrees and 12.87 MHz worst (run); doc/extraction.rst (``make compare``, run).
   * - 14
     - At 0.8 Vpp out the output CM sat 14 mV low with 36 mV pp ripple at 2f at tt, and 34 mV low with 71 mV peaks at sf, 1.71 V, -20 C. Each CMFB pair switched fully, its tail moved towards triode at the output troughs, and XMCA1 entered triode at the peaks.
     - serious
     - The CMFB senses level-shifted outputs (a fifth of the way to vdd, with MIMs in the resistor ratio), degenerates each pair with 3.2 kOhm between split 40 uA tails, and raises cmc with a low-density diode. The tails copy nbias, and cmc keeps 0.3 of its diode with the rest a filtered copy of cmr, which restores the accuracy that the degeneration costs (doc/failures.rst).
     - Project rows cm_shift_100khz and cm_shift_1mhz (within 5 mV) and cm_ripple_100khz and cm_ripple_1mhz (10 mV pp) at every corner: -2.4 to 2.1 mV and 1.6 mV pp worst (tran, hd3, run); crossings, -3.9 mV and 1.9 mV pp worst (run).
   * - 15
     - The PMOS bias units had 25 to 32 mV above Vdsat and the cascode-gate sink XMN2 25 to 48 mV at ss_cold and at sf, 1.71 V, -20 C.
     - minor
     - PMOS units at 1 uA/um (20/1 um) and their cascode-gate diode at 3/1 um, which leaves both the units and XMN2 90 mV or more. The op bench picks the devices that must be saturated by topology and bias, so it also works on the extracted fingers.
     - Project row saturation_margin (50 mV) at every corner, 105 mV worst at ss_cold (op, run); crossings, 96 mV worst (run).
   * - 16
     - The output offset (sigma 2.8 mV) and the output CM error (sigma 5.8 mV) from mismatch were printed nowhere.
     - minor
     - A mismatch bench prints both at 30 fixed-seed samples.
     - Project rows output_offset (15 mV) and output_cm_error (20 mV) as mean plus and minus 3 sigma: -10.9 to 8.2 mV and -17.8 to 15.3 mV (mismatch, run).
   * - 17
     - The output CM followed vocm only near 0.9 V: 14 mV off at 0.80 V (ss_cold), 61 mV at 0.70 V and 29 mV at 1.10 V (sf, -20 C), because the CMFB tails and XMCA1 left saturation.
     - minor
     - The level-shifted CMFB holds the output CM on vocm for vocm from 0.8 to 1.0 V, the range that the datasheet states. Outside it nothing is claimed.
     - Project row settled_cm_error (10 mV) with vocm at 0.8, 0.9 and 1.0 V at every corner, 3.0 mV worst (tran, run); crossings, 4.1 mV worst (run).
   * - 18
     - The neutralizers' Vgs reaches 0.327 V at sf, 1.71 V, -20 C, above the 0.3 V that the comments claimed, and under 0.5 V of overdrive a side they invert.
     - minor
     - Claims corrected in fda_stage1 and the datasheet (0.02 to 0.33 V, against a threshold of about 0.8 V). An overdrive bench releases 0.5 V a side and times the recovery.
     - Project row overdrive_recovery (1 us) at every corner, 0.143 us worst (overdrive, run); the op bench prints the neutralizer Vgs (run).
   * - 19
     - The drawn first stage put every ratio-critical finger at a diffusion edge, with the dummies on separate islands. With sa, sb and sd from the drawing the settled output CM error was +25.3 to +32.1 mV and the offset +21.3 to +22.2 mV at the five corners. Magic's extraction carries no sa or sb, so no extracted run showed it.
     - serious
     - Every row continues its diffusion into two dummy fingers at each end, the references sit inside the tail row, and each half is the image of the other. The PMOS load units sit in short diffusions of their own at the reference length of their model bins, because their references are in blocks not drawn yet (doc/failures.rst). The extraction's gap stands in signoff/pending as a 'tool:' row, and the stress bench simulates fda_stage1's schematic with sa, sb and sd typed from the drawn rows, held to the drawing by tests/test_diffusion.py.
     - Project rows stress_cm_error (10 mV) and stress_offset (3 mV) at every corner: +1.0 to +6.0 mV and no offset (stress, run); tests/test_diffusion.py (run).
   * - 20
     - The halves of the drawn stage were routed unequally (o1n-tail 115.3 against o1p-tail 107.9 fF, inp-o1n 32.9 against inn-o1p 29.4 fF), and the differential PSRR at 1 MHz read -61 dB at tt where the schematic gives none.
     - minor
     - The pair row is its own image under a half-turn with the halves swapped and the rest of the cell is mirrored about its axis. Every coupling of one half lies within 1% of its twin in the other. tests/test_layout.py checks that the halves' shapes are images of each other.
     - Project row psrr_dm_1mhz (-50 dB, worst of 30 mismatch samples): -54.0 dB at tt (psrr, run), and -87.4 to -90.4 dB without mismatch at the five corners (``make settle-psrr``, run); tests/test_layout.py (run).
   * - 21
     - The wire-load estimates on the routes between blocks went when stage 1 was drawn, though its extraction covers only its own wiring.
     - minor
     - fda_core_routes puts 10 fF on each input (about 100 um of met2 from R1, R2 and Cf to the gate bus) and 6 fF on each stage-1 output (about 60 um of met3 to the stage-2 gate and Rz), in every bench that wires fda_core out too.
     - Every bench; the DM margin at ss_cold_rc_low moved from 64.25 to 64.17 degrees with them (stb_dm, run).
   * - 22
     - Past about 1.2 Vpp the CMFB pairs switch fully and the output CM falls (-36 mV at 1.6 Vpp at ss_cold_rc_low), which a failure note had called a solver state. With 5 pF per output the DM margin falls to 57.1 degrees at ss_cold_rc_low.
     - minor
     - The failure note is corrected. The datasheet states the output range over which the CM holds within 10 mV of vocm, and the load range over which 60 degrees holds, each from a run.
     - ``make output-range`` and ``make load-range`` at the five corners: the output CM stays within 10 mV of vocm at every instant up to 1.2 Vpp, and 60 degrees hold up to 3.5 pF, with 59.0 degrees at 4 pF at ss_cold_rc_low (run).
   * - 23
     - The stage1_gm bench loaded stage 1 with a 60/0.2 stage-2 gate at 240 uA, while stage 2 is 100/0.2 at 400 uA.
     - minor
     - The bench loads stage 1 with fda_stage2 itself and holds the outputs at the level of a 100/0.2 device at 400 uA.
     - stage1_gm row in signoff/fda_stage1.toml, 3.72 mS at ss_hot (run).
   * - 24
     - Rz (res_high_po, w = 2, l = 2.4) was taken as 390 Ohm, the body alone. With its heads it is about 590 Ohm at tt.
     - minor
     - Comments and datasheet corrected: 496 to 683 Ohm over the corners, 2.3 to 3.1 times 1/gm2, so the zero sits at about 70 to 140 MHz and gives 9 to 15 degrees of lead at the DM crossover. Nothing was resized.
     - A probe of the resistor and of gm2 at the five corners (run); dm_phase_margin at every corner (stb_dm, run).
   * - 25
     - On a fresh clone the README's first command, ``make sim``, stopped because the GDS had not been drawn.
     - minor
     - ``make sim`` and ``make check`` build what they need, and the Python packages that the project imports are listed once in requirements.txt and installed by the targets that need them. ``make sim`` runs the benches that are built and fails only when signoff cannot run one.
     - Fresh clones of main with HOME set to an empty folder: ``make sim`` printed every bench at tt and no row missed or not measured (4 min 34 s), and .ci/run, which calls ``make check``, passed (5 min 54 s) (run).
   * - 26
     - The CM loop runs through the Miller capacitors. At x8, with 2.56 pF instead of 4.6, its crossover would rise by 1.8, from 23 to about 37 MHz at ss_cold_rc_low, with 45 to 50 degrees of margin against 55.
     - serious
     - A section of the CMFB's high-frequency transconductance goes off with the 2.04 pF segment: 10/32 of each cmc-side pair device drains into a diode of its own, and the matching part of the copy of cmr into another, so cmc keeps its level. The crossover then rises by 1.2 instead of 1.8. A section of 14/32 held it exactly but halved the DC gain, and with the first stage's diffusion stress the x8 output CM sat 13 mV high (doc/failures.rst, which also has the latch that a spill to vdd made).
     - cm_phase_margin_x8 at every corner, 63.5 degrees at ss_cold_rc_low (stb_cm, run), against 59.4 at x4 there; settled_cm_error_x8, within 3.3 mV at every corner and vocm (tran, run), and 6.0 mV at the worst crossing, where the x8 CM margin is 59.8 degrees at the least (``make crossings``, run).
   * - 27
     - With the cancellation rule Cf Rback = Cin Rin, Cf puts a closed-loop pole at 1/(2 pi Rin Cin), 11 MHz at ss_hot for x2, where the bandwidth falls to about 9 MHz. One shared 0.34 pF leaves x2 near 55 degrees at ss_cold_rc_low.
     - serious
     - Cf and Cc at x2 were sized together from stb_dm and ac runs at ss_cold_rc_low, ff_cold and ss_hot (doc/failures.rst). A third Miller segment only cost margin and bandwidth, so x2 keeps the x4 Cc of 4.6 pF and its own Cf of 0.634 pF.
     - dm_phase_margin_x2, 63.9 degrees at ss_cold_rc_low (stb_dm, run); bandwidth_x2, 11.07 MHz at ss_hot (ac, run).
   * - 28
     - With a binary code, a change from x4 (01) to x8 (10) whose bit 0 falls 120 ns before bit 1 rises passes through x2 (00), and x8 is reached after 1.4 us.
     - serious
     - The code is to be Gray-mapped (00 x2, 01 x4, 11 x8, 10 refused) in the gain control logic, which is the next part built. The analog stage takes one control pin a tap and one for the Miller segment, so it never sees the code.
     - logic_bench (logic bench, run): 0 failures in 2025 changes, 1296 of them with skewed pins and 652 straight between x2 and x8, with 842 refusals of code 10 and 1222 glitches. The gain_step bench passes the pins through 10 on the way from x8 to x2, and the logic goes straight to x2 (run).
   * - 29
     - Planted circuit faults in fda_stage2's schematic stop acting once fda_stage2 is drawn, and the doubled-Cc patch stopped applying once Cc was split.
     - serious
     - The doubled-Cc fault is rewritten for the segments (both parts of each side doubled). A second circuit fault swaps the x4 and x8 tap buffers in fda_feedback, which stays a schematic. The doubled-Cc fault moves into the layout script when fda_stage2 is drawn.
     - [[fault]] cc_doubled (fails model_bandwidth) and tap_buffers_swapped (fails gain_x8) in signoff/fda.toml; signoff run's faults check finds both rows failed (run). With the faults in, the refitted model gives 8.3 MHz at ss_hot and the x8 code a gain of 3.98.
   * - 30
     - The logic's rows are printed by the project's own benches, while signoff's kind block has its own bench, gate-level, timing and crossing checks.
     - serious
     - Not adopted: the logic gets no configuration of kind block. Its testbench is to cover the synchroniser with skewed and glitching pins itself, and the flow script to print OpenSTA's and the router's own figures.
     - logic_bench and logic_reset (logic bench, run): 0 failures and 0 unknown outputs. logic_setup_slack, logic_hold_slack and logic_route (flow bench, run): 13.55 ns at the slow corner, 0.14 ns at the fast corner and 0 violations after routing, and the kit's KLayout deck finds no error in the flow's GDS.
   * - 31
     - An off Miller segment's switch-side plate floats and follows the output, and switching it on dumps up to 1.5 pC onto the stage-1 output.
     - minor
     - First a weak NMOS (0.42/4 um) across each segment switch held the plate, and an off PMOS leaked each off Cf plate up to vdd. Both left a node to leakage and were replaced (rows 34 to 36): the segment is now switched at both plates, and an off Cf is shorted to its output.
     - As rows 34 and 36.
   * - 32
     - 40/0.15 tap switches give 252 to 285 Ohm at ss and fs, -20 C, against a 270 Ohm budget that also left out the switches' own 0.3 pF.
     - minor
     - Budget 240 Ohm: 50/0.15 in an isolated p-well with the body on the op amp side. The p-well and deep n-well junctions are capacitors from the kit's diode parameters, because the kit's diode instances sent the operating-point search to NaN (doc/failures.rst).
     - dm_phase_margin_x8, 63.5 degrees at ss_cold_rc_low, and dm_phase_margin at x4, 61.1 degrees there, against 63.9 before the switches (stb_dm, run).
   * - 33
     - "Cc scales with 1 + G" was a slip in the plan, and the output wire loads stand for routing outside stage 2 and must stay when it is drawn.
     - minor
     - The plan was corrected. The wire loads on the outputs stay in fda_core_wires.
     - None needed.
   * - 34
     - An off tap's Cf plate (c2p, c8p and their mirrors in fda_feedback) is held only by an off PMOS's leakage, so ngspice's gmin sets its level at the cold corners (1.308 V at ss_cold_rc_low with gmin 1e-12, 1.708 V with 1e-16), and in silicon it creeps to vdd. Closing the tap dumps that charge into both summing nodes: the output CM dips 47.9 mV at tt, 70.6 mV at ff_cold and 89.3 mV with the plates at vdd, and the differential output overshoots by 13 to 46 mV.
     - serious
     - Done. An off Cf is shorted to its own output through a small transmission gate, so it holds no charge and loads nothing, and each tap's two switches sit in a p-well that is on the op amp input while the tap is on and on vss while it is off. Every other node of the three switch networks is also set through a conducting device in both states (doc/failures.rst).
     - gain_change_cm (gain_step bench, logic acting, run): 18.5 to 26.0 mV over the five corners, against 50 mV. switch_gmin_shift (op_gmin bench, run): no node moves more than 1.19 mV between gmin 1e-12 and 1e-15 at any code and corner, against 10 mV. Five of those fifteen runs reach the 1e-15 point only through ngspice's transient fallback, which signoff notes.
   * - 35
     - A plate just released at a code change sits at the summing-node level. A falling 0.4 V step a side then takes it to 0.49 V and forward-biases the switch junctions into the summing node (40 nA at ss_hot). The x4 step then does not settle to 0.01% within 4 us at ss_hot, against 143.5 ns from the operating point, and after an x2 to x4 change the settle bench reads 148.1 ns against 150.
     - serious
     - Done with row 34. A released plate is shorted to the output at once, and its switch's junctions sit in a well at vss.
     - settling_after_change (settle_change bench, run): the steps taken from 100 ns after the x2 tap is released in a change from x2 to x4 settle to 0.01% in 111.5 to 146.2 ns over the five corners, against 111.5 to 146.1 ns from the operating point at x4 (settling_001).
   * - 36
     - At x8 the weak keeper (0.42/4 um, 67 to 158 kOhm) sits in series with the off 2.04 pF segment and makes a doublet at 0.38 to 1.2 MHz. 0.01% settling of the 0.8 V step then takes 755 ns at ff_cold, 1100 ns at ss_cold and 1998 ns at ss_hot, against 112 to 145 ns at x4. Without the keeper the floating plate forward-biases the segment switch's well at ss_hot (742 ns). stb_dm cannot see a doublet two decades below the crossover.
     - serious
     - Done. The segment is switched at both plates and its off plates are held at a replica of the stage-1 output level and at vocm through 50 kOhm and 1 pF, so nothing resistive sits in series with it and it loads neither o1 nor the output. The wells of its switches follow the switched node while on and go to the rails while off, and the junctions bench finds no switch-network junction forward-biased by more than 4.1 mV at 1.6 Vpp (switch_junction_forward, run). The keeper had also set HD3 at x8: its nonlinear current reached the stage-1 output (-79.7 dBc at ss_hot with it and -90.6 dBc with it taken out, hd3 bench).
     - settling_001_x2 and settling_001_x8 (settle bench with 2 us holds, run): 87.8 to 123.5 ns and 86.2 to 114.9 ns over the five corners, each step 0.8 V at the output. hd3_x8 (run): -91.6 dBc at worst (ss_hot).
   * - 37
     - The switches cost 3 degrees of DM margin at x4 (61.1 degrees at ss_cold_rc_low, 64.25 before them), and 60 degrees now holds only up to 2 pF of load (3.5 pF before). Drawing fda_stage2 adds routing capacitance on o1 and the outputs, so its extraction is likely to miss dm_phase_margin.
     - serious
     - Done. With nothing resistive in series with an off segment, the fixed part's nulling resistor went from 1.06 to 1.38 kOhm and the segment's from 1.23 to 1.05 kOhm, to which its two switches add about 300 Ohm.
     - dm_phase_margin at x2, x4 and x8 (stb_dm, run): 67.7, 63.6 and 65.0 degrees at ss_cold_rc_low, the least of each code over the corners. ``make load-range`` at x4: 60 degrees holds up to 3 pF on each output (59.97 degrees at 3.5 pF, ss_cold_rc_low). power (tran, run): 2.65 mW at tt, against 3 mW.
   * - 38
     - cc_on's edges kick cmc by -50 and +35 mV through the CMFB section's switches (output CM -22 to -29 mV and +7 to +17 mV). By reading, the section's buffer leaves da, db and dm floating for about 1 ns when cc_on rises.
     - minor
     - Left as it is, because the CM excursion row holds with room.
     - gain_change_cm (gain_step bench, run), as row 34. Read from the same gain_step records, the output CM moves by 18.5 to 26.0 mV within 150 ns of cc_on falling and by 13.2 to 20.3 mV within 150 ns of it rising, over the five corners, and the falling edge gives the largest departure of every run.
   * - 39
     - With fda_stage1's diffusion stress, the settled CM error at x8 exceeds 10 mV at fs, 85 C, 1.71 V, R and C high.
     - serious
     - None yet; stress_cm_error_x8 stands in signoff/pending.
     - Not run: the stress bench runs x4 only.
