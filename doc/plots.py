#!/usr/bin/env python3
"""Datasheet plots from fresh signoff sim runs, with fda_stage1 extracted from its layout."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import values  # noqa: E402
from measure import admittance, axis, loopgain, noise, wrdata  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_rc_low"]


def signoff_sim(arguments):
    """signoff sim exits 1 when a row is missed or not measured and 2 when it cannot run; the first
    leaves the records, whose reading fails if one is missing."""
    result = subprocess.run(["signoff", "sim", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode > 1:
        raise subprocess.CalledProcessError(result.returncode, result.args, result.stdout, result.stderr)


def simulate(bench, corner):
    signoff_sim(["signoff/fda.toml", bench, "--corner", corner])
    return ROOT / "build" / "signoff" / f"fda.sim.{bench}" / "spec" / bench / corner


# signoff sim empties its output folder, so each run of char/plots.toml gets its own
def characterize(bench, corner):
    out = Path("build") / "plots" / f"{bench}.{corner}"
    signoff_sim(["char/plots.toml", bench, "--corner", corner, "--out", str(out)])
    return ROOT / out / "spec" / bench / corner


def crossing(freq, curve, level):
    """First frequency at which a positive curve reaches level from below, interpolated log-log, else None."""
    above = np.nonzero(curve >= level)[0]
    if above.size == 0 or above[0] == 0:
        return None
    low, high = above[0] - 1, above[0]
    share = np.log(level / curve[low]) / np.log(curve[high] / curve[low])
    return float(np.exp(np.log(freq[low]) + share * np.log(freq[high] / freq[low])))


def closed_loop():
    """Every gain code at the five corners; signoff sim runs ac at the codes that its rows set."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    colours = {2: "tab:green", 4: "tab:blue", 8: "tab:red"}
    for corner in CORNERS:
        folder = simulate("ac", corner)
        for code, colour in colours.items():
            run = folder if code == 4 else folder.with_name(f"{corner}_gain_{code}")
            record = wrdata.read(run / "ac.dat", ["gain"], complex_data=True)
            axes.semilogx(record.scale, 20 * np.log10(np.abs(record["gain"])), color=colour, linewidth=1,
                          label=f"x{code}" if corner == CORNERS[0] else None)
    for code, colour in colours.items():
        axes.axhline(20 * np.log10(code / np.sqrt(2)), color=colour, linestyle=":", linewidth=1)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="Closed-loop gain at each code, five corners, 2 pF",
             xlim=(1e4, 1e9), ylim=(-30, 25))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "closed_loop.png", dpi=90)


def loops():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for bench, label in (("stb_dm", "DM loop"), ("stb_cm", "CM loop")):
        folder = simulate(bench, "ss_cold_rc_low")
        voltages = wrdata.read(folder / f"{bench}_v.dat", ["vx", "vy"], complex_data=True)
        currents = wrdata.read(folder / f"{bench}_i.dat", ["ix", "iy"], complex_data=True)
        loop = loopgain.double_injection(voltages["vx"], voltages["vy"], currents["ix"], currents["iy"])
        margin = loopgain.phase_margin(voltages.scale, loop)
        text = f"{label}, PM {margin.pm_deg:.0f} deg at {margin.unity_hz / 1e6:.1f} MHz"
        magnitude.semilogx(voltages.scale, 20 * np.log10(np.abs(loop)), label=text)
        phase.semilogx(voltages.scale, np.degrees(np.unwrap(np.angle(loop))))
    magnitude.axhline(0, color="grey", linewidth=1)
    magnitude.set(ylabel="|T| (dB)", title="Loop gains at ss_cold_rc_low", ylim=(-40, 80))
    phase.axhline(-180, color="grey", linewidth=1)
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", xlim=(1e3, 1e9))
    magnitude.legend()
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "loop_gain.png", dpi=90)


def startup():
    figure, (common, differential) = plt.subplots(2, 1, figsize=(6, 5))
    for corner in ("tt", "ss_cold", "ff_cold"):
        record = wrdata.read(simulate("tran", corner) / "tran.dat", ["vout", "vcm", "vref"])
        time = record.scale * 1e6
        common.plot(time, record["vcm"], label=f"output CM, {corner}")
        differential.plot(time, record["vout"], label=corner)
    common.plot(time, record["vref"], color="grey", linestyle=":", label="vocm")
    common.set(xlim=(0, 5), xlabel="time (us)", ylabel="V", title="Power-up, supply and vocm ramped over 1 us")
    differential.set(xlim=(30, 80), xlabel="time (us)", ylabel="outp - outn (V)", title="100 kHz, 0.8 Vpp")
    common.legend(fontsize=8)
    differential.legend(fontsize=8)
    for axes in (common, differential):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "startup.png", dpi=90)


