# fda: programmable-gain fully differential amplifier on SKY130

This IP drives the ADC of a wearable ultrasound-patch receiver. It is an inverting, fully differential stage with a gain of 2, 4 or 8 (6, 12 or 18 dB), built around a two-stage Miller op amp with common-mode feedback. x4 is the specified stage and the default. It uses nfet_01v8 and pfet_01v8 only, res_high_po feedback strings and cap_mim_m3_1 capacitors, and runs from 1.71 to 1.89 V over -20 to 85 C with 2 pF on each output. Source and output common mode sit at 0.9 V.

The input pair is neutralized. Each input also drives a device of half the pair's width whose source and drain sit on the opposite stage-1 output. Its overlap capacitance sees the antiphase swing and cancels the Miller-multiplied Cgd of the pair (Gray, Hurst, Lewis and Meyer, Analysis and Design of Analog Integrated Circuits, section 12.6.5), which cuts the differential input capacitance at 100 kHz to a fifth.

The gain is set by where the op amp input meets a res_high_po string that runs from each source pin to the opposite output. An NMOS switch in an isolated p-well joins the op amp input to the tap of the chosen code. It carries only the op amp's input current, so its resistance never enters the gain. Each tap has its own feedforward capacitor, switched with it. At x8 a 2.04 pF segment of each Miller capacitor and a section of the CMFB's high-frequency transconductance are switched off, so the DM and CM loops keep their x4 crossovers.

## Block diagram

```
                +------ string 16.67k + 3.33k + 2.22k + 2.73k ----------+  (outp back to vip)
                |         |x2 tap      |x4 tap      |x8 tap             |
                |         Cf2, sw      Cf4, sw      Cf8, sw             |
                |         +------------+------------+--> inn            |
vip (50 Ohm) ---+                                                       |
                                 +------------+  o1p  +-------------+   |
                          inn -->| fda_stage1 |------>| fda_stage2  |---+---> outp
                          inp -->| pair, neut.|------>| CS, Rz, Cc  |---+---> outn
                                 | tail repl. |  o1n  | 2.56 pF +   |   |
                                 +------------+       | 2.04 pF sw  |   |
                              nbias^ ^pbias ^cmc      +-------------+   |
                                   | |      |   +----------+            |
                                   | |      +---| fda_cmfb |<-----------+ (outp, outn)
                          +----------+          | 2 pairs, |<--- vocm
          ibias (20 uA) ->| fda_bias |--- nb -->| x8 sect. |
                          +----------+          +----------+
          tap_on[2:0] -> fda_feedback (x8, x4, x2 taps)     cc_on -> fda_stage2, fda_cmfb
          vin's string mirrors vip's, from vin back to outn, its taps onto inp
```

| Cell | File | Contents |
|---|---|---|
| fda_pga | circuits/fda_pga.spice | fda_core and fda_feedback; the stage was fda_gain4 before the gain became programmable, and is renamed |
| fda_core | circuits/fda_core.spice | the four op amp blocks, and the estimated wire loads outside the drawn cell (circuits/fda_core_wires.spice) |
| fda_bias | circuits/fda_bias.spice | reference from the 20 uA pin, cascoded PMOS reference and copies, tail reference current, fixed-share diode |
| fda_stage1 | circuits/fda_stage1.spice, layout/fda_stage1.py | NMOS pair, two neutralizers, tail with its input-tracking replicas, fixed and CMFB PMOS loads; drawn |
| fda_stage2 | circuits/fda_stage2.spice | PMOS common source, NMOS sinks, per side a fixed 2.56 pF Miller capacitor and a 2.04 pF segment switched off at x8 at both plates, each with its own Rz; the off plates held at a replica of the stage-1 output level and at vocm through a filter |
| fda_cmfb | circuits/fda_cmfb.spice | level shifters on outp, outn and vocm, two degenerated NMOS pairs, boosted PMOS diode onto cmc, a section switched off at x8 whose idle diodes carry a trickle |
| fda_feedback | circuits/fda_feedback.spice | a res_high_po string of 45 equal legs a side, Kelvin tap switches in isolated p-wells on the op amp input or on vss, a switched MIM Cf a tap, shorted to its output while off, gate buffers |
| fda_core model | model/fda_core.va | Verilog-A macromodel of fda_core at x4, fitted per corner by the model bench (benches/model.py) |
| fda_gain_control | rtl/fda_gain_control.sv, flow/ | gain control logic: Gray-coded pins through a two-flop synchroniser, make-before-break tap steps, cc_on ordered by beta; hardened by the kit's stock OpenROAD flow |

