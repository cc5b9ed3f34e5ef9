#!/usr/bin/env python3
"""Fit the Verilog-A model of fda_core from block runs, and compare it with the transistors in the gain-of-4 stage."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, bandwidth, cli, fit, loopgain, spectrum, transient, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# fit bands: from 1 kHz to each upper edge, judged to 100 MHz, four times the highest crossover
FIT_LOW = 1e3
FIT_TOPS = (100e6, 150e6, 200e6, 300e6)
JUDGED_BAND = (1e3, 100e6)
CAPACITANCE_BAND = (5e6, 50e6)
CROSS_BAND = (1e3, 100e3)
# The drawn first stage puts a third doublet into the CM loop (near 70 MHz at ss_cold), which
# two doublets left 10.7% off there.
CM_ORDERS = ((2, 5), (3, 6))
DIFFERENTIAL_ERROR = 0.10
COMMON_MODE_ERROR = 0.10

# The staircase reaches 0.8 V differential, but the cubics are fitted to 0.5 V, which holds the
# specification's 0.8 Vpp. Fitted to 0.8 V, the steep rise of the CMFB's sensing error there
# doubled the CM shift at 0.4 V. The outputs clip near 1.4 V.
FIT_SWING = 0.5
LINEAR_SWING = 0.8
MAXIMUM_SWING = 1.4

# staircase of the DC transfer: 17 plateaus of 5 us
PLATEAU = 5e-6
STEPS = 17

IBIAS = 20e-6
HD3_FREQUENCY = 1e6
HD3_PERIODS = 8


def simulate(folder, name):
    """Run benches/model/NAME.sp in the run folder, on signoff's header and netlist."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = text.replace(".include header.spice", f".include {cli.environment('SIGNOFF_HEADER')}")
    text = text.replace(".include cells.spice", f".include {cli.environment('SIGNOFF_NETLIST')}")
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    log = folder / f"model_{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    logged = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", logged):
        raise MeasureError(f"ngspice failed on {deck}, see {log}")


def read(folder, name, vectors, complex_data):
    return wrdata.read(folder / f"{name}.dat", vectors, complex_data=complex_data)


def block_runs(folder):
    simulate(folder, "blocks")
    runs = {
        "op": read(folder, "model_op", ["vid", "outcm", "vic", "supply", "bias", "vocm_current", "o1p", "o1n", "cmc", "vref"], False),
        "dm": read(folder, "model_dm", ["adm", "adc", "ip", "in", "vp", "vn"], True),
        "cm": read(folder, "model_cm", ["acd", "acc", "ip", "in", "vp", "vn"], True),
    }
    simulate(folder, "cm_loop")
    runs["cm_v"] = read(folder, "model_cm_v", ["vx", "vy"], True)
    runs["cm_i"] = read(folder, "model_cm_i", ["ix", "iy"], True)
    operating = {name: float(runs["op"][name][0]) for name in runs["op"] if name != runs["op"].scale_name}
    (folder / "stage1_op.spice").write_text(
        "".join(f".param {name}={operating[name]:.9g}\n" for name in ("o1p", "o1n", "cmc", "vic")))
    simulate(folder, "stage1")
    runs["stage1"] = read(folder, "model_stage1", ["current"], False)
    simulate(folder, "transistors")
    runs["transistors"] = read(folder, "model_transistors", ["gain"], True)
    runs["dc"] = plateaus(read(folder, "model_staircase", ["vid", "outp", "outn", "vref"], False))
    return runs, operating


def plateaus(record):
    """The staircase's values at the end of each plateau, as a DC transfer."""
    ends = PLATEAU * np.arange(1, STEPS + 1) - 1e-9
    time = record.scale
    if time[-1] < ends[-1]:
        raise MeasureError(f"the staircase ends at {time[-1]:g} s, before its last plateau at {ends[-1]:g} s")
    return {name: np.interp(ends, time, record[name]) for name in ("vid", "outp", "outn", "vref")}


