#!/usr/bin/env python3
"""Long sine records on the fitted model of fda_core, with their results in doc/long_runs.rst."""

import argparse
import datetime
import json
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import values  # noqa: E402
from benches import model as bench  # noqa: E402
from measure import MeasureError, finite_number, spectrum, transient, wrdata  # noqa: E402

BUILD = ROOT / "build" / "long"
DECK = ROOT / "benches" / "model" / "long.sp"
OSDI = ROOT / "build" / "model" / "fda_core.osdi"
DOCUMENT = ROOT / "doc" / "long_runs.rst"
PLOT = ROOT / "doc" / "plots" / "hd3_amplitude.png"
CONFIG = "signoff/fda.toml"
MISMATCH_CONFIG = "char/model_mismatch.toml"
PARTS = ("spectra", "hd3", "mismatch")

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_rc_low")
SWEPT_CORNERS = ("tt", "ss_hot")
FULL_SWING_VPP = 0.8
SPECTRUM_HZ = (1e6, 3e6)
AMPLITUDES_VPP = (0.2, 0.4, 0.8, 1.2, 1.6)
SWEEP_HZ = (100e3, 300e3, 1e6, 2e6, 3e6, 5e6)
SAMPLES = 30

# record: periods to settle, whole periods analysed, time steps a period
SETTLE = 64
PERIODS = 256
STEPS = 1024

# measure.spectrum's bound on the interpolation error, -106.5 dBc at 1024 steps a period, must stay below this
FLOOR_DBC = -100.0

FIT_TIMEOUT = 1800
RUN_TIMEOUT = 900
MISMATCH_TIMEOUT = 3600

SPICEINIT = f"set ngbehavior=hsa\nset num_threads=1\nosdi '{OSDI}'\n"
NGSPICE_ERROR = re.compile(r"(?mi)^[ \t]*(error|fatal)\b.*$|simulation\(s\) aborted|timestep too small")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def relative(path):
    return str(Path(path).relative_to(ROOT))


def hertz_name(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:g}mhz"
    return f"{hertz / 1e3:g}khz"


def hertz_text(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:g} MHz"
    return f"{hertz / 1e3:g} kHz"


def vpp_name(vpp):
    return f"{vpp:g}vpp".replace(".", "p")


def source_peak(vpp):
    """Sine peak on each side of the source for vpp differential out through a gain of 4."""
    return vpp / 16


def execute(command, folder, log, timeout):
    """Run a command with its output in log; the exit code, None on a time-out, and the seconds taken."""
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            code = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        code = None
    return code, time.monotonic() - start


def tail(path, lines=3):
    try:
        text = Path(path).read_text(errors="replace").strip().splitlines()
    except OSError:
        return "no log"
    return " / ".join(line.strip() for line in text[-lines:]) or "an empty log"


def read_figures(path):
    """The name = value lines of a bench's log; other lines are left alone, a bad value is an error."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1)] = finite_number(found.group(2), f"{relative(path)}: {found.group(1)}")
    return figures


# model fits

def fit(corner):
    out = BUILD / f"fit.{corner}"
    folder = out / "spec" / "model" / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", relative(out)]
    record = {"what": f"model fit at {corner}", "corner": corner, "command": " ".join(command),
              "folder": relative(folder), "error": None, "usable": False, "figures": {}}
    log = out.parent / f"{out.name}.log"
    code, seconds = execute(command, ROOT, log, FIT_TIMEOUT)
    record["seconds"] = seconds
    record["log"] = relative(log)

    if code is None:
        record["error"] = f"signoff sim timed out after {FIT_TIMEOUT} s"
        return record
    try:
        record["figures"] = read_figures(folder / "command.log")
    except (MeasureError, OSError) as error:
        record["error"] = f"signoff sim exited {code}; {error}; {tail(log)}"
        return record
    card = folder / "model_card.spice"
    record["usable"] = card.is_file() and "bw_mhz" in record["figures"]
    if code != 0 or not record["usable"]:
        record["error"] = f"signoff sim exited {code}: {tail(log)}"
        if record["usable"]:
            record["error"] += "; its model card was used"
    return record


def fit_corners(corners, jobs, fitted):
    """A fit record for each corner, from a fresh signoff run or, with fitted, from the last one."""
    if fitted:
        return {corner: last_fit(corner) for corner in corners}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        return dict(zip(corners, pool.map(fit, corners)))


def last_fit(corner):
    """The fit record that the last fresh run at this corner saved, checked against its folder."""
    path = BUILD / f"fit.{corner}.json"
    if not path.is_file():
        raise MeasureError(f"no fit at {corner} in {relative(BUILD)}; run without --fitted")
    record = json.loads(path.read_text())
    if record["usable"] and not (ROOT / record["folder"] / "model_card.spice").is_file():
        raise MeasureError(f"{record['folder']} has lost its model_card.spice; run without --fitted")
    return record


def save_fits(fits):
    for corner, record in fits.items():
        (BUILD / f"fit.{corner}.json").write_text(json.dumps(record, indent=1))


# long runs

def replace_once(text, pattern, new, what):
    text, count = re.subn(pattern, lambda _: new, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{relative(DECK)} holds {count} lines for {what}, one is needed")
    return text


def deck_text(sources, parameters):
    """benches/model/long.sp on one fit's header, cells and card, with the given .param values."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    for name in ("header.spice", "cells.spice", "model_card.spice"):
        path = sources / name
        if not path.is_file():
            raise MeasureError(f"{relative(path)} is missing, so the fit left no {name}")
        text = replace_once(text, rf"^\.include {re.escape(name)}[ \t]*$", f".include {path}", name)
    for name, value in parameters.items():
        text = replace_once(text, rf"^\.param {name}=\S+[ \t]*$", f".param {name}={value:.12g}", f".param {name}")
    return text


