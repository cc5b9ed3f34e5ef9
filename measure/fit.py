"""Fits that turn block runs of fda_core into the parameters of its Verilog-A model.

Transfer functions are fitted as a ratio of polynomials in s by Sanathanan and Koerner's
iteration: each pass solves N(s) - H D(s) = 0 in least squares, weighted by 1/|H D_prev|,
so the error that is minimised tends to the relative error |N/D - H|/|H|. The roots of N
and D are then grouped into the sections that the model realises:

    differential   A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/(q wn) + (s/wn)^2))
    common mode    T(s) = t0 (1 + s/wz1)(1 + s/wz2) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)(1 + s/(q wn) + (s/wn)^2))

A frequency f of a pole or zero is positive in the left half plane. A negative zero
frequency is a right-half-plane zero, (1 - s/|w|).
"""

import math
from typing import NamedTuple

import numpy as np

from measure import MeasureError, axis


class Rational(NamedTuple):
    gain: float
    zeros: np.ndarray
    poles: np.ndarray

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        value = self.gain * np.ones_like(s)
        for zero in self.zeros:
            value = value * (1 - s / zero)
        for pole in self.poles:
            value = value / (1 - s / pole)
        return value


class DifferentialPath(NamedTuple):
    a0: float
    fp1: float
    fz: float
    fn: float
    qn: float


class CommonModeLoop(NamedTuple):
    t0: float
    fcp1: float
    fcp2: float
    fcz1: float
    fcp3: float
    fcz2: float
    fcn: float
    qc: float
    fcp4: float
    fcz3: float


class HalfPolynomial(NamedTuple):
    level: float
    linear: float
    second: float
    third: float


def rational_fit(freq, response, zeros, poles, band, iterations=40):
    """Fit response over band = (low, high) Hz with the given numbers of zeros and poles."""
    freq = axis.frequency_axis(freq)
    response = axis.values_on(freq, np.asarray(response, dtype=complex), "response")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 2 * (zeros + poles + 1):
        raise MeasureError(f"{inside.sum()} points between {band[0]:g} and {band[1]:g} Hz cannot fit {zeros} zeros and {poles} poles")
    if np.any(np.abs(response[inside]) == 0):
        raise MeasureError("the response is zero at some frequency of the fit band")
    freq, response = freq[inside], response[inside]

    # s scaled to the band's centre keeps the powers of s near one
    scale = 2 * np.pi * math.sqrt(band[0] * band[1])
    x = 2j * np.pi * freq / scale
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = [x ** k for k in range(zeros + 1)] + [-response * x ** k for k in range(1, poles + 1)]
        solution = _weighted_solve(columns, response, weight)
        denominator = _stable(np.concatenate([[1.0], solution[zeros + 1:]]))
        weight = 1 / np.abs(np.polyval(denominator[::-1], x) * response)

    # numerator again over the stable denominator
    known = np.polyval(denominator[::-1], x)
    numerator = _weighted_solve([x ** k for k in range(zeros + 1)], response * known, weight)
    if numerator[-1] == 0:
        raise MeasureError("the fit lost its highest power of s; fewer zeros would do")
    return Rational(float(numerator[0].real), np.roots(numerator[::-1]) * scale, np.roots(denominator[::-1]) * scale)


def _weighted_solve(columns, target, weight):
    matrix = np.array(columns).T * weight[:, None]
    target = target * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def _stable(denominator):
    """The denominator with each right-half-plane root mirrored into the left half plane.

    A root far outside the band can land on the wrong side while the fit inside the band is
    good; mirroring keeps its magnitude response and lets the next pass settle it.
    """
    if denominator[-1] == 0:
        raise MeasureError("the fit lost its highest power of s; fewer poles would do")
    roots = np.roots(denominator[::-1])
    roots = np.where(roots.real > 0, -roots.conj(), roots)
    # D(0) = 1: the product of (1 - x/root)
    product = np.poly1d([1.0])
    for root in roots:
        product = product * np.poly1d([-1 / root, 1.0])
    return np.real_if_close(product.coeffs[::-1], tol=1e6).real