def fit_parameters(runs, operating, vdd):
    """Every parameter of the model card, and the fits' errors."""
    dm, cm = runs["dm"], runs["cm"]
    freq = dm.scale

    # differential path
    _, path, dm_error = fit.best_fit(freq, dm["adm"], 1, 3, fit.differential_path, FIT_TOPS, FIT_LOW, JUDGED_BAND)
    if dm_error > DIFFERENTIAL_ERROR:
        raise MeasureError(f"the differential fit is {dm_error:.1%} off somewhere in its band, over {DIFFERENTIAL_ERROR:.0%}")

    # CM loop
    loop = loopgain.double_injection(runs["cm_v"]["vx"], runs["cm_v"]["vy"], runs["cm_i"]["ix"], runs["cm_i"]["iy"])
    _, cm_loop, cm_error = fit.best_order(runs["cm_v"].scale, loop, CM_ORDERS, fit.common_mode_loop, FIT_TOPS, FIT_LOW,
                                          JUDGED_BAND)
    if cm_error > COMMON_MODE_ERROR:
        raise MeasureError(f"the CM loop fit is {cm_error:.1%} off somewhere in its band, over {COMMON_MODE_ERROR:.0%}")
    loop_on_dm = np.interp(np.log(freq), np.log(runs["cm_v"].scale), loop.real) + 1j * np.interp(
        np.log(freq), np.log(runs["cm_v"].scale), loop.imag)

    # input capacitance per half, DM and CM drive
    dm_half = fit.capacitance(freq, dm["ip"], dm["vp"], CAPACITANCE_BAND)
    cm_half = fit.capacitance(cm.scale, cm["ip"], cm["vp"], CAPACITANCE_BAND)
    across = (dm_half - cm_half) / 2
    if cm_half <= 0 or dm_half <= 0:
        raise MeasureError(f"input capacitance per half is {dm_half:.4g} F (DM) and {cm_half:.4g} F (CM), both must be positive")

    # cross-gains: CM in to DM out referred to the input, DM leak into the CM loop, CM in to CM out
    acd = fit.low_band_ratio(freq, cm["acd"], dm["adm"], CROSS_BAND)
    ldc = fit.low_band_ratio(freq, dm["adc"] * (1 + loop_on_dm), dm["adm"], CROSS_BAND)
    acc = fit.low_band_ratio(freq, cm["acc"] * (1 + loop_on_dm), loop_on_dm, CROSS_BAND)

    # halves from the DC transfer, with the signal y that the model's gain gives
    dc = runs["dc"]
    vod = dc["outp"] - dc["outn"]
    near = np.abs(vod) <= FIT_SWING * 1.001
    vos, dc_gain = fit.input_offset(vod[near], dc["vid"][near])
    vlin = fit.slew_range(runs["stage1"].scale, runs["stage1"]["current"])
    signal = path.a0 * vlin * np.tanh((dc["vid"][near] - vos) / vlin) / 2
    half_p = fit.half_polynomial(signal, dc["outp"][near])
    half_n = fit.half_polynomial(-signal, dc["outn"][near])
    for name, half in (("outp", half_p), ("outn", half_n)):
        if abs(half.linear - 1) > 0.05:
            raise MeasureError(f"the {name} half's linear term is {half.linear:.4g}, so the DC sweep and the AC gain disagree")
    a2p, a3p = fit.normalised(half_p)
    a2n, a3n = fit.normalised(half_n)
    # the model bends the dominant node's leak by the halves' differential part; it must rise up to the clamp
    second, third = (a2p - a2n) / 4, (a3p + a3n) / 8
    if not fit.monotonic(-second, 2 * second * second - third, 2 * MAXIMUM_SWING):
        raise MeasureError(f"the dominant node's leak turns back within {2 * MAXIMUM_SWING:g} V")

    parameters = {
        "cin_ground": cm_half, "cin_across": across, "vin_cm": operating["vic"], "vos": vos, "vlin": vlin,
        **path._asdict(),
        "a2p": a2p, "a3p": a3p, "a2n": a2n, "a3n": a3n,
        "acd": acd, "ldc": ldc, "acc": acc,
        **cm_loop._asdict(),
        "vcm_rest": operating["outcm"], "vcm_offset": operating["outcm"] - operating["vref"],
        "ylin": LINEAR_SWING, "ymax": MAXIMUM_SWING,
        "rvocm": (vdd - operating["vref"]) / operating["vocm_current"],
        "vbias": operating["bias"], "ibias_nominal": IBIAS, "iq": operating["supply"] - IBIAS,
    }
    quality = {"dm_fit_error_pct": dm_error * 100, "cm_fit_error_pct": cm_error * 100, "dc_gain": dc_gain,
               "outp_linear": half_p.linear, "outn_linear": half_n.linear}
    return parameters, quality