def check_log(log, code):
    if code is None:
        raise MeasureError(f"ngspice timed out after {RUN_TIMEOUT} s")
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if code != 0 or found:
        said = " / ".join(line.strip() for line in text[found.start():].splitlines()[:3]) if found else tail(log)
        raise MeasureError(f"ngspice exited {code}: {said}")
    # ngspice prints this only when .spiceinit set the mode, so the osdi line in it was read too
    if "Compatibility modes selected: hs a" not in text:
        raise MeasureError(f"{relative(log)} shows no HSPICE mode, so .spiceinit was not read")


def analyse(path, frequency, steps):
    record = wrdata.read(path, ["vout", "vcm"], complex_data=False)
    time_axis, vout = record.scale, record["vout"]
    points = PERIODS * steps
    distortion = spectrum.distortion(time_axis, vout, frequency, PERIODS, points=points, floor_dbc=FLOOR_DBC)
    spur = spectrum.spurious_free_range(time_axis, vout, frequency, PERIODS, points=points, floor_dbc=FLOOR_DBC)
    start, stop = transient.last_periods(time_axis, frequency, PERIODS)
    return {
        "out_vpp": 2 * distortion.fundamental_v,
        "hd2_dbc": distortion.hd2_dbc,
        "hd3_dbc": distortion.hd3_dbc,
        "sfdr_db": spur.sfdr_db,
        "spur_hz": spur.spur_hz,
        "floor_dbc": distortion.floor_dbc,
        "cm_shift_mv": transient.window_mean(time_axis, record["vcm"], start, stop) * 1e3,
    }


def long_run(folder, fit_record, frequency, vpp, steps=STEPS, **labels):
    """One long record of the model in folder, from the fit's header, cells and card."""
    record = {"folder": relative(folder), "command": "ngspice -b long.sp", "fit": fit_record["folder"],
              "corner": fit_record["corner"], "frequency_hz": frequency, "vpp": vpp, "steps": steps,
              "error": None, "figures": {}, "seconds": 0.0, **labels}
    if not fit_record["usable"]:
        record["error"] = f"not run, the fit failed ({fit_record['folder']})"
        return record
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for old in ("long.sp", "long.log", "long.dat"):
            (folder / old).unlink(missing_ok=True)
        parameters = {"amplitude": source_peak(vpp), "frequency": frequency, "settle": SETTLE,
                      "periods": PERIODS, "steps": steps}
        (folder / "long.sp").write_text(deck_text(ROOT / fit_record["folder"], parameters))
        (folder / ".spiceinit").write_text(SPICEINIT)
        code, record["seconds"] = execute(["ngspice", "-b", "long.sp"], folder, folder / "long.log", RUN_TIMEOUT)
        check_log(folder / "long.log", code)
        record["figures"] = analyse(folder / "long.dat", frequency, steps)
    except (MeasureError, OSError) as error:
        record["error"] = str(error)
    return record


def run_all(tasks, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(long_run, *arguments, **labels) for arguments, labels in tasks]
        return [future.result() for future in futures]


# parts

