#!/usr/bin/env python3
"""Figures of the settle bench: settling to 0.1% and 0.01% of a 0.8 V step, and the slew rate of a 1.6 V step."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, step, wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-edges", type=float, nargs="+", required=True,
                        help="start of each input edge of the 0.8 V output steps, s")
    parser.add_argument("--slew-edges", type=float, nargs="*", default=[],
                        help="start of each input edge of the 1.6 V output steps, s")
    parser.add_argument("--edge", type=float, required=True, help="duration of an input edge, s")
    parser.add_argument("--hold", type=float, required=True, help="time from one edge's start to the next, s")
    parser.add_argument("--span", type=float, default=100e-9, help="record averaged for each level, s")
    parser.add_argument("--record", default="settle.dat", help="the deck's wrdata file in the run folder")
    args = parser.parse_args(argv)

    # times from each edge's midpoint
    settle_edges = [edge + args.edge / 2 for edge in step.check_edges(args.settle_edges)]
    slew_edges = [edge + args.edge / 2 for edge in step.check_edges(args.slew_edges)] if args.slew_edges else []
    stop_after = args.hold - args.edge / 2

    record = wrdata.read(cli.run_folder() / args.record, ["vout"], complex_data=False)
    time, vout = record.scale, record["vout"]
    for edge in settle_edges:
        way = "rise" if step.levels(time, vout, edge, edge + stop_after, args.span).step > 0 else "fall"
        print(f"settle_001_{way}_ns = "
              f"{step.settling_time(time, vout, edge, edge + stop_after, 1e-4, args.span) * 1e9:.6g}")
    figures = {
        "settle_01_ns": step.worst_settling(time, vout, settle_edges, stop_after, 1e-3, args.span) * 1e9,
        "settle_001_ns": step.worst_settling(time, vout, settle_edges, stop_after, 1e-4, args.span) * 1e9,
    }
    if slew_edges:
        figures["slew_v_per_us"] = step.worst_slew(time, vout, slew_edges, stop_after, args.span) / 1e6
    cli.report(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main))
