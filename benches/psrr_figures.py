#!/usr/bin/env python3
"""Figures of the psrr bench: differential and common-mode output over vdd at 1 and 10 MHz, in dB."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, rejection, wrdata  # noqa: E402

# A differential figure at the floor means the supply reached the two outputs equally to rounding.
FLOOR_DB = -200.0


def main(argv=None):
    record = wrdata.read(cli.run_folder() / "psrr.dat", ["dm", "cm"], complex_data=True)
    figures = {}
    for mode in ("dm", "cm"):
        for label, frequency in (("1mhz", 1e6), ("10mhz", 10e6)):
            figures[f"psrr_{mode}_{label}_db"] = rejection.rejection_db(record.scale, record[mode], frequency, FLOOR_DB)
    cli.report(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main))
