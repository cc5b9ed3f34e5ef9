#!/usr/bin/env python3
"""Figures of the overdrive bench: recovery time and the neutralizers' peak Vgs."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, transient, wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--release", type=float, required=True, help="start of the release edge, s")
    parser.add_argument("--band", type=float, required=True, help="settling band about the final output, V")
    parser.add_argument("--final-span", type=float, default=1e-6, help="end of record averaged for the final output, s")
    args = parser.parse_args(argv)

    record = wrdata.read(cli.run_folder() / "overdrive.dat", ["vout", "vgsp", "vgsn"])
    time = record.scale
    recovery = transient.recovery_time(time, record["vout"], args.release, args.band, args.final_span)
    peak = max(transient.window_extremes(time, record[name], time[0], time[-1])[1] for name in ("vgsp", "vgsn"))
    print(f"overdrive_recovery_us = {recovery * 1e6:.6g}")
    print(f"neutralizer_peak_vgs_mv = {peak * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(cli.run(main))
