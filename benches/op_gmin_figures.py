#!/usr/bin/env python3
"""Largest node-voltage move between the op_gmin bench's operating points at two gmin values."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, gmin, saturation  # noqa: E402


def main(argv=None):
    folder = cli.run_folder()
    first, second = (saturation.parse_voltages((folder / name).read_text())
                     for name in ("op_gmin_12.txt", "op_gmin_15.txt"))
    node, shift = gmin.largest_shift(first, second)
    print(f"largest move at {node}")
    cli.report({"shift_mv": shift * 1e3})


if __name__ == "__main__":
    sys.exit(cli.run(main))