def fit_error(fitted, freq, response, band):
    """Largest relative error of the fit inside band."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    response = np.asarray(response, dtype=complex)[inside]
    return float(np.max(np.abs(fitted.response(freq[inside]) / response - 1)))


def best_fit(freq, response, zeros, poles, sections, tops, low, judged):
    """The fit, over the bands from low to each of tops, that sections accepts and that is
    closest to the response over the judged band. Returns (fitted, sections(fitted), error).

    One band alone can leave the iteration in a local solution with a pole too many in the
    wrong place, so a few upper edges are tried and the best kept.
    """
    best, reasons = None, []
    for top in tops:
        try:
            fitted = rational_fit(freq, response, zeros, poles, (low, top))
            grouped = sections(fitted)
        except MeasureError as error:
            reasons.append(f"to {top:g} Hz: {error}")
            continue
        error = fit_error(fitted, freq, response, judged)
        if best is None or error < best[2]:
            best = (fitted, grouped, error)
    if best is None:
        raise MeasureError("no band gave a fit of the sections: " + "; ".join(reasons))
    return best


def differential_path(fitted):
    """Group one zero and three poles into the differential path's sections."""
    if fitted.zeros.size != 1 or fitted.poles.size != 3:
        raise MeasureError(f"the differential path takes one zero and three poles, the fit has {fitted.zeros.size} and {fitted.poles.size}")
    if fitted.gain <= 0:
        raise MeasureError(f"the differential gain is {fitted.gain:.4g}, not positive; the outputs or inputs are swapped")
    dominant, pair = _dominant(fitted.poles)
    natural, quality = _pair(pair)
    return DifferentialPath(fitted.gain, dominant, _zero(fitted.zeros[0]), natural, quality)


def common_mode_loop(fitted):
    """Group the CM loop's roots into sections: a dominant pole, two or three pole-zero doublets
    and a high-frequency pair. With two doublets the third is returned as a pole and a zero at the
    same frequency, the pair's, which cancel."""
    doublets = fitted.zeros.size
    if doublets not in (2, 3) or fitted.poles.size != doublets + 3:
        raise MeasureError(f"the CM loop takes two or three zeros and three poles more, the fit has "
                           f"{fitted.zeros.size} and {fitted.poles.size}")
    if fitted.gain <= 0:
        raise MeasureError(f"the CM loop gain is {fitted.gain:.4g} at DC, not positive, so the loop is not negative feedback")
    dominant, rest = _dominant(fitted.poles)

    # A complex pair is the high-frequency pair, and the others each close a doublet with a
    # zero. With all real, the highest two make the pair.
    complex_roots = np.abs(rest.imag) > 1e-6 * np.abs(rest)
    if complex_roots.sum() == 2:
        pair, middle = rest[complex_roots], rest[~complex_roots].real
    elif complex_roots.sum() == 0:
        rest = rest[np.argsort(np.abs(rest))]
        middle, pair = rest[:doublets].real, rest[doublets:]
    else:
        raise MeasureError(f"the CM loop has more than one complex pair: {_hertz(rest)}")
    natural, quality = _pair(pair)
    zeros = sorted((_zero(zero) for zero in fitted.zeros), key=abs)
    middle = sorted(-middle / (2 * np.pi))
    third = (middle[2], zeros[2]) if doublets == 3 else (natural, natural)
    return CommonModeLoop(fitted.gain, dominant, middle[0], zeros[0], middle[1], zeros[1], natural, quality, *third)


def best_order(freq, response, orders, sections, tops, low, judged):
    """best_fit over each (zeros, poles) in orders, and the closest of them; an order that no
    band fits is passed over, and if none fits the reasons of all are raised."""
    best, reasons = None, []
    for zeros, poles in orders:
        try:
            found = best_fit(freq, response, zeros, poles, sections, tops, low, judged)
        except MeasureError as error:
            reasons.append(f"{zeros} zeros and {poles} poles: {error}")
            continue
        if best is None or found[2] < best[2]:
            best = found
    if best is None:
        raise MeasureError("; ".join(reasons))
    return best


def _dominant(poles):
    order = np.argsort(np.abs(poles))
    dominant = poles[order[0]]
    if abs(dominant.imag) > 1e-6 * abs(dominant):
        raise MeasureError(f"the lowest pole is complex: {_hertz([dominant])}")
    return float(-dominant.real / (2 * np.pi)), poles[order[1:]]


def _pair(poles):
    """Natural frequency in Hz and quality factor of two poles, complex or real."""
    first, second = poles
    natural = math.sqrt(abs(first * second))
    damping = -(first + second).real
    if natural == 0 or damping <= 0:
        raise MeasureError(f"the pole pair {_hertz(poles)} is not damped")
    return natural / (2 * np.pi), natural / damping


def _zero(zero):
    if abs(zero.imag) > 1e-6 * abs(zero):
        raise MeasureError(f"a zero is complex: {_hertz([zero])}")
    return float(-zero.real / (2 * np.pi))


def _hertz(roots):
    return ", ".join(f"{root / (2 * np.pi):.4g} Hz" for root in roots)


