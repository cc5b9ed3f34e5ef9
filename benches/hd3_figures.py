#!/usr/bin/env python3
"""Figures of the hd3 bench: distortion, and CM shift and ripple over the same periods."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, spectrum, transient, wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f0", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end to analyse")
    args = parser.parse_args(argv)

    record = wrdata.read(cli.run_folder() / "hd3.dat", ["vout", "vcm", "vref"], complex_data=False)
    time = record.scale
    result = spectrum.distortion(time, record["vout"], args.f0, args.periods)
    cli.report({"hd3_dbc": result.hd3_dbc, "hd2_dbc": result.hd2_dbc, "fundamental_v": result.fundamental_v})

    start, stop = transient.last_periods(time, args.f0, args.periods)
    print(f"cm_shift_mv = {transient.window_mean(time, record['vcm'] - record['vref'], start, stop) * 1e3:.6g}")
    print(f"cm_ripple_mv = {transient.peak_to_peak(time, record['vcm'], start, stop) * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(cli.run(main))
