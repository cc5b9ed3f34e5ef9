#!/usr/bin/env python3
"""Figures of the tran bench: start-up, idle power, settled CM error, gain, and CM shift and ripple at full swing."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, spectrum, transient, wrdata  # noqa: E402

BAND_V = 0.010


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--origin", type=float, default=0.0, help="start of the last ramp, s")
    parser.add_argument("--idle-end", type=float, required=True, help="end of the idle window, s")
    parser.add_argument("--sine-hz", type=float, help="frequency of the sine after the idle window")
    args = parser.parse_args(argv)

    names = ["vout", "vsrc", "vcm", "vref", "psupply"] if args.sine_hz else ["vcm", "vref", "psupply"]
    record = wrdata.read(cli.run_folder() / args.file, names)
    time = record.scale
    cm_error = record["vcm"] - record["vref"]

    # Away from the nominal vocm the CM error may settle outside the band, so the start-up
    # figure is left out there and the other figures still print. A row on start-up at such
    # a run then fails as not measured.
    try:
        startup = transient.settling_time(time, cm_error, BAND_V, args.idle_end) - args.origin
    except MeasureError as error:
        print(f"start-up not measured: {error}")
    else:
        print(f"startup_us = {startup * 1e6:.6g}")
    power = transient.window_mean(time, record["psupply"], args.idle_end - 10e-6, args.idle_end)
    settled = transient.window_mean(time, cm_error, args.idle_end - 5e-6, args.idle_end)
    print(f"power_mw = {power * 1e3:.6g}")
    print(f"cm_error_mv = {settled * 1e3:.6g}")

    # gain, CM shift and CM ripple over the last two periods of the sine
    if args.sine_hz:
        out = spectrum.distortion(time, record["vout"], args.sine_hz, 2)
        source = spectrum.distortion(time, record["vsrc"], args.sine_hz, 2)
        print(f"gain = {out.fundamental_v / source.fundamental_v:.6g}")
        start, stop = transient.last_periods(time, args.sine_hz, 2)
        print(f"cm_shift_mv = {transient.window_mean(time, cm_error, start, stop) * 1e3:.6g}")
        print(f"cm_ripple_mv = {transient.peak_to_peak(time, record['vcm'], start, stop) * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(cli.run(main))