def model_card(parameters):
    lines = [".model fda_core_fit fda_core"] + [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def stage_runs(folder, transistors):
    """The model in the gain-of-4 stage, beside the transistors' closed-loop AC."""
    simulate(folder, "stage")
    gain = read(folder, "model_gain", ["gain"], True)
    vocm = read(folder, "model_vocm", ["vocm_gain"], True)
    cm_dm = read(folder, "model_cm2dm", ["cm_dm"], True)
    dm_v = read(folder, "model_dm_v", ["vx", "vy"], True)
    dm_i = read(folder, "model_dm_i", ["ix", "iy"], True)
    hd3 = read(folder, "model_hd3", ["vout", "vcm", "vref"], False)

    figures = {}
    figures["transistor_bw_mhz"] = bandwidth.bandwidth_3db(transistors.scale, transistors["gain"]) / 1e6
    figures["transistor_gain"] = bandwidth.magnitude_at(transistors.scale, transistors["gain"], 100e3)
    figures["bw_mhz"] = bandwidth.bandwidth_3db(gain.scale, gain["gain"]) / 1e6
    figures["gain"] = bandwidth.magnitude_at(gain.scale, gain["gain"], 100e3)
    figures["bw_error_pct"] = abs(figures["bw_mhz"] / figures["transistor_bw_mhz"] - 1) * 100

    dm_loop = loopgain.double_injection(dm_v["vx"], dm_v["vy"], dm_i["ix"], dm_i["iy"])
    figures["pm_dm_deg"] = loopgain.phase_margin(dm_v.scale, dm_loop).pm_deg

    # with its inputs held, the model's vocm response is T/(1 + T) of its own CM loop
    held = vocm["vocm_gain"]
    if np.any(held == 1):
        raise MeasureError("the vocm response is exactly one, so the CM loop gain cannot be read from it")
    figures["pm_cm_deg"] = loopgain.phase_margin(vocm.scale, held / (1 - held)).pm_deg

    # On a symmetric schematic the CM-to-DM gain is rounding residue, exactly zero at some
    # frequencies, and has no level in dB.
    if np.any(cm_dm["cm_dm"] == 0):
        print("cm_dm: exactly zero at some frequency of the sweep, so no cm_dm_db; the stage is symmetric")
    else:
        figures["cm_dm_db"] = 20 * math.log10(bandwidth.magnitude_at(cm_dm.scale, cm_dm["cm_dm"], 1e6))
    distortion = spectrum.distortion(hd3.scale, hd3["vout"], HD3_FREQUENCY, HD3_PERIODS)
    figures["hd3_dbc"] = distortion.hd3_dbc
    figures["hd2_dbc"] = distortion.hd2_dbc
    start, stop = transient.last_periods(hd3.scale, HD3_FREQUENCY, HD3_PERIODS)
    figures["cm_shift_mv"] = transient.window_mean(hd3.scale, hd3["vcm"] - hd3["vref"], start, stop) * 1e3
    return figures


def main(argv=None):
    folder = cli.run_folder()
    vdd = float(cli.environment("SIGNOFF_VDD"))

    runs, operating = block_runs(folder)
    parameters, quality = fit_parameters(runs, operating, vdd)
    (folder / "model_card.spice").write_text(model_card(parameters))
    (folder / "model_parameters.txt").write_text("".join(f"{name} = {value:.10g}\n" for name, value in parameters.items()))

    figures = stage_runs(folder, runs["transistors"])
    cli.report(figures | quality)


if __name__ == "__main__":
    sys.exit(cli.run(main))
