#!/usr/bin/env python3
"""Gain control logic in Icarus: the self-checking testbench and the reset test."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, finite_number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "fda_gain_control.sv"

# each testbench and the figures that its log must hold
TESTBENCHES = {
    "fda_gain_control_tb": ("failures", "changes", "refusals", "cycles"),
    "fda_gain_control_reset_tb": ("unknown_outputs", "samples"),
}

FIGURE = re.compile(r"^(\w+) = (.*)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH, so the logic cannot be simulated")
    return path


def counts(text, names, where):
    """Every 'name = count' line of a log; a repeated, unparsable or missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{where} prints {name} twice")
        number = finite_number(value, f"{where}, {name}")
        if not number.is_integer() or number < 0:
            raise MeasureError(f"{where}: {name} = {value} is not a count")
        found[name] = int(number)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where} has no {', '.join(missing)}")
    return found


def simulate(folder, testbench, names):
    """Compile a testbench with the design, run it to its $finish and read its counts."""
    program = folder / f"{testbench.stem}.vvp"
    build_log = folder / f"{testbench.stem}_compile.log"
    log = folder / f"{testbench.stem}.log"

    with open(build_log, "w") as handle:
        result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), str(DESIGN), str(testbench)],
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on {testbench.name}, see {build_log}")

    with open(log, "w") as handle:
        result = subprocess.run([tool("vvp"), "-n", str(program)], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # Icarus also ends with status 0 when nothing is left to run, so the $finish must be seen.
    if result.returncode != 0 or "$finish called" not in text:
        raise MeasureError(f"{testbench.name} did not run to its end, see {log}")
    return counts(text, names, log.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    folder = cli.run_folder()

    figures = {}
    for testbench, names in TESTBENCHES.items():
        for name, value in simulate(folder, ROOT / "rtl" / f"{testbench}.sv", names).items():
            if name in figures:
                raise MeasureError(f"{name} is printed by two testbenches")
            figures[name] = value

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(cli.run(main))