def input_capacitance():
    limit = values.limits(values.load_config(ROOT / "char" / "plots.toml"))["cin_ratio"]
    figure, (capacitance, ratio) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        record = wrdata.read(characterize("cin_sweep", corner) / "cin_sweep.dat", ["cin_ff", "cin_without_ff"])
        freq = axis.frequency_axis(record.scale)
        with_pf = record["cin_ff"] / 1e3
        without_pf = record["cin_without_ff"] / 1e3
        ratios = np.array([admittance.cin_ratio(c_with, c_without) for c_with, c_without in zip(with_pf, without_pf)])
        typical = corner == "tt"
        width = 2 if typical else 0.8
        if typical:
            capacitance.semilogx(freq, with_pf, color="C0", linewidth=width, label="with neutralizers, tt")
            capacitance.semilogx(freq, without_pf, color="C1", linewidth=width, label="without, tt")
            even = crossing(freq, ratios, 1.0)
            label = "tt" if even is None else f"tt, above 1 from {even / 1e6:.1f} MHz"
            ratio.semilogx(freq, ratios, color="C0", linewidth=width, label=label)
        else:
            capacitance.semilogx(freq, with_pf, color="C0", linewidth=width, alpha=0.5)
            capacitance.semilogx(freq, without_pf, color="C1", linewidth=width, alpha=0.5)
            ratio.semilogx(freq, ratios, color="C0", linewidth=width, alpha=0.5)
    for axes in (capacitance, ratio):
        axes.semilogx([], [], color="grey", linewidth=0.8, label="thin: " + ", ".join(CORNERS[1:]))
    ratio.axhline(1, color="grey", linestyle=":", linewidth=1)
    ratio.plot(100e3, limit.high, "v", color="C3", label=f"limit at 100 kHz, {limit.high:g}")
    capacitance.set(ylabel="C (pF)", title="Differential input capacitance at the op amp pins")
    ratio.set(xlabel="frequency (Hz)", ylabel="with / without", xlim=(1e4, 1e8), ylim=(0, 1.5))
    capacitance.legend(fontsize=8)
    ratio.legend(fontsize=8, loc="upper left")
    for axes in (capacitance, ratio):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "input_capacitance.png", dpi=90)


def noise_spectrum():
    limit = values.limits(values.load_config(ROOT / "char" / "plots.toml"))["noise"]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in ("tt", "ss_hot"):
        folder = characterize("noise_spectrum", corner)
        output = wrdata.read(folder / "noise_spectrum.dat", ["onoise"], complex_data=False)
        response = wrdata.read(folder / "noise_spectrum_gain.dat", ["gain"], complex_data=True)
        density = np.array([noise.source_density(output.scale, output["onoise"], response.scale, response["gain"], at)
                            for at in output.scale])
        at_1mhz = noise.source_density(output.scale, output["onoise"], response.scale, response["gain"], 1e6)
        line, = axes.loglog(output.scale, density, label=f"{corner}, {at_1mhz:.1f} nV/rtHz at 1 MHz")
        axes.plot(1e6, at_1mhz, "o", color=line.get_color())
    axes.plot(1e6, limit.high, "v", color="C3", label=f"limit at 1 MHz, {limit.high:g} nV/rtHz")
    axes.set(xlabel="frequency (Hz)", ylabel="nV/rtHz", title="Noise referred to the source, resistors included",
             xlim=(1e3, 1e8), ylim=(10, 200))
    axes.set_yticks([10, 15, 20, 30, 50, 100, 200])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "noise.png", dpi=90)


def gain_change():
    """The gain_step bench at tt: the pins, the logic's outputs and the stage, whole record and the x8 to x2 change."""
    record = wrdata.read(simulate("gain_step", "tt") / "gain_step.dat",
                         ["vout", "vcm", "v(vocm)", "v(code1)", "v(code0)", "v(tap_on2)", "v(tap_on1)",
                          "v(tap_on0)", "v(cc_on)", "v(busy)"])
    time = record.scale * 1e6
    traces = [("gain_code[1]", "v(code1)"), ("gain_code[0]", "v(code0)"), ("tap_on[2] x8", "v(tap_on2)"),
              ("tap_on[1] x4", "v(tap_on1)"), ("tap_on[0] x2", "v(tap_on0)"), ("cc_on", "v(cc_on)"),
              ("busy", "v(busy)")]
    full = record[traces[0][1]].max()

    figure, axes = plt.subplots(3, 2, figsize=(9, 6.4), sharex="col", gridspec_kw={"height_ratios": [2.2, 1, 1]})
    for column, span in enumerate([(0.5, 10), (3.9, 5.0)]):
        pins, differential, common = axes[:, column]
        for row, (label, vector) in enumerate(traces):
            level = len(traces) - 1 - row
            pins.plot(time, level * 1.5 + record[vector] / full, color="tab:blue" if row < 2 else "black", linewidth=1)
            if column == 0:
                pins.text(span[0] - 0.1, level * 1.5 + 0.3, label, ha="right", va="center", fontsize=8)
        pins.set(xlim=span, yticks=[], title="whole record" if column == 0 else "x8 to x2, pins through 10")
        differential.plot(time, record["vout"])
        differential.set(ylabel="outp - outn (V)")
        common.plot(time, (record["vcm"] - record["v(vocm)"]) * 1e3)
        common.set(xlabel="time (us)", ylabel="CM - vocm (mV)")
        for panel in (pins, differential, common):
            panel.grid(True, alpha=0.3)
    figure.suptitle("Gain changes x4, x8, x2, x4 with the logic acting, 50 mV in, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOTS / "gain_change.png", dpi=80)


def logic_layout():
    """The gain control logic as the stock flow routed it; make flow builds the GDS first."""
    sys.path.insert(0, str(ROOT / "layout"))
    import fda_stage1  # noqa: E402

    gds = ROOT / "build" / "flow" / "results" / "sky130hd" / "fda_gain_control" / "base" / "6_final.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run make flow first")
    fda_stage1.render(gds, PLOTS / "fda_gain_control_layout.png", 640, 640)


PLOTTERS = {"closed_loop": closed_loop, "loops": loops, "startup": startup,
            "input_capacitance": input_capacitance, "noise_spectrum": noise_spectrum, "gain_change": gain_change,
            "logic_layout": logic_layout}


def main(argv):
    """Every plot, or those named on the command line."""
    unknown = [name for name in argv if name not in PLOTTERS]
    if unknown:
        print(f"error: no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTTERS)}", file=sys.stderr)
        return 2
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in argv or PLOTTERS:
        PLOTTERS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
