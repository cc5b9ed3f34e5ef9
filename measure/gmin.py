"""Node voltages that move between two operating points, such as at two gmin values."""

from . import MeasureError


def node_voltages(voltages):
    """The node voltages of a `print all` report, its branch currents left out."""
    return {name: value for name, value in voltages.items() if "#branch" not in name}


def largest_shift(first, second):
    """(node, volts) of the largest move between two operating points of the same circuit."""
    first, second = node_voltages(first), node_voltages(second)
    if first.keys() != second.keys():
        missing = sorted(first.keys() ^ second.keys())
        raise MeasureError(f"the two operating points list different nodes, such as {missing[:3]}")
    if not first:
        raise MeasureError("the operating points hold no node voltage")
    node = max(sorted(first), key=lambda name: abs(first[name] - second[name]))
    return node, abs(first[node] - second[node])