def spectra(jobs, fitted):
    fits = fit_corners(CORNERS, jobs, fitted)
    tasks = [((BUILD / "spectra" / f"{corner}.{hertz_name(hertz)}", fits[corner], hertz, FULL_SWING_VPP), {})
             for corner in CORNERS for hertz in SPECTRUM_HZ]
    return {"fits": list(fits.values()), "runs": run_all(tasks, jobs)}


def transistor_hd3(corner):
    """The hd3 bench on the transistors at the corner, as the reference at 0.8 Vpp and 1 MHz."""
    out = BUILD / f"hd3_transistors.{corner}"
    folder = out / "spec" / "hd3" / corner
    command = ["signoff", "sim", CONFIG, "hd3", "--corner", corner, "--out", relative(out)]
    record = {"what": f"hd3 bench on the transistors at {corner}", "corner": corner, "command": " ".join(command),
              "folder": relative(folder), "error": None, "figures": {}}
    log = BUILD / f"hd3_transistors.{corner}.log"
    code, record["seconds"] = execute(command, ROOT, log, FIT_TIMEOUT)
    try:
        record["figures"] = read_figures(folder / "post.log")
    except (MeasureError, OSError) as error:
        record["error"] = f"signoff sim exited {code}; {error}"
        return record
    if code != 0 or "hd3_dbc" not in record["figures"]:
        record["error"] = f"signoff sim exited {code}: {tail(log)}"
    return record


def hd3(jobs, fitted):
    with ThreadPoolExecutor(max_workers=len(SWEPT_CORNERS)) as pool:
        pending = [pool.submit(transistor_hd3, corner) for corner in SWEPT_CORNERS]
        fits = fit_corners(SWEPT_CORNERS, jobs, fitted)
        references = [future.result() for future in pending]

    tasks = []
    for corner in SWEPT_CORNERS:
        for vpp in AMPLITUDES_VPP:
            tasks.append(((BUILD / "hd3" / f"{corner}.amplitude.{vpp_name(vpp)}", fits[corner], 1e6, vpp),
                          {"sweep": "amplitude"}))
        for hertz in SWEEP_HZ:
            tasks.append(((BUILD / "hd3" / f"{corner}.frequency.{hertz_name(hertz)}", fits[corner], hertz,
                           FULL_SWING_VPP), {"sweep": "frequency"}))

    # the least HD3 and the highest frequency again at twice the steps
    for hertz, vpp in ((1e6, min(AMPLITUDES_VPP)), (max(SWEEP_HZ), FULL_SWING_VPP)):
        tasks.append(((BUILD / "hd3" / f"tt.steps.{hertz_name(hertz)}.{vpp_name(vpp)}", fits["tt"], hertz, vpp,
                       2 * STEPS), {"sweep": "steps"}))

    return {"fits": list(fits.values()), "references": references, "runs": run_all(tasks, jobs)}


def mismatch(jobs, fitted):
    out = BUILD / "mismatch"
    command = ["signoff", "sim", MISMATCH_CONFIG, "model", "--corner", "tt", "--samples", str(SAMPLES),
               "-j", str(jobs), "--out", relative(out)]
    log = BUILD / "mismatch.log"
    if fitted:
        saved = BUILD / "mismatch.signoff.json"
        if not saved.is_file():
            raise MeasureError(f"no mismatch run in {relative(BUILD)}; run without --fitted")
        signoff_run = json.loads(saved.read_text())
    else:
        code, seconds = execute(command, ROOT, log, MISMATCH_TIMEOUT)
        signoff_run = {"what": f"model fit at {SAMPLES} mismatch samples, tt", "command": " ".join(command),
                       "folder": relative(out / "spec" / "model"), "log": relative(log), "seconds": seconds,
                       "error": None}
        if code is None:
            signoff_run["error"] = f"signoff sim timed out after {MISMATCH_TIMEOUT} s"
        elif code != 0:
            signoff_run["error"] = f"signoff sim exited {code}: {tail(log)}"
        (BUILD / "mismatch.signoff.json").write_text(json.dumps(signoff_run, indent=1))

    # each sample's figures and card
    samples = []
    for index in range(1, SAMPLES + 1):
        folder = out / "spec" / "model" / f"tt_sample_{index}"
        sample = {"corner": f"tt sample {index}", "sample": index, "folder": relative(folder), "usable": False,
                  "error": None, "figures": {}}
        try:
            sample["figures"] = read_figures(folder / "command.log")
            missing = [name for name in ("hd2_dbc", "cm_dm_db") if name not in sample["figures"]]
            if missing:
                raise MeasureError(f"{relative(folder / 'command.log')} has no {', '.join(missing)}: "
                                   f"{tail(folder / 'command.log')}")
            sample["usable"] = (folder / "model_card.spice").is_file()
            if not sample["usable"]:
                raise MeasureError(f"{relative(folder)} has no model_card.spice")
        except (MeasureError, OSError) as error:
            sample["error"] = str(error)
        samples.append(sample)
    nominal = {"folder": relative(out / "spec" / "model" / "tt"), "figures": {}}
    try:
        nominal["figures"] = read_figures(out / "spec" / "model" / "tt" / "command.log")
    except (MeasureError, OSError) as error:
        nominal["error"] = str(error)

    tasks = [((BUILD / "mismatch_long" / f"sample_{sample['sample']:02d}", sample, 1e6, FULL_SWING_VPP),
              {"sample": sample["sample"]}) for sample in samples]
    return {"signoff": signoff_run, "samples": samples, "nominal": nominal, "runs": run_all(tasks, jobs)}


