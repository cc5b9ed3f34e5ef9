# fda: gain-of-4 fully differential amplifier on SKY130

This IP drives the ADC of a wearable ultrasound-patch receiver. It is an inverting, fully differential stage with a gain of 4, built around a two-stage Miller op amp with common-mode feedback. It uses nfet_01v8 and pfet_01v8 only, res_high_po feedback resistors and cap_mim_m3_1 capacitors, and runs from 1.71 to 1.89 V over -20 to 85 C with 2 pF on each output. Source and output common mode sit at 0.9 V.

The input pair is neutralized. Each input also drives a device of half the pair's width whose source and drain sit on the opposite stage-1 output. Its overlap capacitance sees the antiphase swing and cancels the Miller-multiplied Cgd of the pair (Gray, Hurst, Lewis and Meyer, Analysis and Design of Analog Integrated Circuits, section 12.6.5), which cuts the differential input capacitance at 100 kHz to a fifth.

## Block diagram

```
               +------------ R2 20k || Cf 0.34p ---------------+
               |                                               |
vip -- R1 ---- +--> inn  +------------+  o1p  +------------+   |
      4.95k              | fda_stage1 |------>| fda_stage2 |---+---> outp
vin -- R1 ---- +--> inp  | pair, neut.|------>| CS, Rz, Cc |---+---> outn
               |         | tail repl. |  o1n  +------------+   |
               |         +------------+                        |
               |      nbias^ ^pbias ^cmc                       |
               |           | |      |   +----------+           |
               |           | |      +---| fda_cmfb |<----------+ (outp, outn)
               |  +----------+          | 2 pairs  |<--- vocm
  ibias ------>|  | fda_bias |--- nb -->+----------+
  (20 uA)      |  +----------+                                 |
               +------------ R2 20k || Cf 0.34p ---------------+
                          (outn back to inp)
```

| Cell | File | Contents |
|---|---|---|
| fda_gain4 | circuits/fda_gain4.spice | fda_core and fda_feedback |
| fda_core | circuits/fda_core.spice | the four op amp blocks and the estimated wire loads of the nets no drawn block carries |
| fda_bias | circuits/fda_bias.spice | reference from the 20 uA pin, cascoded PMOS reference and copies, tail reference current, fixed-share diode |
| fda_stage1 | circuits/fda_stage1.spice, layout/fda_stage1.py | NMOS pair, two neutralizers, tail with its input-tracking replicas, fixed and CMFB PMOS loads; drawn |
| fda_stage2 | circuits/fda_stage2.spice | PMOS common source, NMOS sinks, Rz and Cc per side |
| fda_cmfb | circuits/fda_cmfb.spice | level shifters on outp, outn and vocm, two degenerated NMOS pairs, boosted PMOS diode onto cmc |
| fda_feedback | circuits/fda_feedback.spice | res_high_po R1 = 4.95 kOhm and R2 = 20 kOhm, MIM Cf across each R2 |

| Pin | Direction | Use |
|---|---|---|
| vip, vin | in | differential input, 0.9 V common mode, through the source's 50 Ohm |
| outp, outn | out | differential output, vout = -4 vin, 2 pF each |
| vocm | in | output common-mode reference from the ADC, 0.8 to 1.0 V; the pin sources (vdd - vocm)/250 kOhm |
| ibias | in | 20 uA reference current into the pin |
| vdd, vss | supply | 1.71 to 1.89 V |

The design is explained in doc/datasheet.rst.

## Results

Figures from `signoff run signoff/fda.toml` on 2026-12-25, with fda_stage1 extracted from its layout (parasitic capacitance) and the other blocks from their schematics with junction areas and estimated wire loads. signoff's own table calls the plain-deck rows "met on the schematic" because four of the five blocks are schematics; the extraction is in each run's cells.spice. Worst corner of tt, ss_cold, ss_hot, ff_cold and ss_cold_rc_low unless the row names one corner. doc/results.rst has every corner, doc/extraction.rst the same rows on the schematic side by side (`make compare`), and doc/crossings.rst the 17 crossings of the ranges (`make crossings`).

