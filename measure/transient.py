"""Settling time and window averages from a transient record."""

import numpy as np

from measure import MeasureError, axis


def settling_time(time, error, band, end):
    """Return the time after which |error| stays within band, up to `end`.

    The crossing into the band is interpolated linearly. A record that is still outside the
    band at `end`, or that starts inside it and never leaves, has no settling time.
    """
    time, error = axis.time_record(time, error, "error")
    if not band > 0:
        raise MeasureError(f"the band must be positive, got {band}")
    if not time[0] < end <= time[-1]:
        raise MeasureError(f"window end {end:g} s is outside the record {time[0]:g} to {time[-1]:g} s")

    inside = time <= end
    time, error = time[inside], np.abs(error[inside])
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        raise MeasureError("the error never leaves the band, so the record shows no settling")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"the error is {error[-1]:.4g} at {time[-1]:.4g} s, still outside the band of {band:g}")

    # interpolate the last entry into the band
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def window_mean(time, values, start, stop):
    """Return the time average of values over [start, stop], trapezoidal."""
    time, values = axis.time_record(time, values, "values")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def window_extremes(time, values, start, stop):
    """Return (least, greatest) of values over [start, stop], the window ends interpolated."""
    time, values = axis.time_record(time, values, "values")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    samples = np.concatenate([inside, ends])
    return float(samples.min()), float(samples.max())


def peak_to_peak(time, values, start, stop):
    least, greatest = window_extremes(time, values, start, stop)
    return greatest - least


def largest_excursion(time, values, start, stop):
    """Return the value of largest magnitude over [start, stop], with its sign; the lower on a tie."""
    least, greatest = window_extremes(time, values, start, stop)
    return greatest if abs(greatest) > abs(least) else least


def last_periods(time, frequency, periods):
    """Return the window (start, stop) of the last whole periods of frequency in the record."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"a transient record needs at least two points, got shape {time.shape}")
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods}")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"record is {time[-1] - time[0]:.6g} s long, {periods} periods of {frequency:g} Hz need {span:.6g} s")
    return max(start, time[0]), float(time[-1])


def recovery_time(time, signal, release, band, final_span):
    """Return the time from `release` until signal stays within band of its final value.

    The final value is the mean over the last final_span seconds of the record, and the signal
    must have settled before that window starts, or the final value would be its own reference.
    """
    time, signal = axis.time_record(time, signal, "signal")
    if not time[0] <= release < time[-1] - final_span:
        raise MeasureError(f"release at {release:g} s leaves no record before the final {final_span:g} s")
    final = window_mean(time, signal, time[-1] - final_span, time[-1])
    after = time >= release
    settled = settling_time(time[after], signal[after] - final, band, time[-1])
    if settled > time[-1] - final_span:
        raise MeasureError(f"the signal settles at {settled:.4g} s, inside the final window; lengthen the record")
    return settled - release
