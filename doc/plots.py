#!/usr/bin/env python3
"""Datasheet plots from fresh signoff sim runs of the schematic."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loopgain, wrdata  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_rc_low"]


def simulate(bench, corner):
    subprocess.run(["signoff", "sim", "signoff/fda.toml", bench, "--corner", corner],
                   cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "signoff" / f"fda.sim.{bench}" / "spec" / bench / corner


def closed_loop():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        record = wrdata.read(simulate("ac", corner) / "ac.dat", ["gain"], complex_data=True)
        axes.semilogx(record.scale, 20 * np.log10(np.abs(record["gain"])), label=corner)
    axes.axhline(20 * np.log10(4 / np.sqrt(2)), color="grey", linestyle=":", linewidth=1)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="Closed-loop gain, 2 pF per output",
             xlim=(1e4, 1e9), ylim=(-30, 20))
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


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    closed_loop()
    loops()
    startup()


if __name__ == "__main__":
    main()
