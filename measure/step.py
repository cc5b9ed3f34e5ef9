"""Settling time and slew rate of steps in a transient record.

Each step is taken between two levels: the mean over `span` just before its edge, and the mean
over the last `span` before its window ends. The settling band is a fraction of that measured
step, so the stage's own gain error does not count as unsettled.
"""

import math
from typing import NamedTuple

import numpy as np

from measure import MeasureError, axis, transient
from measure.worst import worst_case


class Levels(NamedTuple):
    initial: float
    final: float

    @property
    def step(self):
        return self.final - self.initial


def levels(time, signal, edge, stop, span):
    """Levels before edge and at the end of the window edge to stop."""
    time, signal = axis.time_record(time, signal, "signal")
    if not span > 0:
        raise MeasureError(f"the averaging span must be positive, got {span}")
    if not time[0] <= edge - span:
        raise MeasureError(f"edge at {edge:g} s leaves no {span:g} s of record before it")
    if not edge < stop - span:
        raise MeasureError(f"the window {edge:g} to {stop:g} s is no longer than the averaging span {span:g} s")
    found = Levels(transient.window_mean(time, signal, edge - span, edge),
                   transient.window_mean(time, signal, stop - span, stop))
    # a difference of rounding errors in the two means is no step
    if abs(found.step) <= 1e-9 * max(abs(found.initial), abs(found.final)):
        raise MeasureError(f"the signal does not step at {edge:g} s")
    return found


def window(time, signal, start, stop):
    """The record from start to stop, both ends interpolated onto it."""
    time, signal = axis.time_record(time, signal, "signal")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return grid, np.interp(grid, time, signal)


def settling_time(time, signal, edge, stop, fraction, span):
    """Time from edge until signal stays within fraction of the step of its final level.

    The signal must settle before the final level's own span begins, or the final level would be
    taken from a record that still moves.
    """
    if not 0 < fraction < 1:
        raise MeasureError(f"the settling fraction must lie between 0 and 1, got {fraction}")
    found = levels(time, signal, edge, stop, span)
    time, signal = window(time, signal, edge, stop)
    settled = transient.settling_time(time, signal - found.final, fraction * abs(found.step), stop)
    if settled > stop - span:
        raise MeasureError(f"the step at {edge:g} s settles at {settled:.6g} s, inside the final level's span; "
                           "lengthen the window")
    return settled - edge


def first_crossing(time, signal, level, start, rising):
    """First time at or after start where signal reaches level going the given way, interpolated."""
    after = np.nonzero(time >= start)[0]
    reached = signal[after] >= level if rising else signal[after] <= level
    hits = np.nonzero(reached)[0]
    if hits.size == 0:
        raise MeasureError(f"the signal never reaches {level:.6g} after {start:g} s")
    index = after[hits[0]]
    if hits[0] == 0:
        return float(time[index])
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def slew_rate(time, signal, edge, stop, span, low=0.2, high=0.8):
    """Mean rate of change between the first crossings of low and high of the step, in V/s, positive."""
    if not 0 <= low < high <= 1:
        raise MeasureError(f"slew levels must satisfy 0 <= low < high <= 1, got {low} and {high}")
    found = levels(time, signal, edge, stop, span)
    time, signal = window(time, signal, edge, stop)
    rising = found.step > 0
    start = first_crossing(time, signal, found.initial + low * found.step, edge, rising)
    end = first_crossing(time, signal, found.initial + high * found.step, start, rising)
    if not end > start:
        raise MeasureError(f"the step at {edge:g} s passes {low:g} and {high:g} of its height at one instant")
    return (high - low) * abs(found.step) / (end - start)


def worst_settling(time, signal, edges, stop_after, fraction, span):
    """Longest settling time over the steps at edges, each window ending stop_after later."""
    times = {f"{edge:.9e}": settling_time(time, signal, edge, edge + stop_after, fraction, span) for edge in edges}
    return worst_case(times, "max").value


def worst_slew(time, signal, edges, stop_after, span):
    """Least 20 to 80% slew rate over the steps at edges."""
    rates = {f"{edge:.9e}": slew_rate(time, signal, edge, edge + stop_after, span) for edge in edges}
    return worst_case(rates, "min").value


def check_edges(edges):
    edges = [float(edge) for edge in edges]
    if not edges:
        raise MeasureError("no edges given")
    if any(not math.isfinite(edge) for edge in edges) or sorted(edges) != edges or len(set(edges)) != len(edges):
        raise MeasureError(f"edges must be finite and strictly increasing, got {edges}")
    return edges
