#!/usr/bin/env python3
"""Figures of spec/values.csv from signoff sim, the limits of their rows and the worst case of each row."""

import csv
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, finite_number  # noqa: E402
from measure.worst import worst_case  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    """A values.csv or configuration that cannot give a trustworthy table."""


class Figure(NamedTuple):
    where: str
    value: float
    unit: str
    netlist: str


class Limit(NamedTuple):
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    samples: int
    statistic: str
    corners: list


# configuration with its included files
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValuesError(f"cannot read {path}: {error}") from error


def merge(into, table):
    for key, value in table.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into.setdefault(key, value)


def load_config(path, root=ROOT):
    """The configuration at path with every file that it includes, paths taken from the project's root.

    Included files come first, so the specification's rows keep their order ahead of the project's own.
    """
    own = read_toml(path)
    includes = own.pop("include", [])
    config = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(config, load_config(Path(root) / include, root))
    merge(config, own)
    return config


def own_corners(path):
    return [corner["name"] for corner in read_toml(path).get("corner", [])]


def benches(config):
    return [bench["name"] for bench in config.get("bench", [])]


def corner_benches(config):
    """The benches that vary with the corner; the logic's run once and are judged in signoff run."""
    return [bench["name"] for bench in config.get("bench", []) if "no_corners" not in bench]


def once_rows(limits, config):
    """Rows whose bench runs once with no corners."""
    once = set(benches(config)) - set(corner_benches(config))
    return [name for name, limit in limits.items() if limit.figure.split(".")[0] in once]


def netlist_phrase(config, netlists):
    """How a run's figures were simulated, from signoff's netlist column and the drawn cells."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if "configured" in netlists and drawn:
        return f"with {' and '.join(drawn)} extracted and the other blocks from their schematics"
    return "on the schematics of every block"


def limits(config):
    rows = {}
    for spec in config.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise ValuesError(f"row {spec['name']} has neither min nor max")
        rows[spec["name"]] = Limit(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                                   spec.get("unit", ""), spec.get("stretch", False),
                                   spec.get("samples", 0), spec.get("statistic", ""), spec.get("corners", []))
    return rows


def pending_rows(path, config_name="fda"):
    """Rows of one configuration that the pending list holds, as {row: reason}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error}") from error
    rows = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ValuesError(f"{path} line {number} has a key and no reason")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config_name and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


# values.csv
def read_values(path):
    """Every row's figures, in the order of the file, as {row: [Figure]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise ValuesError(f"{path} does not begin with the header {','.join(COLUMNS)}")
    if len(lines) == 1:
        raise ValuesError(f"{path} holds no figures")

    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS) or not line[0] or not line[1]:
            raise ValuesError(f"{path} line {number} is not row,where,value,unit,netlist: {','.join(line)}")
        row, where, value, unit, netlist = line
        try:
            value = finite_number(value, f"{path} line {number}")
        except MeasureError as error:
            raise ValuesError(str(error)) from None
        rows.setdefault(row, []).append(Figure(where, value, unit, netlist))
    return rows


def check(figures, limits, source):
    """Every row must be in the configuration, and only a statistic row may repeat a place, once.

    A 3sigma row is printed as two figures at the same place, the mean less and plus three standard
    deviations.
    """
    for row, found in figures.items():
        if row not in limits:
            raise ValuesError(f"{source} holds row {row}, which the configuration does not")
        allowed = 2 if limits[row].statistic else 1
        for where in {figure.where for figure in found}:
            if sum(figure.where == where for figure in found) > allowed:
                raise ValuesError(f"{source} repeats row {row} at {where}")


def corner_of(where, corners):
    """The corner that a place in values.csv lies at ("tt", "tt sample 3", "ss_hot vocm=0.8"), or None."""
    for corner in corners:
        if where == corner or where.startswith((corner + " ", corner + ",")):
            return corner
    return None


# limits and worst case
def margin(value, limit):
    """How far value lies inside its limit, negative where it misses."""
    sides = []
    if limit.low is not None:
        sides.append(value - limit.low)
    if limit.high is not None:
        sides.append(limit.high - value)
    return min(sides)


def misses(value, limit):
    return margin(value, limit) < 0


def worst(figures, limit):
    """The figure with the least margin to the limit, the first in sorted order of where on a tie."""
    keys = [f"{figure.where}\0{index:06d}" for index, figure in enumerate(figures)]
    try:
        pick = worst_case([(key, margin(figure.value, limit)) for key, figure in zip(keys, figures)], "min")
    except MeasureError as error:
        raise ValuesError(f"row {limit.name}: {error}") from error
    return figures[keys.index(pick.key)]


# text
def number(value):
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".rstrip()


def limit_text(limit):
    if limit.low is not None and limit.high is not None:
        text = f"{number(limit.low)} to {number(limit.high)}"
    elif limit.low is not None:
        text = f">= {number(limit.low)}"
    else:
        text = f"<= {number(limit.high)}"
    return text + (" (stretch)" if limit.stretch else "")


def value_text(value, limit):
    if not misses(value, limit):
        return number(value)
    return number(value) + (" (misses stretch)" if limit.stretch else " (misses)")


def table(rows, header_lines=1):
    """An RST simple table; the first header_lines rows are the header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for number, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if number == header_lines - 1:
            lines.append(rule)
    lines.append(rule)
    return lines


# make reads the benches and corners from here
def main(argv):
    if len(argv) != 2 or argv[0] not in ("benches", "corner-benches", "corners"):
        print("usage: values.py benches|corner-benches|corners CONFIG", file=sys.stderr)
        return 2
    try:
        if argv[0] == "benches":
            names = benches(load_config(argv[1]))
        elif argv[0] == "corner-benches":
            names = corner_benches(load_config(argv[1]))
        else:
            names = own_corners(argv[1])
    except ValuesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not names:
        print(f"error: {argv[1]} names no {argv[0]}", file=sys.stderr)
        return 1
    print((",".join if argv[0] == "corners" else " ".join)(names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