| Row | Limit | Worst | Where | Crossings, worst |
|---|---|---|---|---|
| Gain, transient from power-up | 3.92 to 4.08 V/V | 3.978 | tt | |
| Gain at 100 kHz | 3.92 to 4.08 V/V | 3.965 | ff_cold | 3.964 |
| -3 dB bandwidth | at least 10 MHz | 13.1 MHz | ss_hot | 12.85 MHz |
| DM loop phase margin | at least 60 deg | 64.3 deg | ss_cold_rc_low | 63.1 deg |
| CM loop phase margin | at least 55 deg | 61.3 deg | ss_cold_rc_low | 58.3 deg |
| Start-up to within 10 mV of vocm | at most 20 us | 1.37 us | ss_cold | 1.38 us |
| HD3 at 1 MHz, 0.8 Vpp out | at most -50 dBc (stretch -60) | -96.8 dBc | ss_hot | -96.1 dBc |
| Noise at 1 MHz, referred to the source | at most 20 nV/rtHz | 18.4 nV/rtHz | ss_hot | 18.5 nV/rtHz |
| CM to DM gain at 1 MHz, worst of 30 mismatch samples | at most -30 dB | -44.5 dB | tt | not run |
| Input capacitance ratio at 100 kHz | at most 0.5 | 0.202 | tt | 0.232 |
| Supply power, idle | at most 3 mW | 2.61 mW | tt | |
| Model bandwidth against the transistors | at most 10% | not built | | |
| Start-up with vocm 9 us late (project row) | at most 20 us | 1.08 us | ss_hot | 1.08 us |
| Least Vds - Vdsat of the devices that must be saturated (project row) | at least 50 mV | 105 mV | ss_cold | 96 mV |
| Output offset, mean and 3 sigma of 30 samples (project row) | within 15 mV | -8.6 to 8.5 mV | tt | not run |
| Output CM error, mean and 3 sigma of 30 samples (project row) | within 20 mV | -15.3 to 13.0 mV | tt | not run |
| Overdrive recovery to 1% (project row) | at most 1 us | 0.134 us | tt | 0.148 us |
| Settled CM error, vocm 0.8 to 1.0 V (project row) | within 10 mV | 2.6 mV | ss_hot | 4.6 mV |
| CM shift at 0.8 Vpp, 100 kHz and 1 MHz (project rows) | within 5 mV | -3.0 mV | ff_cold | -4.5 mV |
| CM ripple at 0.8 Vpp, 100 kHz and 1 MHz (project rows) | at most 10 mV pp | 1.7 mV pp | ff_cold | 1.8 mV pp |

The drawn cell has its own configuration, signoff/fda_stage1.toml: Magic's full DRC rules and the kit's KLayout deck find no error, LVS matches, its differential transconductance into stage-2 gates is 3.72 mS at worst (ss_hot, limit 3.0 mS), and both planted faults on it fail LVS. Its run ends in SIGNOFF PASS.

The model row stays open in signoff/pending, with the rest of the Verilog-A model: its bench, its own rows and long runs, and the planted fault that doubles the compensation capacitor. The verdict of the amplifier's run is therefore SIGNOFF OPEN.

## Running it

On a fresh machine with the tools below, from the project's root (after `python3 -m pip install numpy pytest klayout`):

```
make build    # draws fda_stage1 (build/gds/fda_stage1.gds and its picture) and reads the configurations
make sim      # every bench once at the typical corner, figures printed
make check    # measurement tests, then signoff run on each configuration and the pending list
```

`make check` is what CI runs, after .ci/run has installed make, patch, NumPy, pytest and the klayout module. On 8 cores the amplifier's signoff run took about 85 s of wall time here and the drawn cell's about 12 s. `make signoff` runs the amplifier's signoff alone, and `make CORNER=ss_hot sim` runs the benches at another corner. The longer runs, whose results are kept in doc/, are `make crossings` (every bench at the 17 crossings, about 3 minutes), `make compare` (schematic against extraction, about 2 minutes), `make pair-noise`, `make hd3-ss-hot`, `make plots` (needs Matplotlib) and `make results` (after `make signoff`).

The project needs ngspice 45 with the sky130A kit under $PDK_ROOT, Magic, Netgen and KLayout for the drawn cell, Python 3 with NumPy and the klayout module (pytest for the tests, Matplotlib for the plots), and `signoff`, the sign-off command installed on this machine. signoff runs the benches at each corner and mismatch sample, checks the drawn cell, holds every figure to the specification's limits and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