# plot

def plot_amplitude(results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    limit = values.limits(values.load_config(ROOT / CONFIG))["hd3"]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for color, corner in zip(("C0", "C1"), SWEPT_CORNERS):
        points = sorted((run["vpp"], run["figures"]["hd3_dbc"]) for run in results["runs"]
                        if run.get("sweep") == "amplitude" and run["corner"] == corner and not run["error"])
        if points:
            axes.semilogx(*zip(*points), "o-", color=color, markersize=4, label=f"model, {corner}")
        for reference in results["references"]:
            if reference["corner"] == corner and not reference["error"]:
                axes.plot(FULL_SWING_VPP, reference["figures"]["hd3_dbc"], "D", color=color, fillstyle="none",
                          markersize=8, markeredgewidth=1.5, zorder=3,
                          label=f"transistors, {corner}, hd3 bench")
    axes.axvline(2 * bench.FIT_SWING, color="grey", linestyle=":", linewidth=1,
                 label=f"halves fitted to {2 * bench.FIT_SWING:g} Vpp")
    axes.plot(FULL_SWING_VPP, limit.high, "v", color="C3", label=f"limit at {FULL_SWING_VPP:g} Vpp, {limit.high:g} dBc")
    axes.set(xlabel="differential output (Vpp)", ylabel="HD3 (dBc)", ylim=(-140, -40),
             title=f"HD3 of the model at 1 MHz, {PERIODS} periods")
    axes.set_xticks(AMPLITUDES_VPP)
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)
    plt.close(figure)


# document

def number(value, digits=1):
    return f"{value:.{digits}f}"