| Pin | Direction | Use |
|---|---|---|
| vip, vin | in | differential input, 0.9 V common mode, through the source's 50 Ohm |
| outp, outn | out | differential output, vout = -G vin, 2 pF each |
| vocm | in | output common-mode reference from the ADC, 0.8 to 1.0 V; the pin sources (vdd - vocm)/250 kOhm |
| ibias | in | 20 uA reference current into the pin |
| tap_on[2:0] | in | tap switches of x8, x4 and x2, one high at a time (two during a change) |
| cc_on | in | high at x2 and x4: the 2.04 pF Miller segments and the CMFB section on |
| vdd, vss | supply | 1.71 to 1.89 V |

| Gain | tap_on[2:0] | cc_on | Input resistance with the 50 Ohm source | Cc a side |
|---|---|---|---|---|
| x2 | 001 | 1 | 8.33 kOhm | 4.6 pF |
| x4 | 010 | 1 | 5.00 kOhm | 4.6 pF |
| x8 | 100 | 0 | 2.78 kOhm | 2.56 pF |

The control pins take CMOS levels from the gain control logic, fda_gain_control, whose pins are clk (20 MHz), rst_n, gain_code[1:0] (00 x2, 01 x4, 11 x8, 10 refused), and the outputs tap_on[2:0], cc_on, code_error and busy. A change starts on the fifth clock edge after the pins change and runs in steps of 200 ns, the new tap closed before the old one opens. The benches that hold one code drive the pins from `.param gain = 2`, 4 or 8 through benches/pins.spice, and the gain_step bench runs the logic itself in Icarus through ngspice's d_cosim.

The design is explained in doc/datasheet.rst.

## Results

The table below is doc/datasheet.rst's electrical-characteristics table in short. Its figures come from `signoff run signoff/fda.toml`, with fda_stage1 extracted from its layout (parasitic capacitance) and the other blocks from their schematics with junction areas and estimated wire loads. signoff's own table calls the plain-deck rows "met on the schematic" because four of the five blocks are schematics, but the extraction is in each run's cells.spice. The model rows come from the Verilog-A model, refitted at each corner from block runs on the same netlists. The stress rows come from the stress bench, which simulates fda_stage1's schematic with the sa, sb and sd of its drawn rows, because Magic's extraction carries no length-of-diffusion parameters; signoff/pending keeps that gap as a row whose reason starts with 'tool:'. doc/results.rst has every corner, doc/model.rst the fitted parameters and the model against the transistors, doc/extraction.rst the rows on the schematic beside the extraction (`make compare`), and doc/crossings.rst the 17 crossings of the ranges (`make crossings`).

<!-- results: generated by doc/characteristics.py (make characteristics); do not edit -->

Every row of `signoff run signoff/fda.toml` of 2026-12-25, least, typical and greatest over its corners (doc/characteristics.rst has the conditions).

