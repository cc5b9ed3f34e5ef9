#!/usr/bin/env python3
"""Figures of the gain_step bench: settling to 1% after each gain change, output levels and CM deviation."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, gain_change, wrdata  # noqa: E402
from measure.worst import worst_case  # noqa: E402

SETTLING_FRACTION = 0.01


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--changes", type=float, nargs="+", required=True,
                        help="instant of each gain-code change at the pins, s")
    parser.add_argument("--codes", nargs="+", required=True, help="gain reached at each change, as x2, x4 or x8")
    parser.add_argument("--span", type=float, default=0.5e-6, help="end of each window averaged for the new level, s")
    args = parser.parse_args(argv)

    if len(args.codes) != len(args.changes):
        raise MeasureError(f"{len(args.changes)} changes and {len(args.codes)} codes")
    if len(set(args.codes)) != len(args.codes):
        raise MeasureError(f"each code names one change, got {args.codes}")

    record = wrdata.read(cli.run_folder() / "gain_step.dat", ["vout", "v(outp)", "v(outn)", "vcm", "v(vocm)"],
                         complex_data=False)
    found = gain_change.each_change(record.scale, record["vout"], [record["v(outp)"], record["v(outn)"]],
                                    record["vcm"], record["v(vocm)"], args.changes, SETTLING_FRACTION, args.span)

    for code, figures in zip(args.codes, found):
        print(f"settle_{code}_us = {figures.settling * 1e6:.6g}")
    cli.report({
        "settle_us": worst_case(zip(args.codes, (figures.settling * 1e6 for figures in found)), "max").value,
        "out_low_v": min(figures.low for figures in found),
        "out_high_v": max(figures.high for figures in found),
        "cm_deviation_mv": max(figures.cm_deviation for figures in found) * 1e3,
    })


if __name__ == "__main__":
    sys.exit(cli.run(main))
