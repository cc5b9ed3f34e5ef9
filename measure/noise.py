"""Output noise density referred back to the source through the closed-loop gain."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, axis, cli, wrdata


def source_density(noise_freq, onoise, gain_freq, gain, at=1e6):
    """Return en = onoise / |H| at `at` Hz, in nV/rtHz.

    onoise is the output density in V/rtHz over noise_freq, and gain is the source-to-output
    differential gain over gain_freq. The two sweeps may differ, each is interpolated log-log.
    """
    noise_freq = axis.frequency_axis(noise_freq)
    onoise = axis.values_on(noise_freq, onoise, "output noise")
    if np.iscomplexobj(onoise):
        raise MeasureError("output noise density must be real")
    output = axis.log_interp(noise_freq, onoise, at, "output noise")

    gain_freq = axis.frequency_axis(gain_freq)
    magnitude = np.abs(axis.values_on(gain_freq, gain, "gain"))
    return output / axis.log_interp(gain_freq, magnitude, at, "gain") * 1e9


BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0

# taps of the feedback string: units from the source, the source's 50 Ohm included, of 45
STRING_UNITS = 45
TAP_UNITS = {2: 15, 4: 9, 8: 5}


def input_ohm(string_ohm, code):
    """Rin at a gain code, the source's 50 Ohm included, from one side's string (source pin to output)."""
    if code not in TAP_UNITS:
        raise MeasureError(f"gain code {code} is not one of {sorted(TAP_UNITS)}")
    return (string_ohm + SOURCE_OHM) * TAP_UNITS[code] / STRING_UNITS


def resistor_floor(string_ohm, code, kelvin):
    """Return the feedback string's noise referred to the source, nV/rtHz: 4kT (2 Rin + 2 Rback / G^2).

    string_ohm is one side's string from source pin to output, code the gain code (2, 4 or 8).
    """
    rin = input_ohm(string_ohm, code)
    if string_ohm <= 0 or kelvin <= 0:
        raise MeasureError("string resistance and temperature must be positive")
    rback = string_ohm + SOURCE_OHM - rin
    gain = rback / rin
    return math.sqrt(4 * BOLTZMANN * kelvin * (2 * rin + 2 * rback / gain**2)) * 1e9


def _main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise", description=__doc__.splitlines()[0])
    parser.add_argument("--noise-run", required=True, help="wrdata file of the .noise spectrum")
    parser.add_argument("--onoise", default="onoise_spectrum", help="output density vector, V/rtHz")
    parser.add_argument("--gain-run", required=True, help="wrdata file of the AC run")
    parser.add_argument("--gain", required=True, help="complex gain vector, output over source")
    parser.add_argument("--at", type=float, default=1e6, help="frequency in Hz")
    parser.add_argument("--string-run", help="wrdata file with string_ohm and code, for the resistor floor")
    args = parser.parse_args(argv)

    noise = wrdata.read(args.noise_run, [args.onoise], complex_data=False)
    response = wrdata.read(args.gain_run, [args.gain], complex_data=True)
    density = source_density(noise.scale, noise[args.onoise], response.scale, response[args.gain], args.at)
    figures = {"en_nv": density}
    if args.string_run:
        string = wrdata.read(args.string_run, ["string_ohm", "code"], complex_data=False)
        kelvin = float(cli.environment("SIGNOFF_TEMP")) + 273.15
        figures["floor_nv"] = resistor_floor(float(string["string_ohm"][0]), int(round(string["code"][0])), kelvin)
    cli.report(figures)


def main(argv=None):
    return cli.run(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