| Row | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| gain_tt | 3.979 | 3.979 | 3.979 | V/V | 3.92 to 4.08 | extraction |
| gain | 3.969 | 3.979 | 3.985 | V/V | 3.92 to 4.08 | extraction |
| bandwidth | 12.8 | 17.2 | 22.96 | MHz | >= 10 | extraction |
| dm_phase_margin | 63.6 | 70.33 | 78.53 | deg | >= 60 | extraction |
| cm_phase_margin | 62.23 | 67.72 | 74.45 | deg | >= 55 | extraction |
| startup | 1.06 | 1.152 | 1.371 | us | <= 20 | extraction |
| hd3 | -104.1 | -100.9 | -95.64 | dBc | <= -50 | extraction |
| hd3_stretch | -104.1 | -100.9 | -95.64 | dBc | <= -60 (stretch) | extraction |
| noise | 13.54 | 15.9 | 18.72 | nV/rtHz | <= 20 | extraction |
| cm_to_dm | -70.24 | -52.18 (median of 30 samples) | -42.79 | dB | <= -30 | extraction |
| cin_ratio | 0.2054 | 0.2054 | 0.2054 |  | <= 0.5 | extraction |
| power | 2.655 | 2.655 | 2.655 | mW | <= 3 | extraction |
| model_agreement | 0.1444 | 0.1645 | 0.2302 | % | <= 10 | model and extraction |
| gain_x2 | 1.99 | 1.993 | 1.995 | V/V | 1.96 to 2.04 | extraction |
| gain_x8 | 7.892 | 7.927 | 7.95 | V/V | 7.84 to 8.16 | extraction |
| dm_phase_margin_x2 | 67.68 | 77.05 | 85.24 | deg | >= 60 | extraction |
| dm_phase_margin_x8 | 64.98 | 73.59 | 80.99 | deg | >= 60 | extraction |
| cm_phase_margin_x2 | 62.2 | 67.43 | 73.89 | deg | >= 55 | extraction |
| cm_phase_margin_x8 | 66.97 | 74.83 | 82.15 | deg | >= 55 | extraction |
| gain_change | 0.7032 | 0.7178 | 0.7178 | us | <= 2 | extraction, with the RTL in Icarus |
| logic_bench | 0 | 0 | 0 |  | <= 0 | RTL in Icarus |
| logic_reset | 0 | 0 | 0 |  | <= 0 | RTL in Icarus |
| logic_setup_slack | 13.55 | 13.55 | 13.55 | ns | >= 0 | stock OpenROAD flow |
| logic_hold_slack | 0.1418 | 0.1418 | 0.1418 | ns | >= 0 | stock OpenROAD flow |
| logic_route | 0 | 0 | 0 |  | <= 0 | stock OpenROAD flow |
| gain_change_out_low | 0.6815 | 0.6869 | 0.6913 | V | >= 0.3 | extraction, with the RTL in Icarus |
| gain_change_out_high | 1.11 | 1.12 | 1.122 | V | <= 1.5 | extraction, with the RTL in Icarus |
| logic_gds_drc | 0 | 0 | 0 |  | <= 0 | stock OpenROAD flow |
| startup_vocm_late | 0.9185 | 0.9185 | 1.087 | us | <= 20 | extraction |
| saturation_margin | 104.8 | 118.8 | 130.6 | mV | >= 50 | extraction |
| output_offset | -10.91 | -1.383 (mean, with mean -+ 3 sigma as min and max) | 8.147 | mV | -15 to 15 | extraction |
| output_cm_error | -13.25 | -0.2074 (mean, with mean -+ 3 sigma as min and max) | 12.84 | mV | -20 to 20 | extraction |
| overdrive_recovery | 0.1194 | 0.1398 | 0.1574 | us | <= 1 | extraction |
| settled_cm_error | -2.098 | -0.2073 | 2.499 | mV | -10 to 10 | extraction |
| cm_shift_100khz | -2.434 | -0.6649 | 1.532 | mV | -5 to 5 | extraction |
| cm_ripple_100khz | 0.4617 | 0.982 | 1.56 | mV | <= 10 | extraction |
| cm_shift_1mhz | -2.432 | -0.6614 | 1.537 | mV | -5 to 5 | extraction |
| cm_ripple_1mhz | 0.4737 | 0.9584 | 1.578 | mV | <= 10 | extraction |
| model_bandwidth | 12.77 | 17.17 | 22.92 | MHz | >= 10 | model |
| model_gain | 3.969 | 3.979 | 3.986 | V/V | 3.92 to 4.08 | model |
| stress_cm_error | 1.042 | 3.04 | 5.552 | mV | -10 to 10 | schematic with sa, sb and sd from the layout |
| stress_offset | -3.193e-09 | -8.031e-10 | 1.713e-09 | mV | -3 to 3 | schematic with sa, sb and sd from the layout |
| settling_001 | 111.5 | 134.1 | 146.1 | ns | <= 150 | extraction |
| psrr_dm_1mhz | -99.04 | -60.89 (median of 30 samples) | -52.63 | dB | <= -50 | extraction |
| bandwidth_x2 | 10.88 | 14.93 | 20.65 | MHz | >= 10 | extraction |
| bandwidth_x8 | 16.32 | 22.06 | 29.41 | MHz | >= 10 | extraction |
| hd3_x2 | -108 | -105.1 | -98.92 | dBc | <= -60 | extraction |
| hd3_x8 | -99.64 | -96.1 | -91.61 | dBc | <= -60 | extraction |
| noise_x2 | 18.67 | 21.98 | 25.89 | nV/rtHz | <= 28 | extraction |
| noise_x8 | 10.08 | 11.8 | 13.88 | nV/rtHz | <= 20 | extraction |
| settled_cm_error_x2 | -1.961 | -0.2021 | 2.335 | mV | -10 to 10 | extraction |
| settled_cm_error_x8 | -3.152 | 0.1986 | 3.226 | mV | -10 to 10 | extraction |
| saturation_margin_x2 | 104.8 | 118.8 | 130.6 | mV | >= 50 | extraction |
| saturation_margin_x8 | 104.8 | 118.8 | 130.6 | mV | >= 50 | extraction |
| settling_001_x2 | 87.79 | 111.1 | 123.5 | ns | <= 150 | extraction |
| settling_001_x8 | 86.22 | 90.01 | 114.9 | ns | <= 150 | extraction |
| settling_after_change | 111.5 | 134.3 | 146.2 | ns | <= 150 | extraction |
| gain_change_cm | 18.49 | 19.71 | 25.97 | mV | <= 50 | extraction, with the RTL in Icarus |
| switch_gmin_shift | 4.364e-05 | 4.645e-05 | 1.191 | mV | <= 10 | extraction |
| switch_junction_forward | 0.06597 | 1.036 (tt, worst of its sweep) | 4.112 | mV | <= 50 | extraction |

