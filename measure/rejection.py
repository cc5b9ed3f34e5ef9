"""Rejection figures in dB from an AC run: output over the one source that carries the AC."""

import math

import numpy as np

from measure import MeasureError, axis


def rejection_db(freq, ratio, at, floor_db=-200.0):
    """Return 20 log10 |ratio| at frequency `at`, held at floor_db where it lies lower.

    The differential output of a balanced stage on symmetric netlists follows the supply only by
    rounding, which gives minus infinity or a figure of no meaning; both read as the floor.
    """
    if not (math.isfinite(floor_db) and floor_db < 0):
        raise MeasureError(f"the floor must be a negative number of dB, got {floor_db}")
    freq = axis.frequency_axis(freq)
    magnitude = np.abs(axis.values_on(freq, ratio, "ratio"))
    floor = 10 ** (floor_db / 20)
    level = axis.log_interp(freq, np.maximum(magnitude, floor), at, "ratio")
    return max(20 * math.log10(level), floor_db)