def table(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def section(title):
    return [title, "~" * len(title), ""]


def made_by(result, fitted_first=False):
    words = result["command"].split()
    after = " after the fits" if fitted_first and ("all" in words or "--fitted" in words) else ""
    return f"Made by ``{result['command']}`` on {result['date']}, in {result['seconds']:.0f} s of wall time{after}."


def not_run(part, result):
    if result is None:
        return [f"This part has not been run. ``python3 char/model_long.py {part}`` makes it.", ""]
    return [made_by(result), "", f"The part stopped before it had figures: {result['error']}", ""]


def cell(run, name, digits=1):
    if run is None:
        return "not run"
    if run["error"]:
        return "failed"
    return number(run["figures"][name], digits)


def find(runs, **labels):
    for run in runs:
        if all(run.get(key) == value for key, value in labels.items()):
            return run
    return None


def fits_section(results):
    lines = section("Fits")
    lines.append(f"A model is refitted at each corner by ``signoff sim {CONFIG} model --corner CORNER --out "
                 f"build/long/fit.CORNER``, one output folder for each corner because signoff empties it first. "
                 f"The long runs include the header.spice, cells.spice and model_card.spice that the fit leaves in "
                 f"build/long/fit.CORNER/spec/model/CORNER. The bench's own figures are given beside them, the "
                 f"bandwidth error against the transistors at the same corner and the HD3 from {bench.HD3_PERIODS} "
                 f"periods.")
    lines.append("")
    # a fit that both parts used is listed once
    parts = {}
    for part in ("spectra", "hd3"):
        for record in (results.get(part) or {}).get("fits", []):
            parts.setdefault(json.dumps(record, sort_keys=True), []).append(part)
    rows = []
    for key, used in parts.items():
        record = json.loads(key)
        figures = record["figures"]
        cells = [number(figures[name], digits) if name in figures else "none"
                 for name, digits in (("bw_mhz", 2), ("bw_error_pct", 2), ("hd3_dbc", 1))]
        state = "failed" if not record["usable"] else ("with an error" if record["error"] else "ok")
        rows.append([record["corner"], " and ".join(used), *cells, state, f"{record['seconds']:.0f}"])
    if not rows:
        return lines + ["No fit has been made yet.", ""]
    return lines + table(["Corner", "Part", "Bandwidth (MHz)", "Bandwidth error (%)", "HD3 (dBc)", "Fit",
                          "Time (s)"], rows)


def spectra_section(result):
    lines = section(f"Spectra at {FULL_SWING_VPP:g} Vpp")
    if not result or "runs" not in result:
        return lines + not_run("spectra", result)
    runs = result["runs"]
    lines += [made_by(result, True) + f" The runs are in build/long/spectra/CORNER.FREQUENCY, each with "
              f"``ngspice -b long.sp``.", ""]
    rows = []
    for run in runs:
        spur = "failed" if run["error"] else hertz_text(run["figures"]["spur_hz"])
        rows.append([run["corner"], hertz_text(run["frequency_hz"]), cell(run, "out_vpp", 4), cell(run, "hd2_dbc"),
                     cell(run, "hd3_dbc"), cell(run, "sfdr_db"), spur, cell(run, "cm_shift_mv", 2),
                     Path(run["folder"]).name])
    lines += table(["Corner", "Frequency", "Out (Vpp)", "HD2 (dBc)", "HD3 (dBc)", "SFDR (dB)", "Largest spur",
                    "CM shift (mV)", "Run"], rows)

    good = [run for run in runs if not run["error"]]
    if good:
        text = []
        for hertz in SPECTRUM_HZ:
            at = [run for run in good if run["frequency_hz"] == hertz]
            if at:
                worst = max(at, key=lambda run: run["figures"]["hd3_dbc"])
                text.append(f"The highest HD3 at {hertz_text(hertz)} is {number(worst['figures']['hd3_dbc'])} dBc, "
                            f"at {worst['corner']}.")
        limit = values.limits(values.load_config(ROOT / CONFIG))["hd3"].high
        text.append(f"The specification's HD3 limit is {limit:g} dBc at 1 MHz and {FULL_SWING_VPP:g} Vpp.")
        third = [run for run in good
                 if abs(run["figures"]["spur_hz"] - 3 * run["frequency_hz"]) < 1e-6 * run["frequency_hz"]]
        if len(third) == len(good):
            text.append("At every corner and frequency the largest spur is the third harmonic, so SFDR is HD3 "
                        "with its sign turned.")
        else:
            others = ", ".join(f"{run['corner']} at {hertz_text(run['frequency_hz'])}"
                               for run in good if run not in third)
            text.append(f"The largest spur is not the third harmonic for {others}.")
        if all(run["figures"]["hd2_dbc"] < -150 for run in good):
            text.append("Without mismatch the model and the stage are symmetric, and HD2 is the numerical "
                        "residue of the simulation, far below anything a sample with mismatch shows.")
        lines += [" ".join(text), ""]
    return lines


def worst_corner(result, hertz):
    at = [run for run in (result or {}).get("runs", []) if run["frequency_hz"] == hertz and not run["error"]]
    if not at:
        return None
    return max(at, key=lambda run: run["figures"]["hd3_dbc"])["corner"]


def sweep_rows(runs, sweep, key, keys, label):
    rows = []
    for value in keys:
        row = [label(value)]
        for corner in SWEPT_CORNERS:
            run = find(runs, sweep=sweep, corner=corner, **{key: value})
            row += [cell(run, "out_vpp", 3), cell(run, "hd3_dbc")]
        rows.append(row)
    return rows


def slope(runs, sweep, key, low, high, corner):
    first = find(runs, sweep=sweep, corner=corner, **{key: low})
    last = find(runs, sweep=sweep, corner=corner, **{key: high})
    if first is None or last is None or first["error"] or last["error"]:
        return None
    return last["figures"]["hd3_dbc"] - first["figures"]["hd3_dbc"]


def hd3_sections(result, spectra_result):
    lines = section("HD3 against amplitude")
    if not result or "runs" not in result:
        return lines + not_run("hd3", result)
    runs = result["runs"]
    header = ["Swing (Vpp)"]
    for corner in SWEPT_CORNERS:
        header += [f"{corner} out (Vpp)", f"{corner} HD3 (dBc)"]

    text = [made_by(result, True), "The runs at 1 MHz are in build/long/hd3/CORNER.amplitude.SWING, for example "
            "build/long/hd3/ss_hot.amplitude.1p6vpp for 1.6 Vpp at ss_hot, each with ``ngspice -b long.sp``."]
    worst = worst_corner(spectra_result, 1e6)
    if worst:
        text.append(f"The spectra above put the highest HD3 at 1 MHz at {worst}.")
    lines += [" ".join(text), ""]
    lines += table(header, sweep_rows(runs, "amplitude", "vpp", AMPLITUDES_VPP, lambda vpp: f"{vpp:g}"))

    text = []
    low, high = min(AMPLITUDES_VPP), max(AMPLITUDES_VPP)
    for corner in SWEPT_CORNERS:
        rise = slope(runs, "amplitude", "vpp", low, high, corner)
        if rise is not None:
            text.append(f"At {corner} HD3 rises {number(rise / np.log2(high / low))} dB for each doubling of the "
                        f"swing from {low:g} to {high:g} Vpp, where a cubic gives 12 dB.")
    text.append(f"The halves' polynomials are fitted to {bench.FIT_SWING:g} V differential "
                f"({2 * bench.FIT_SWING:g} Vpp), so they are extrapolated at the larger swings. Above the "
                f"dominant pole, though, the bend that they put on the dominant node fades and the input pair's tanh "
                f"remains, and the soft clip starts at {bench.LINEAR_SWING:g} V differential, just beyond the "
                f"largest swing here.")
    for reference in result["references"]:
        if reference["error"]:
            text.append(f"The hd3 bench on the transistors at {reference['corner']} failed "
                        f"(``{reference['command']}``).")
            continue
        model = find(runs, sweep="amplitude", corner=reference["corner"], vpp=FULL_SWING_VPP)
        text.append(f"The hd3 bench on the transistors gives {number(reference['figures']['hd3_dbc'])} dBc at "
                    f"{reference['corner']} from its 8 periods (``{reference['command']}``, folder "
                    f"{reference['folder']}), against {cell(model, 'hd3_dbc')} dBc for the model.")
    lines += [" ".join(text), ""]

    lines += section("HD3 against frequency")
    lines += [f"At {FULL_SWING_VPP:g} Vpp, from the same command, in build/long/hd3/CORNER.frequency.FREQUENCY.", ""]
    lines += table(["Frequency", *header[1:]], sweep_rows(runs, "frequency", "frequency_hz", SWEEP_HZ, hertz_text))
    text = []
    for corner in SWEPT_CORNERS:
        rise = slope(runs, "frequency", "frequency_hz", 1e6, max(SWEEP_HZ), corner)
        if rise is not None:
            text.append(f"At {corner} HD3 rises {number(rise / np.log10(max(SWEEP_HZ) / 1e6))} dB a decade "
                        f"from 1 to {hertz_text(max(SWEEP_HZ))}.")
    if text:
        lines += [" ".join(text) + " As the loop gain falls with frequency, the input pair's error voltage grows "
                  "in proportion, and its tanh then makes HD3 rise towards 60 dB a decade.", ""]

    lines += section("Time step")
    floors = [run["figures"]["floor_dbc"] for run in runs if not run["error"] and run["steps"] == STEPS]
    bound = f" at {number(max(floors))} dBc" if floors else ""
    lines += [f"Two of the runs were repeated at {2 * STEPS} steps a period, in build/long/hd3/tt.steps.*. "
              f"measure.spectrum bounds the interpolation error{bound} for {STEPS} steps, above some of the HD3 "
              f"figures here. The simulator holds its step at the grid's, though, so its points sit a fixed "
              f"fraction of a step off the grid, and that error changes the gain rather than adding harmonics. "
              f"The repeated runs below show it.", ""]
    rows = []
    for run in runs:
        if run.get("sweep") != "steps":
            continue
        sweep = "amplitude" if run["frequency_hz"] == 1e6 else "frequency"
        base = find(runs, sweep=sweep, corner=run["corner"], vpp=run["vpp"], frequency_hz=run["frequency_hz"])
        difference = "failed" if base is None or base["error"] or run["error"] else \
            number(run["figures"]["hd3_dbc"] - base["figures"]["hd3_dbc"], 3)
        rows.append([f"{run['corner']}, {hertz_text(run['frequency_hz'])}, {run['vpp']:g} Vpp",
                     cell(base, "hd3_dbc", 3), cell(run, "hd3_dbc", 3), difference])
    lines += table(["Run", f"HD3, {STEPS} steps (dBc)", f"HD3, {2 * STEPS} steps (dBc)", "Change (dB)"], rows)
    return lines


def spread(numbers):
    return [number(min(numbers)), number(statistics.median(numbers)), number(max(numbers))]


def mismatch_section(result):
    lines = section("HD2 under mismatch")
    if not result or "runs" not in result:
        return lines + not_run("mismatch", result)
    signoff_run, samples, runs = result["signoff"], result["samples"], result["runs"]
    lines += [made_by(result) + f" The model was refitted at {SAMPLES} seeded mismatch samples at tt by "
              f"``{signoff_run['command']}`` ({signoff_run['seconds']:.0f} s), which adds a row without a limit on "
              f"the bench's hd2_dbc. Each sample's figures are read from command.log in "
              f"build/long/mismatch/spec/model/tt_sample_N. HD2 is given twice, from the bench's "
              f"{bench.HD3_PERIODS} periods and from a {PERIODS}-period record of the sample's own model card, "
              f"header and cells, run in build/long/mismatch_long/sample_NN. The sample's header keeps the mismatch "
              f"switch on with the sample's seed, so fda_feedback in the long run draws its resistor and MIM "
              f"mismatch as the bench's stage does, and the two HD2 figures of each sample below agree. The "
              f"CM-to-DM gain at 1 MHz is the model's, in the bench's stage.", ""]

    by_sample = {run["sample"]: run for run in runs}
    bench_hd2, long_hd2, cm_dm, differences = [], [], [], []
    rows = []
    for sample in samples:
        run = by_sample.get(sample["sample"])
        figures = sample["figures"]
        short = number(figures["hd2_dbc"]) if "hd2_dbc" in figures else "none"
        cross = number(figures["cm_dm_db"]) if "cm_dm_db" in figures else "none"
        rows.append([str(sample["sample"]), short, cell(run, "hd2_dbc"), cross])
        if "hd2_dbc" in figures:
            bench_hd2.append(figures["hd2_dbc"])
        if "cm_dm_db" in figures:
            cm_dm.append(figures["cm_dm_db"])
        if run is not None and not run["error"]:
            long_hd2.append(run["figures"]["hd2_dbc"])
            if "hd2_dbc" in figures:
                differences.append(abs(run["figures"]["hd2_dbc"] - figures["hd2_dbc"]))

    summary = []
    for name, numbers in ((f"HD2, {bench.HD3_PERIODS} periods (dBc)", bench_hd2),
                          (f"HD2, {PERIODS} periods (dBc)", long_hd2), ("CM to DM at 1 MHz (dB)", cm_dm)):
        summary.append([name, *(spread(numbers) if numbers else ["none"] * 3), f"{len(numbers)} of {SAMPLES}"])
    lines += table(["Figure", "Least", "Median", "Greatest", "Samples"], summary)

    text = []
    if differences:
        text.append(f"The two HD2 figures of a sample differ by {number(max(differences), 2)} dB at most.")
    nominal = result["nominal"]["figures"]
    if "hd2_dbc" in nominal and "cm_dm_db" in nominal:
        text.append(f"Without mismatch the same run gives {number(nominal['hd2_dbc'])} dBc and "
                    f"{number(nominal['cm_dm_db'])} dB, the numerical residue of a symmetric stage.")
    if len(bench_hd2) == len(cm_dm) > 2:
        paired = [(sample["figures"]["hd2_dbc"], sample["figures"]["cm_dm_db"]) for sample in samples
                  if "hd2_dbc" in sample["figures"] and "cm_dm_db" in sample["figures"]]
        ranks = np.corrcoef(*(np.argsort(np.argsort(column)) for column in zip(*paired)))[0, 1]
        text.append(f"The rank correlation of HD2 with the CM-to-DM gain over the samples is {number(ranks, 2)}.")
    if text:
        lines += [" ".join(text), ""]
    lines += table(["Sample", f"HD2, {bench.HD3_PERIODS} periods (dBc)", f"HD2, {PERIODS} periods (dBc)",
                    "CM to DM (dB)"], rows)
    return lines


def failures_section(results):
    lines = section("Failed runs")
    failed = []
    seen = set()
    for part in PARTS:
        result = results.get(part)
        if result is None:
            continue
        if "runs" not in result:
            failed.append(f"- The {part} part: {result['error']}")
            continue
        records = result.get("fits", []) + result.get("references", []) + result["runs"]
        if part == "mismatch":
            records = [result["signoff"], *result["samples"], *records]
        for record in records:
            key = json.dumps(record, sort_keys=True)
            if key in seen:
                continue
            seen.add(key)
            if record["error"]:
                where = record.get("what") or f"{record['corner']}, {record['folder']}"
                failed.append(f"- {where}: {record['error']}")
    if not failed:
        return lines + [f"None of the {len(seen)} runs and fits failed.", ""]
    return lines + [f"{len(failed)} of the {len(seen)} runs and fits failed, and each is listed with its error.", "",
                    *failed, ""]


def document():
    results = {}
    for part in PARTS:
        path = BUILD / f"{part}.json"
        results[part] = json.loads(path.read_text()) if path.is_file() else None

    lines = [".. Generated by char/model_long.py (make long-runs, or python3 char/model_long.py all) from the "
             "records in build/long; do not edit.", ""]
    lines.append(
        f"The Verilog-A model of fda_core, refitted at a corner by the model bench, is run here in that bench's "
        f"gain-of-4 stage, with the corner's res_high_po and MIMs in fda_feedback, 50 Ohm sources and 2 pF on each "
        f"output, for sine records far longer than the bench's {bench.HD3_PERIODS} periods. Each record settles for "
        f"{SETTLE} periods, and then {PERIODS} whole periods are analysed coherently at {STEPS} time steps a "
        f"period, by measure.spectrum as in the hd3 bench. HD2 and HD3 are relative to the fundamental. SFDR is the "
        f"fundamental over the largest other component up to {STEPS // 2} times its frequency, DC left out. "
        f"A swing is the differential output that the source gives through a gain of exactly 4, a sine of "
        f"Vpp/16 peak on each side, and the measured swing is given beside it.")
    lines.append("")
    lines.append(
        "Each long run has its own folder under build/long. It holds the deck as it was run (benches/model/long.sp "
        "with the fit's header.spice, cells.spice and model_card.spice included by absolute path and its .param "
        "values set), a .spiceinit that loads build/model/fda_core.osdi and sets HSPICE compatibility and one "
        "thread, the log and the record. The run is ``ngspice -b long.sp`` in that folder. A run whose log shows "
        "an error, or shows no HSPICE mode and so no .spiceinit, is counted as failed.")
    lines.append("")

    lines += fits_section(results)
    lines += spectra_section(results["spectra"])
    lines += hd3_sections(results["hd3"], results["spectra"])
    lines += mismatch_section(results["mismatch"])
    lines += failures_section(results)
    DOCUMENT.write_text("\n".join(lines).rstrip() + "\n")
    if results["hd3"] and "runs" in results["hd3"]:
        plot_amplitude(results["hd3"])


# command line

def failures(result):
    if "runs" not in result:
        return 1
    records = result.get("fits", []) + result.get("references", []) + result["runs"]
    if "signoff" in result:
        records += [result["signoff"], *result["samples"]]
    return sum(1 for record in records if record["error"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=(*PARTS, "all", "document"),
                        help="spectra, hd3 or mismatch, all three, or only the document from the last records")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="runs at once")
    parser.add_argument("--fitted", action="store_true",
                        help="reuse the fits and the mismatch run last made under build/long")
    args = parser.parse_args(argv)

    status = 0
    if args.part != "document":
        if not OSDI.is_file():
            print(f"error: {relative(OSDI)} is missing; make model builds it", file=sys.stderr)
            return 1
        BUILD.mkdir(parents=True, exist_ok=True)
        command = "python3 char/model_long.py " + " ".join(argv if argv is not None else sys.argv[1:])

        # all fits every corner once, and its spectra and hd3 parts take those fits
        if args.part == "all" and not args.fitted:
            save_fits(fit_corners(CORNERS, args.jobs, False))
        for part in PARTS if args.part == "all" else (args.part,):
            start = time.monotonic()
            try:
                reuse = args.fitted or (args.part == "all" and part != "mismatch")
                result = {"spectra": spectra, "hd3": hd3, "mismatch": mismatch}[part](args.jobs, reuse)
                if "fits" in result and not reuse:
                    save_fits({record["corner"]: record for record in result["fits"]})
            except (MeasureError, OSError) as error:
                result = {"error": str(error)}
            result.update(command=command, date=datetime.date.today().isoformat(),
                          seconds=time.monotonic() - start)
            (BUILD / f"{part}.json").write_text(json.dumps(result, indent=1))
            count = failures(result)
            print(f"{part}: {count} failed, {result['seconds']:.0f} s")
            status = status or int(count > 0)

    document()
    print(f"wrote {relative(DOCUMENT)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