<!-- end of results -->

The drawn cell has its own configuration, signoff/fda_stage1.toml: Magic's full DRC rules and the kit's KLayout deck find no error, LVS matches, its differential transconductance into stage-2 gates is 3.72 mS at worst (ss_hot, limit 3.0 mS), and both planted faults on it fail LVS. Its run ends in SIGNOFF PASS.

The amplifier's run ends in SIGNOFF PASS: every locked row and every project row at x2, x4 and x8 is met at the five corners, and the gain control logic's rows (its testbench and reset test in Icarus, its slack, routing and GDS checks through the kit's stock OpenROAD flow) and the gain change with the logic acting in the transistor run are met too. Three planted faults are caught: every Miller capacitor segment drawn twice as large, which the refitted model's bandwidth row catches; the x4 and x8 tap buffers swapped in fda_feedback, which gain_x8 catches; and the old tap opened before the new one closes in the logic, which logic_bench catches. signoff/pending holds four items of the project's own, none of them a row that fails in the run: the extraction's missing length-of-diffusion parameters (a 'tool:' row), the CM shift at full swing with that stress on the schematic, the settled CM error at x8 with that stress, which goes over the project's 10 mV at one crossing and which no bench runs, and fda_stage2, which is not drawn yet. The switch networks of the gain step hold every node through a conducting device in both states, and project rows hold what that takes at the five corners: 0.01% settling at x2 and x8 and right after a change from x2 to x4, on holds of 2 us (150 ns), the output CM during a gain change (50 mV), and the largest move of any node between operating points at gmin 1e-12 and 1e-15 (10 mV).

## Running it

On a fresh clone on a machine with the tools below, from the project's root, either command works with nothing run before it:

```
make sim      # every bench once at the typical corner: figures, and the rows not met there
make check    # measurement tests, then signoff run on each configuration and the pending list
```

Both first install the Python packages in requirements.txt with pip and run `make build`, which draws fda_stage1 (build/gds/fda_stage1.gds and doc/plots/fda_stage1_layout.png), compiles the Verilog-A model (build/model/fda_core.osdi) and the gain control logic for Icarus (build/logic/fda_gain_control.vvp), and reads the configurations. `make sim` prints each run's figures and every row that is not met at that corner. The decks take the gain code as `.param gain` (2, 4 or 8, 4 by default). `make sim` fails only when signoff cannot run a bench. `make check` is what CI runs, after .ci/run has installed make and patch with apt and requirements.txt with pip and found the tools below. On 8 cores the whole of .ci/run took 10 min 37 s on a clean clone of the design as it stands here, with HOME set to an empty folder (Magic crashed in `make sim` with HOME unset): the amplifier's rows 522 s, its three planted faults 87 s, and the drawn cell's checks about 20 s. `make sim` took 4 min 34 s on another clone before the gain_step, logic and flow benches were added, and was not timed since. The amplifier's signoff run of the results table took 12 min 0 s, the gain_step bench about 78 s a corner and the settle bench, on holds of 2 us, about 40 s a run. `make signoff` runs the amplifier's signoff alone, and `make CORNER=ss_hot sim` runs the benches at another corner. `make flow` takes the gain control logic through the kit's stock OpenROAD flow on its own (about 75 s), with its GDS and reports under build/flow. After `make signoff`, `make characteristics`, `make model-table` and `make results` write doc/characteristics.rst with this README's results table, doc/model.rst and doc/results.rst. The longer runs, whose results are kept in doc/, are `make crossings` (every bench at the 17 crossings and every gain code that a row holds, about 26 minutes on 8 cores), `make compare` (schematic against extraction), `make long-runs` (the model's long-record spectra, HD3 against amplitude and frequency, and HD2 under 30 mismatch refits, about 15 minutes, doc/long_runs.rst; `make model-spectra`, `make model-hd3` and `make model-hd2-mismatch` run one part each), `make pair-noise`, `make hd3-ss-hot` and `make plots`. The targets that plot (`make plots`, `make model-hd3` and `make long-runs`) install Matplotlib with pip first. `make settle-psrr` runs the settle bench at the five corners and the psrr bench over 30 mismatch samples at tt and without mismatch at the five corners, and writes doc/settling.rst and doc/supply_rejection.rst. `make load-range` runs the ac and stb_dm benches with 1 to 5 pF on each output at the five corners and writes doc/load_range.rst. `make output-range` runs the hd3 bench from 0.8 to 2 Vpp at the five corners and writes doc/output_range.rst.

The project needs ngspice 45 with the sky130A kit under $PDK_ROOT, OpenVAF for the model, Magic, Netgen and KLayout for the drawn cell, Icarus Verilog 13 for the logic (also inside ngspice's d_cosim), the OpenROAD flow scripts under $FLOW_HOME with Yosys and OpenROAD for the logic's flow, Python 3 with pip, through which the make targets install NumPy, pytest and the klayout module (requirements.txt) and Matplotlib for the plots, and `signoff`, the sign-off command installed on this machine. signoff runs the benches at each corner and mismatch sample, checks the drawn cell, holds every figure to the specification's limits and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
