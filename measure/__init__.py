"""Measurement arithmetic for the fda testbenches: reads ngspice wrdata output and reduces it to figures."""

import math


class MeasureError(Exception):
    """A record or an argument that cannot give a trustworthy figure."""


def finite_number(text, where):
    """The number in text; anything else, or an infinity or NaN, is an error that names where."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where} is {text}, which is not finite")
    return value
