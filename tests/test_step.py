import math

import numpy as np
import pytest

from measure import MeasureError, step

TAU = 10e-9
EDGE = 100e-9
STOP = 600e-9
SPAN = 50e-9


def exponential_step(time, height=0.8, start=0.4, tau=TAU, edge=EDGE):
    """A first-order step from start by height at edge."""
    after = np.clip(time - edge, 0, None)
    return start + height * (1 - np.exp(-after / tau))


def ramp_step(time, height, rate, edge=EDGE):
    """A linear ramp at rate V/s from 0 up or down by height, starting at edge."""
    return np.sign(height) * np.clip((time - edge) * rate, 0, abs(height))


def grid():
    return np.linspace(0, 700e-9, 70001)


def test_exponential_settles_at_tau_ln_of_the_fraction():
    time = grid()
    signal = exponential_step(time)
    assert step.settling_time(time, signal, EDGE, STOP, 1e-3, SPAN) == pytest.approx(TAU * math.log(1e3), rel=1e-3)
    assert step.settling_time(time, signal, EDGE, STOP, 1e-4, SPAN) == pytest.approx(TAU * math.log(1e4), rel=1e-3)


def test_falling_step_settles_like_the_rising_one():
    time = grid()
    rising = step.settling_time(time, exponential_step(time), EDGE, STOP, 1e-4, SPAN)
    falling = step.settling_time(time, exponential_step(time, height=-0.8), EDGE, STOP, 1e-4, SPAN)
    assert falling == pytest.approx(rising, rel=1e-9)


def test_band_is_a_fraction_of_the_measured_step():
    time = grid()
    small = step.settling_time(time, exponential_step(time, height=0.4), EDGE, STOP, 1e-4, SPAN)
    large = step.settling_time(time, exponential_step(time, height=0.8), EDGE, STOP, 1e-4, SPAN)
    assert small == pytest.approx(large, rel=1e-6)


def test_late_ring_counts():
    time = grid()
    signal = exponential_step(time)
    signal[(time > 300e-9) & (time < 310e-9)] += 1e-3
    assert step.settling_time(time, signal, EDGE, STOP, 1e-4, SPAN) == pytest.approx(210e-9, abs=0.1e-9)


def test_levels_of_a_step():
    time = grid()
    found = step.levels(time, exponential_step(time, height=-0.8, start=0.4), EDGE, STOP, SPAN)
    assert found.initial == pytest.approx(0.4, abs=1e-12)
    assert found.final == pytest.approx(-0.4, abs=1e-12)
    assert found.step == pytest.approx(-0.8, abs=1e-12)


@pytest.mark.parametrize("height", [1.6, -1.6])
def test_slew_of_a_ramp(height):
    time = grid()
    rate = 60e6
    assert step.slew_rate(time, ramp_step(time, height, rate), EDGE, STOP, SPAN) == pytest.approx(rate, rel=1e-6)


def test_slew_of_an_exponential_between_20_and_80_percent():
    time = grid()
    expected = 0.6 * 0.8 / (TAU * math.log(0.8 / 0.2))
    assert step.slew_rate(time, exponential_step(time), EDGE, STOP, SPAN) == pytest.approx(expected, rel=1e-3)


def test_worst_settling_and_slew_in_either_order():
    time = np.linspace(0, 1300e-9, 130001)
    slow = exponential_step(time, tau=12e-9, edge=EDGE)
    fast = exponential_step(time, height=-0.8, start=1.2, tau=8e-9, edge=EDGE + 600e-9)
    signal = np.where(time < EDGE + 600e-9, slow, fast)
    edges = [EDGE, EDGE + 600e-9]
    longest = step.worst_settling(time, signal, edges, 500e-9, 1e-4, SPAN)
    assert longest == pytest.approx(12e-9 * math.log(1e4), rel=1e-3)
    assert step.worst_settling(time, signal, edges[::-1], 500e-9, 1e-4, SPAN) == longest
    least = step.worst_slew(time, signal, edges, 500e-9, SPAN)
    assert least == pytest.approx(0.48 / (12e-9 * math.log(4)), rel=1e-3)
    assert step.worst_slew(time, signal, edges[::-1], 500e-9, SPAN) == least


def test_unsettled_window_fails():
    time = grid()
    with pytest.raises(MeasureError, match="still outside|inside the final"):
        step.settling_time(time, exponential_step(time, tau=100e-9), EDGE, STOP, 1e-4, SPAN)


@pytest.mark.parametrize("edge, stop, span", [(10e-9, STOP, SPAN), (EDGE, EDGE + 40e-9, SPAN),
                                              (EDGE, 800e-9, SPAN), (EDGE, STOP, 0)])
def test_windows_that_cannot_hold_the_step_fail(edge, stop, span):
    time = grid()
    with pytest.raises(MeasureError):
        step.settling_time(time, exponential_step(time), edge, stop, 1e-4, span)


def test_flat_record_and_garbled_input_fail():
    time = grid()
    with pytest.raises(MeasureError, match="does not step"):
        step.settling_time(time, np.full(time.shape, 0.4), EDGE, STOP, 1e-4, SPAN)
    signal = exponential_step(time)
    signal[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        step.settling_time(time, signal, EDGE, STOP, 1e-4, SPAN)
    with pytest.raises(MeasureError, match="shape"):
        step.slew_rate(time, signal[:-1], EDGE, STOP, SPAN)
    with pytest.raises(MeasureError, match="fraction"):
        step.settling_time(time, exponential_step(time), EDGE, STOP, 2, SPAN)


def test_edges_must_increase():
    assert step.check_edges(["1e-6", 2e-6]) == [1e-6, 2e-6]
    for edges in ([], [2e-6, 1e-6], [1e-6, 1e-6], [float("nan")]):
        with pytest.raises(MeasureError):
            step.check_edges(edges)