def half_polynomial(signal, output):
    """Fit output = c0 + c1 u + c2 u^2 + c3 u^3 to one half's DC transfer, u its own signal."""
    signal = np.asarray(signal, dtype=float)
    output = np.asarray(output, dtype=float)
    if signal.shape != output.shape or signal.size < 5:
        raise MeasureError(f"a half's transfer needs at least five points of equal shape, got {signal.shape} and {output.shape}")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(output))):
        raise MeasureError("a half's transfer holds a value that is not finite")
    if signal.min() >= 0 or signal.max() <= 0:
        raise MeasureError("a half's transfer must sweep both sides of zero")
    matrix = np.array([np.ones_like(signal), signal, signal ** 2, signal ** 3]).T
    (level, linear, second, third), *_ = np.linalg.lstsq(matrix, output, rcond=None)
    if linear <= 0:
        raise MeasureError(f"a half's linear term is {linear:.4g}, not positive")
    return HalfPolynomial(float(level), float(linear), float(second), float(third))


def normalised(half):
    """Second and third order of a half with its linear term taken as one."""
    return half.second / half.linear ** 2, half.third / half.linear ** 3


def monotonic(second, third, reach):
    """Whether u + second u^2 + third u^3 rises over |u| <= reach."""
    # the slope 1 + 2 second u + 3 third u^2 is least at an end or at its vertex
    points = [-reach, reach]
    if third != 0 and abs(second / (3 * third)) <= reach:
        points.append(-second / (3 * third))
    return all(1 + 2 * second * u + 3 * third * u * u > 0 for u in points)


def input_offset(output, vid):
    """Input offset: the differential input at zero differential output, from a DC transfer."""
    output = np.asarray(output, dtype=float)
    vid = np.asarray(vid, dtype=float)
    if output.shape != vid.shape or output.size < 4:
        raise MeasureError("the DC transfer needs at least four points of equal shape")
    if output.min() >= 0 or output.max() <= 0:
        raise MeasureError("the DC transfer must sweep the output both sides of zero")
    coefficients = np.polyfit(output, vid, 3)
    return float(coefficients[-1]), float(1 / coefficients[-2])


def slew_range(vid, current):
    """Linear range vlin = plateau / slope of a pair's differential output current."""
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if vid.shape != current.shape or vid.size < 5:
        raise MeasureError("the stage-1 sweep needs at least five points of equal shape")
    order = np.argsort(vid)
    vid, current = vid[order], current[order]
    centre = np.argmin(np.abs(vid))
    if centre == 0 or centre == vid.size - 1:
        raise MeasureError("the stage-1 sweep must reach both sides of zero")
    slope = (current[centre + 1] - current[centre - 1]) / (vid[centre + 1] - vid[centre - 1])
    plateau = (current[-1] - current[0]) / 2
    if slope <= 0 or plateau <= 0:
        raise MeasureError(f"the stage-1 current has slope {slope:.4g} and plateau {plateau:.4g}, both must be positive")
    # the ends must have flattened, or the plateau is not the tail current
    end_slope = max(abs(current[1] - current[0]) / (vid[1] - vid[0]), abs(current[-1] - current[-2]) / (vid[-1] - vid[-2]))
    if end_slope > 0.05 * slope:
        raise MeasureError("the stage-1 current still rises at the ends of the sweep, so it never reaches the tail current")
    return float(plateau / slope)


def capacitance(freq, current, voltage, band):
    """Median of Im(I/V)/(2 pi f) over band, in F."""
    freq, ratio = _ratio_in_band(freq, current, voltage, band, "current", "pin voltage")
    return float(np.median(ratio.imag / (2 * np.pi * freq)))


def low_band_ratio(freq, numerator, denominator, band):
    """Median of the real part of numerator/denominator over band, for the flat cross-gains."""
    _, ratio = _ratio_in_band(freq, numerator, denominator, band, "numerator", "denominator")
    return float(np.median(ratio.real))


def _ratio_in_band(freq, numerator, denominator, band, top, bottom):
    """The frequencies inside band and numerator/denominator there."""
    freq = axis.frequency_axis(freq)
    numerator = axis.values_on(freq, np.asarray(numerator, dtype=complex), top)
    denominator = axis.values_on(freq, np.asarray(denominator, dtype=complex), bottom)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise MeasureError(f"no point of the sweep lies between {band[0]:g} and {band[1]:g} Hz")
    if np.any(denominator[inside] == 0):
        raise MeasureError(f"the {bottom} is zero between {band[0]:g} and {band[1]:g} Hz")
    return freq[inside], numerator[inside] / denominator[inside]
