"""Settling, output levels and common-mode excursion of the stage across gain changes.

Each change is watched from its pin change until the next change or the end of the record. With
a steady input a change moves the output from one level to another, and we call it settled once
it stays within a fraction of its new level, the mean over the last span of the window.
"""

from typing import NamedTuple

import numpy as np

from measure import MeasureError, axis, step, transient


class Window(NamedTuple):
    change: float
    stop: float


class ChangeFigures(NamedTuple):
    settling: float
    low: float
    high: float
    cm_deviation: float


def windows(time, changes, span):
    """Each change's window, from its pin change to the next change or the record's end."""
    changes = step.check_edges(changes)
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasureError(f"a transient record needs a finite time axis of at least two points, got shape {time.shape}")
    if not span > 0:
        raise MeasureError(f"the averaging span must be positive, got {span}")
    if changes[0] - span < time[0]:
        raise MeasureError(f"the change at {changes[0]:g} s leaves no {span:g} s of record before it")

    stops = changes[1:] + [float(time[-1])]
    found = []
    for change, stop in zip(changes, stops):
        if not change + span < stop:
            raise MeasureError(f"the window {change:g} to {stop:g} s is no longer than the averaging span {span:g} s")
        found.append(Window(change, stop))
    return found


def settling_time(time, vout, change, stop, fraction, span):
    """Time from change until vout stays within fraction of its new level, the mean over the last span to stop."""
    if not 0 < fraction < 1:
        raise MeasureError(f"the settling fraction must lie between 0 and 1, got {fraction}")
    found = step.levels(time, vout, change, stop, span)
    # a level lost in the rounding of the old one is zero
    if not abs(found.final) > 1e-9 * abs(found.initial):
        raise MeasureError(f"the output settles to 0 V after the change at {change:g} s, so it has no band")
    band = fraction * abs(found.final)
    if abs(found.step) <= band:
        raise MeasureError(f"the output moves from {found.initial:.6g} to {found.final:.6g} V at {change:g} s, "
                           f"inside its own band of {band:.3g} V, so the gain did not change")

    grid, values = step.window(time, vout, change, stop)
    settled = transient.settling_time(grid, values - found.final, band, stop)
    if settled > stop - span:
        raise MeasureError(f"the change at {change:g} s settles at {settled:.6g} s, inside the new level's span; "
                           "lengthen the window")
    return settled - change


def cm_deviation(time, cm, vocm, change, stop):
    """Largest |cm - vocm| from change to stop."""
    time, cm = axis.time_record(time, cm, "common mode")
    _, vocm = axis.time_record(time, vocm, "vocm")
    least, greatest = transient.window_extremes(time, cm - vocm, change, stop)
    return max(abs(least), abs(greatest))


def each_change(time, vout, outputs, cm, vocm, changes, fraction, span):
    """ChangeFigures of every change: settling, the lowest and highest of all outputs, and the CM deviation."""
    if not outputs:
        raise MeasureError("no single-ended outputs given")
    found = []
    for window in windows(time, changes, span):
        extremes = [transient.window_extremes(time, output, *window) for output in outputs]
        found.append(ChangeFigures(
            settling_time(time, vout, *window, fraction, span),
            min(low for low, _ in extremes),
            max(high for _, high in extremes),
            cm_deviation(time, cm, vocm, *window),
        ))
    return found
