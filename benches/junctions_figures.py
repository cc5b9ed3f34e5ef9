#!/usr/bin/env python3
"""Largest forward bias of any switch-network junction in the junctions bench's record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, junctions, wrdata  # noqa: E402

FEEDBACK = "xdut.xfeedback."
STAGE2 = "xdut.xcore.xstage2."
CMFB = "xdut.xcore.xcmfb."


def wells():
    """Each isolated well, its kind and the diffusions of the devices inside it."""
    found = {}
    for side, summing in (("p", "xdut.inn"), ("n", "xdut.inp")):
        output = "outp" if side == "p" else "outn"
        for tap in "842":
            # Kelvin switch, Cf switch and the well's own tie
            found[f"{FEEDBACK}k{tap}{side}"] = ("n", [f"{FEEDBACK}t{tap}{side}", summing, f"{FEEDBACK}c{tap}{side}"])
        # segment switches and their wells' ties
        found[f"{STAGE2}b1{side}"] = ("n", [f"{STAGE2}r1{side}", f"{STAGE2}z1{side}"])
        found[f"{STAGE2}b2{side}"] = ("n", [f"{STAGE2}w1{side}", output, f"{STAGE2}m2{side}"])
        found[f"{STAGE2}m2{side}"] = ("p", [f"{STAGE2}w1{side}", output, f"{STAGE2}b2{side}"])
    return found


def rail_nodes():
    """Switch-network nodes with diffusions of devices whose bodies are on the rails."""
    nodes = ["outp", "outn", f"{STAGE2}ro1", f"{STAGE2}vh"]
    for side in "pn":
        nodes += [f"{FEEDBACK}k{tap}{side}" for tap in "842"]
        nodes += [f"{FEEDBACK}c{tap}{side}" for tap in "842"]
        nodes += [f"{STAGE2}{name}{side}" for name in ("b1", "b2", "m2", "z1", "w1")]
    nodes += [f"{CMFB}{name}" for name in ("da", "db", "dm", "spill", "sink")] + ["xdut.xcore.cmc"]
    return nodes


def main(argv=None):
    bodies, rails = wells(), rail_nodes()
    wanted = {"vdd", *rails}
    for body, (kind, diffusions) in bodies.items():
        wanted.update([body, *diffusions])
    record = wrdata.read(cli.run_folder() / "junctions.dat", sorted(wanted), complex_data=False)
    where, volts = junctions.worst_junction(record, bodies, rails, "vdd")
    print(f"largest forward bias at {where}")
    cli.report({"forward_mv": volts * 1e3})


if __name__ == "__main__":
    sys.exit(cli.run(main))
