#!/usr/bin/env python3
"""Differential input capacitance at 100 kHz, with and without the neutralizers."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, admittance, cli, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 100e3
SWEEP = "dec 20 10k 100meg"

# fda_stage1 comes from signoff's netlist, drawn or not; the rest are schematics
SCHEMATIC_CELLS = ["fda_bias", "fda_stage2", "fda_cmfb", "fda_feedback", "fda_core"]

# neutralizers: gate on an input, source and drain on a stage-1 output
INPUTS = ("inp", "inn")
OUTPUTS = ("o1p", "o1n")

BENCH = """
Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Rvocm vocmsrc vocm 1k
Vcm cm 0 0.9
Vsp sp cm dc 0 ac 0.5
Esn sn cm sp cm -1
Rsp sp vip 50
Rsn sn vin 50
CLP outp 0 2p
CLN outn 0 2p

* 0 V meters between the feedback network and the op amp pins
Xcore ap an outp outn vocm ibias cc_on vdd 0 fda_core
Xfeedback vip vin fp fn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=GAIN
Vmeterp fp ap dc 0
Vmetern fn an dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac ANALYSIS
let vp = v(ap)
let vn = v(an)
let ip = i(vmeterp)
let in = i(vmetern)
let a1 = (v(xcore.o1p)-v(xcore.o1n))/(v(ap)-v(an))
wrdata DATA vp vn ip in a1
.endc
.end
"""


def gain_code():
    """The gain code that the row sets, or 4, the decks' default, where it sets none."""
    text = os.environ.get("SIGNOFF_GAIN", "4")
    try:
        code = float(text)
    except ValueError:
        code = None
    if code not in (2, 4, 8):
        raise MeasureError(f"SIGNOFF_GAIN is {text}, not a gain code of the stage (2, 4 or 8)")
    return str(int(code))


def simulate(folder, name, netlist, analysis=f"lin 1 {FREQUENCY:g} {FREQUENCY:g}"):
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    lines = [f"fda input capacitance, {name}", f".include {cli.environment('SIGNOFF_HEADER')}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / cell}.spice" for cell in SCHEMATIC_CELLS]
    lines.append(f".include {ROOT / 'benches' / 'pins.spice'}")
    lines.append(BENCH.replace("ANALYSIS", analysis).replace("DATA", data.name).replace("GAIN", gain_code()))
    deck.write_text("\n".join(lines))
    cli.run_deck(deck)
    return wrdata.read(data, ["vp", "vn", "ip", "in", "a1"], complex_data=True)


def capacitance(record):
    phasors = [admittance.phasor_at(record.scale, record[name], FREQUENCY) for name in ("vp", "vn", "ip", "in")]
    return admittance.differential_capacitance(*phasors, FREQUENCY)


def capacitance_curve(record):
    names = ("vp", "vn", "ip", "in")
    return np.array([admittance.differential_capacitance(*(record[name][index] for name in names), freq)
                     for index, freq in enumerate(record.scale)])


def sweep(folder, target, netlist, stripped):
    with_record = simulate(folder, "with_sweep", netlist, SWEEP)
    without_record = simulate(folder, "without_sweep", stripped, SWEEP)
    freq = with_record.scale
    if freq.shape != without_record.scale.shape or not np.allclose(freq, without_record.scale, rtol=1e-9):
        raise MeasureError("the sweeps with and without neutralizers have different frequencies")
    curves = {"cin_ff": capacitance_curve(with_record) * 1e15,
              "cin_without_ff": capacitance_curve(without_record) * 1e15,
              "a1": with_record["a1"]}
    (folder / target).write_text(wrdata.format_text("frequency", freq, curves))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", metavar="FILE",
                        help=f"also sweep ac {SWEEP} and write the capacitances in fF to FILE in the run folder")
    args = parser.parse_args(argv)
    folder = cli.run_folder()
    netlist = Path(cli.environment("SIGNOFF_NETLIST"))

    # An extracted netlist has one device a finger and keeps its dummies, so the removal is held
    # to the schematic's two neutralizers by finger count and total width.
    stripped = folder / "netlist_without_neutralizers.spice"
    text, found = admittance.strip_neutralizers(netlist.read_text(), "fda_stage1", INPUTS, OUTPUTS)
    schematic = (ROOT / "circuits" / "fda_stage1.spice").read_text()
    _, reference = admittance.strip_neutralizers(schematic, "fda_stage1", INPUTS, OUTPUTS)
    if reference[0] != 2:
        raise MeasureError(f"expected the two neutralizers in the schematic of fda_stage1, found {reference[0]}")
    admittance.check_neutralizers(found, reference)
    stripped.write_text(text)

    with_record = simulate(folder, "with", netlist)
    without_record = simulate(folder, "without", stripped)
    c_with = capacitance(with_record)
    c_without = capacitance(without_record)
    a1 = admittance.phasor_at(with_record.scale, with_record["a1"], FREQUENCY)

    print(f"cin_ff = {c_with * 1e15:.6g}")
    print(f"cin_without_ff = {c_without * 1e15:.6g}")
    print(f"cin_ratio = {admittance.cin_ratio(c_with, c_without):.6g}")
    print(f"re_a1 = {a1.real:.6g}")
    print(f"im_a1 = {a1.imag:.6g}")

    if args.sweep:
        sweep(folder, args.sweep, netlist, stripped)


if __name__ == "__main__":
    sys.exit(cli.run(main))
