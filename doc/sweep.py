"""Figures of a run swept over one parameter (signoff sim --at), by corner and point, from spec/values.csv."""

import argparse
import datetime
import re
import sys
from pathlib import Path

import values
from values import ValuesError

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """The value of a SPICE number such as 4.5p or 1.0."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValuesError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def corners(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise ValuesError("the configuration names no corners")
    return names


def drawn_phrase(config):
    """Which netlists a run of the configuration simulates, without --schematic."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "on the schematics of every block"
    return f"with {' and '.join(drawn)} extracted and the other blocks from their schematics"


def place(where, corner_names, parameter):
    """The corner and the parameter's text at a place of values.csv ("ss_hot cload=3p")."""
    corner = values.corner_of(where, corner_names)
    if corner is None:
        raise ValuesError(f"place {where!r} is at none of the corners {', '.join(corner_names)}")
    settings = {}
    for item in re.split(r"[ ,]+", where[len(corner):].strip()):
        if not item:
            continue
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise ValuesError(f"place {where!r} holds {item!r}, which is not NAME=VALUE")
        settings[name] = value
    if parameter not in settings:
        raise ValuesError(f"place {where!r} does not set {parameter}")
    return corner, settings[parameter]


def grid(figures, rows, corner_names, parameter, source):
    """The swept points in rising order and {row: {(corner, point): Figure}}.

    Every row must have one figure at each corner and point of the sweep; a hole fails.
    """
    found = {}
    points = set()
    for row in rows:
        if row not in figures:
            raise ValuesError(f"{source} has no figure of row {row}")
        found[row] = {}
        for figure in figures[row]:
            key = place(figure.where, corner_names, parameter)
            if key in found[row]:
                raise ValuesError(f"{source} gives row {row} twice at {figure.where}")
            found[row][key] = figure
            points.add(key[1])
    points = sorted(points, key=spice_number)
    if len({spice_number(point) for point in points}) != len(points):
        raise ValuesError(f"{source} writes one {parameter} in two ways: {', '.join(points)}")
    for row in rows:
        for corner in corner_names:
            for point in points:
                if (corner, point) not in found[row]:
                    raise ValuesError(f"{source} has no figure of row {row} at {corner} {parameter}={point}")
    return points, found


def held_up_to(found, corner_names, points, limit):
    """The last point up to which every corner meets the limit (None if the first misses), and the
    first miss as (corner, point, value), the worst corner at the first point that misses, or None."""
    last = None
    for point in points:
        missed = [values.Figure(corner, found[corner, point].value, "", "") for corner in corner_names
                  if values.misses(found[corner, point].value, limit)]
        if missed:
            worst = values.worst(missed, limit)
            return last, (worst.where, point, worst.value)
        last = point
    return last, None


def bound_text(limit):
    """A row's limit in words ("at least 60 deg")."""
    unit = f" {limit.unit}" if limit.unit else ""
    if limit.low is not None and limit.high is not None:
        return f"within {values.number(limit.low)} to {values.number(limit.high)}{unit}"
    if limit.low is not None:
        return f"at least {values.number(limit.low)}{unit}"
    return f"at most {values.number(limit.high)}{unit}"


def shown(path, root):
    """A path as the project names it, from its root where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def corner_table(found, corner_names, points, header, text=None):
    """Corners down, points across, each cell a figure's text."""
    text = text or (lambda figure: values.number(figure.value))
    rows = [("Corner", *(header(point) for point in points))]
    for corner in corner_names:
        rows.append((corner, *(text(found[corner, point]) for point in points)))
    return values.table(rows)


def series(numbers, unit):
    """Numbers in a sentence with one unit at the end ("1, 2 and 3 pF")."""
    texts = [values.number(number) for number in numbers]
    listed = texts[0] if len(texts) == 1 else f"{', '.join(texts[:-1])} and {texts[-1]}"
    return f"{listed} {unit}"


def stamp(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def write_document(document, description, values_path, out_path, argv=None):
    """Command line of a sweep's generator: document(config, values) gives the lines written to --out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--config", default=values.ROOT / "signoff" / "fda.toml")
    parser.add_argument("--values", default=values_path)
    parser.add_argument("--out", default=out_path)
    arguments = parser.parse_args(argv)

    try:
        lines = document(arguments.config, arguments.values)
    except ValuesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    return 0
