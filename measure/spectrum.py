"""Harmonic distortion of a differential sine from a transient record.

The last whole periods of the record are resampled by linear interpolation onto a uniform
grid of 2^k points, because ngspice time steps are not uniform. The grid spans an exact
number of periods, so every harmonic falls on an FFT bin and no window is applied. We report
the fundamental as a peak amplitude and HD2 and HD3 in dB relative to it.
"""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

from measure import MeasureError, axis, cli, transient, wrdata


class Distortion(NamedTuple):
    fundamental_v: float
    hd2_dbc: float
    hd3_dbc: float
    points: int
    floor_dbc: float


def _decibels(harmonic, fundamental, order):
    if harmonic == 0:
        raise MeasureError(f"harmonic {order} is exactly zero and has no level in dBc")
    return 20 * math.log10(harmonic / fundamental)


def distortion(time, signal, f0, periods, points=None, floor_dbc=-80.0):
    """Return a Distortion for the last `periods` periods of f0 in the record.

    points is the FFT length, a power of two. By default it is the smallest power of two that
    is at least the number of samples in the window and at least 64 per period. floor_dbc is
    the highest interpolation error we accept, estimated from the largest time step.
    """
    time, signal = axis.time_record(time, signal, "transient signal")
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"fundamental frequency must be positive, got {f0}")

    # analysis window
    start, _ = transient.last_periods(time, f0, periods)
    periods = int(periods)
    span = periods / f0
    steps = np.diff(time)[time[1:] > start]
    inside = int(np.count_nonzero(time >= start))

    # linear interpolation error of a sine is (w h)^2 / 8 at most
    floor = 20 * math.log10((2 * math.pi * f0 * steps.max()) ** 2 / 8)
    if floor > floor_dbc:
        raise MeasureError(
            f"largest time step {steps.max():.3g} s gives an interpolation floor of {floor:.1f} dBc, "
            f"above {floor_dbc:.1f} dBc; lower the transient maximum step")

    if points is None:
        points = 1 << max(inside - 1, 64 * periods - 1).bit_length()
    if points < 1 or points & (points - 1):
        raise MeasureError(f"FFT length must be a power of two, got {points}")
    if points <= 2 * 3 * periods:
        raise MeasureError(f"FFT length {points} cannot hold the third harmonic of {periods} periods")

    # coherent FFT
    grid = start + span * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / points
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError(f"the record has no component at {f0:g} Hz")
    strongest = 1 + int(np.argmax(spectrum[1:]))
    if strongest != periods:
        raise MeasureError(
            f"the strongest component is at {strongest * f0 / periods:.6g} Hz, not at f0 = {f0:g} Hz")

    return Distortion(
        fundamental_v=float(fundamental),
        hd2_dbc=_decibels(spectrum[2 * periods], fundamental, 2),
        hd3_dbc=_decibels(spectrum[3 * periods], fundamental, 3),
        points=points,
        floor_dbc=floor,
    )


class Spur(NamedTuple):
    sfdr_db: float
    spur_hz: float
    fundamental_v: float


def spurious_free_range(time, signal, f0, periods, points=None, floor_dbc=-80.0):
    """Return a Spur: the fundamental over the largest other component, DC left out.

    The window, grid and checks are those of distortion(), and every bin of the grid up to its
    Nyquist frequency is searched, harmonics and spurs that fall between them alike.
    """
    checked = distortion(time, signal, f0, periods, points, floor_dbc)
    time, signal = axis.time_record(time, signal, "transient signal")
    start, _ = transient.last_periods(time, f0, periods)
    periods = int(periods)

    # same coherent grid as distortion()
    grid = start + periods / f0 * np.arange(checked.points) / checked.points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / checked.points
    spectrum[-1] /= 2

    others = spectrum.copy()
    others[[0, periods]] = 0
    spur = int(np.argmax(others))
    if others[spur] == 0:
        raise MeasureError("the record has no component besides the fundamental and DC, so no spur to rate")
    return Spur(
        sfdr_db=20 * math.log10(spectrum[periods] / others[spur]),
        spur_hz=spur * f0 / periods,
        fundamental_v=float(spectrum[periods]),
    )


def _main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of a transient run")
    parser.add_argument("--f0", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end to analyse")
    parser.add_argument("--vector", required=True, help="differential output, or its positive side")
    parser.add_argument("--minus", help="negative side, subtracted from --vector")
    args = parser.parse_args(argv)

    names = [args.vector] + ([args.minus] if args.minus else [])
    record = wrdata.read(args.file, names, complex_data=False)
    signal = record[args.vector] - (record[args.minus] if args.minus else 0)
    result = distortion(record.scale, signal, args.f0, args.periods)
    cli.report({"hd3_dbc": result.hd3_dbc, "hd2_dbc": result.hd2_dbc, "fundamental_v": result.fundamental_v})


def main(argv=None):
    return cli.run(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
