"""Reader for the text files that ngspice's wrdata command writes.

The deck must set wr_singlescale and wr_vecnames, so the file holds one header line of
vector names and then one row per point, with the scale (time or frequency) in the first
column. A complex vector takes two adjacent columns, real then imaginary, and its name is
printed in the header once for each of them, which is how we tell complex from real.
"""

import os

import numpy as np

from measure import MeasureError, finite_number


class Record(dict):
    """Vectors of one wrdata file by name, in file order, the scale first."""

    def __init__(self, path, scale_name, vectors):
        super().__init__(vectors)
        self.path = path
        self.scale_name = scale_name

    @property
    def scale(self):
        return self[self.scale_name]

    def vector(self, name):
        """Look a vector up by name, ignoring case as SPICE does."""
        if name in self:
            return self[name]
        for key in self:
            if key.lower() == name.lower():
                return self[key]
        raise MeasureError(f"{self.path}: no vector {name!r}, the file has {list(self)}")


def _columns(path, header_names, complex_data):
    """Map each header name to its column range, after checking the layout."""
    scale_name = header_names[0]
    layout = []
    index = 1
    while index < len(header_names):
        name = header_names[index]
        pair = index + 1 < len(header_names) and header_names[index + 1] == name
        if complex_data is None:
            is_complex = pair
        elif complex_data:
            if not pair:
                raise MeasureError(f"{path}: vector {name!r} has one column, complex data needs two")
            is_complex = True
        else:
            is_complex = False
        if name.lower() == scale_name.lower():
            raise MeasureError(
                f"{path}: the scale {scale_name!r} is repeated among the vectors, "
                "so the deck did not set wr_singlescale")
        width = 2 if is_complex else 1
        layout.append((name, index, width))
        index += width

    seen = set()
    for name, _, _ in layout:
        if name.lower() in seen:
            raise MeasureError(f"{path}: vector {name!r} appears more than once in the header")
        seen.add(name.lower())
    return scale_name, layout


def read(path, names=None, complex_data=None):
    """Read a wrdata file and return a Record of numpy arrays.

    complex_data is True when every vector must be complex, False when none may be, and
    None to take the pairing from the header. With names given, the Record holds the scale
    and exactly those vectors, under the spelling the caller used.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            lines = handle.read().splitlines()
        except UnicodeDecodeError as error:
            raise MeasureError(f"{path}: not a text file ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            raise MeasureError(f"{path}:{number}: blank line inside the record")

    header_names = lines[0].split()
    try:
        float(header_names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of vector names, so the deck did not set wr_vecnames")
    if len(header_names) < 2:
        raise MeasureError(f"{path}:1: header names a scale and no vector")

    scale_name, layout = _columns(path, header_names, complex_data)
    rows = list(enumerate(lines[1:], 2))
    if not rows:
        raise MeasureError(f"{path}: header line and no data rows")

    width = len(header_names)
    table = np.empty((len(rows), width))
    for row, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, the header has {width}")
        for column, field in enumerate(fields):
            table[row, column] = finite_number(field, f"{path}:{number}: {header_names[column]}")

    vectors = {scale_name: table[:, 0].copy()}
    for name, index, span in layout:
        if span == 2:
            values = np.empty(len(rows), dtype=complex)
            values.real = table[:, index]
            values.imag = table[:, index + 1]
            vectors[name] = values
        else:
            vectors[name] = table[:, index].copy()
    record = Record(path, scale_name, vectors)

    if names is None:
        return record
    chosen = {scale_name: record.scale}
    for name in names:
        chosen[name] = record.vector(name)
    return Record(path, scale_name, chosen)


def format_text(scale_name, scale, vectors):
    """Lay out vectors as ngspice 45 prints them, for generated test records."""
    columns = [np.asarray(scale, dtype=float)]
    header = [scale_name]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            columns += [values.real, values.imag]
            header += [name, name]
        else:
            columns.append(values.astype(float))
            header.append(name)

    lines = ["".join(f" {name:<15s}" for name in header)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"
