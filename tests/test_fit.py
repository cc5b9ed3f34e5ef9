import math

import numpy as np
import pytest

from measure import MeasureError, fit

BAND = (1e3, 200e6)


def sweep(start=100, stop=1e9, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * per_decade)) + 1)


def first_order(freq, pole, zero=None):
    s = 1j * freq
    numerator = 1 + s / zero if zero else 1
    return numerator / (1 + s / pole)


def pair(freq, natural, quality):
    s = 1j * freq / natural
    return 1 / (1 + s / quality + s * s)


def differential(freq, a0=900.0, fp1=150e3, fz=110e6, fn=180e6, qn=0.7):
    return a0 * first_order(freq, fp1) * (1 + 1j * freq / fz) * pair(freq, fn, qn)


def common_mode(freq, t0=1300.0, fcp1=30e3, fcp2=1.4e6, fcz1=2.4e6, fcp3=13e6, fcz2=21e6, fcn=210e6, qc=0.72):
    return (t0 * first_order(freq, fcp1) * first_order(freq, fcp2, fcz1) * first_order(freq, fcp3, fcz2)
            * pair(freq, fcn, qc))


def test_differential_path_is_recovered():
    freq = sweep()
    fitted = fit.rational_fit(freq, differential(freq), 1, 3, BAND)
    path = fit.differential_path(fitted)
    expected = fit.DifferentialPath(900.0, 150e3, 110e6, 180e6, 0.7)
    for name, value in path._asdict().items():
        assert value == pytest.approx(getattr(expected, name), rel=1e-4), name
    assert fit.fit_error(fitted, freq, differential(freq), BAND) < 1e-6


def test_right_half_plane_zero_reads_negative():
    freq = sweep()
    response = differential(freq, fz=-300e6)
    path = fit.differential_path(fit.rational_fit(freq, response, 1, 3, BAND))
    assert path.fz == pytest.approx(-300e6, rel=1e-3)


def test_real_pole_pair_gives_its_quality():
    freq = sweep()
    # 100 and 400 MHz: natural 200 MHz, quality 200/500
    response = 900 * first_order(freq, 150e3) * (1 + 1j * freq / 110e6) * first_order(freq, 100e6) * first_order(freq, 400e6)
    path = fit.differential_path(fit.rational_fit(freq, response, 1, 3, BAND))
    assert path.fn == pytest.approx(200e6, rel=1e-4)
    assert path.qn == pytest.approx(0.4, rel=1e-4)


def assert_loop(loop, expected):
    for name, value in loop._asdict().items():
        assert value == pytest.approx(getattr(expected, name), rel=1e-3), name


def test_common_mode_loop_is_recovered_in_section_order():
    freq = sweep()
    loop = fit.common_mode_loop(fit.rational_fit(freq, common_mode(freq), 2, 5, BAND))
    # the third doublet of a two-doublet fit cancels at the high-frequency pair
    assert_loop(loop, fit.CommonModeLoop(1300.0, 30e3, 1.4e6, 2.4e6, 13e6, 21e6, 210e6, 0.72, 210e6, 210e6))


def three_doublets(freq):
    return common_mode(freq) * first_order(freq, 260e6, 72e6)


def test_third_doublet_is_recovered_above_the_other_two():
    freq = sweep()
    loop = fit.common_mode_loop(fit.rational_fit(freq, three_doublets(freq), 3, 6, BAND))
    assert_loop(loop, fit.CommonModeLoop(1300.0, 30e3, 1.4e6, 2.4e6, 13e6, 21e6, 210e6, 0.72, 260e6, 72e6))


def test_best_order_takes_three_doublets_where_two_fall_short():
    freq = sweep()
    response = three_doublets(freq)
    fitted, loop, error = fit.best_order(freq, response, ((2, 5), (3, 6)), fit.common_mode_loop, (BAND[1],), BAND[0],
                                         BAND)
    assert fitted.zeros.size == 3
    assert error < 1e-3
    assert loop.fcz3 == pytest.approx(72e6, rel=1e-3)
    # and two where two are enough, whichever order comes first
    plain = common_mode(freq)
    for orders in (((2, 5), (3, 6)), ((3, 6), (2, 5))):
        _, _, error = fit.best_order(freq, plain, orders, fit.common_mode_loop, (BAND[1],), BAND[0], BAND)
        assert error < 1e-3


def test_best_order_with_no_order_that_fits_raises():
    freq = sweep()
    with pytest.raises(MeasureError, match="1 zeros and 3 poles"):
        fit.best_order(freq, common_mode(freq), ((1, 3),), fit.common_mode_loop, (BAND[1],), BAND[0], BAND)


def test_doubled_response_doubles_the_gain_alone():
    freq = sweep()
    path = fit.differential_path(fit.rational_fit(freq, 2 * differential(freq), 1, 3, BAND))
    assert path.a0 == pytest.approx(1800.0, rel=1e-4)
    assert path.fp1 == pytest.approx(150e3, rel=1e-4)


def test_pole_in_hertz_not_radians():
    freq = sweep()
    path = fit.differential_path(fit.rational_fit(freq, differential(freq, fp1=1e5), 1, 3, BAND))
    assert path.fp1 == pytest.approx(1e5, rel=1e-4)


def test_negated_differential_gain_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="not positive"):
        fit.differential_path(fit.rational_fit(freq, -differential(freq), 1, 3, BAND))


def test_negated_common_mode_loop_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="not negative feedback"):
        fit.common_mode_loop(fit.rational_fit(freq, -common_mode(freq), 2, 5, BAND))


def test_unstable_pole_is_not_fitted():
    # the fit keeps its poles stable, so an unstable response leaves a large error
    freq = sweep()
    response = 900 / (1 - 1j * freq / 150e3) * (1 + 1j * freq / 110e6) * pair(freq, 180e6, 0.7)
    fitted = fit.rational_fit(freq, response, 1, 3, BAND)
    assert np.all(fitted.poles.real < 0)
    assert fit.fit_error(fitted, freq, response, BAND) > 0.5


def test_common_mode_loop_with_real_pair():
    freq = sweep()
    response = (1300 * first_order(freq, 30e3) * first_order(freq, 1.4e6, 2.4e6) * first_order(freq, 13e6, 21e6)
                * first_order(freq, 150e6) * first_order(freq, 300e6))
    loop = fit.common_mode_loop(fit.rational_fit(freq, response, 2, 5, BAND))
    assert loop.fcn == pytest.approx(math.sqrt(150e6 * 300e6), rel=1e-3)
    assert loop.fcp2 == pytest.approx(1.4e6, rel=1e-3)
    assert loop.fcz2 == pytest.approx(21e6, rel=1e-3)


def test_best_fit_reports_every_band_when_none_fits():
    freq = sweep()
    with pytest.raises(MeasureError, match="to 1e.08 Hz.*to 2e.08 Hz"):
        fit.best_fit(freq, -differential(freq), 1, 3, fit.differential_path, (100e6, 200e6), 1e3, (1e3, 100e6))


def test_wrong_section_count_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="one zero and three poles"):
        fit.differential_path(fit.rational_fit(freq, differential(freq), 2, 3, BAND))


def test_garbled_response_fails():
    freq = sweep()
    response = differential(freq)
    response[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.rational_fit(freq, response, 1, 3, BAND)


def test_too_few_points_in_band_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="cannot fit"):
        fit.rational_fit(freq, differential(freq), 1, 3, (1e3, 2e3))


def test_half_polynomial_is_recovered():
    signal = np.linspace(-0.25, 0.25, 11)
    output = 0.8964 + 1.002 * signal - 0.03 * signal ** 2 - 0.11 * signal ** 3
    half = fit.half_polynomial(signal, output)
    assert half.level == pytest.approx(0.8964, rel=1e-9)
    assert half.linear == pytest.approx(1.002, rel=1e-9)
    assert half.second == pytest.approx(-0.03, rel=1e-6)
    assert half.third == pytest.approx(-0.11, rel=1e-6)
    second, third = fit.normalised(half)
    assert second == pytest.approx(-0.03 / 1.002 ** 2)
    assert third == pytest.approx(-0.11 / 1.002 ** 3)


def test_half_with_swapped_signal_fails():
    signal = np.linspace(-0.25, 0.25, 11)
    with pytest.raises(MeasureError, match="linear term"):
        fit.half_polynomial(-signal, signal + 0.1 * signal ** 3)


def test_half_needs_both_sides_and_finite_values():
    signal = np.linspace(0.0, 0.25, 11)
    with pytest.raises(MeasureError, match="both sides"):
        fit.half_polynomial(signal, signal)
    signal = np.linspace(-0.25, 0.25, 11)
    output = signal.copy()
    output[3] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        fit.half_polynomial(signal, output)


@pytest.mark.parametrize("second, third, reach, rises", [
    (0.0, 0.04, 2.8, True),
    (0.0, -0.2, 1.0, True),
    (0.0, -0.2, 1.4, False),
    (0.6, 0.0, 0.8, True),
    (0.6, 0.0, 0.9, False),
    (-0.6, 0.0, 0.9, False),
    (0.3, 0.1, 3.0, True),
])
def test_monotonic(second, third, reach, rises):
    assert fit.monotonic(second, third, reach) is rises


def test_input_offset_and_gain():
    output = np.linspace(-0.5, 0.5, 11)
    vid = 1.5e-3 + output / 900 + 4e-5 * output ** 3
    offset, gain = fit.input_offset(output, vid)
    assert offset == pytest.approx(1.5e-3, rel=1e-6)
    assert gain == pytest.approx(900, rel=1e-6)


def test_input_offset_sign_follows_the_record():
    output = np.linspace(-0.5, 0.5, 11)
    offset, _ = fit.input_offset(output, -1.5e-3 + output / 900)
    assert offset == pytest.approx(-1.5e-3, rel=1e-6)


def test_slew_range_of_a_tanh_pair():
    vid = np.linspace(-0.6, 0.6, 1201)
    current = 360e-6 * np.tanh(vid / 0.083)
    assert fit.slew_range(vid, current) == pytest.approx(0.083, rel=1e-3)
    # either sweep direction
    assert fit.slew_range(vid[::-1], current[::-1]) == pytest.approx(0.083, rel=1e-3)


def test_slew_range_of_a_reversed_pair_fails():
    vid = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(MeasureError, match="positive"):
        fit.slew_range(vid, -360e-6 * np.tanh(vid / 0.083))


def test_slew_range_needs_the_plateau():
    vid = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(MeasureError, match="tail current"):
        fit.slew_range(vid, 360e-6 * np.tanh(vid / 0.083))


def test_capacitance_in_band():
    freq = sweep()
    voltage = 0.5 * np.ones(freq.size, dtype=complex)
    current = 2j * np.pi * freq * 3.1e-12 * voltage
    assert fit.capacitance(freq, current, voltage, (5e6, 50e6)) == pytest.approx(3.1e-12, rel=1e-9)
    assert fit.capacitance(freq, -current, voltage, (5e6, 50e6)) == pytest.approx(-3.1e-12, rel=1e-9)


def test_capacitance_outside_sweep_fails():
    freq = sweep(stop=1e6)
    voltage = np.ones(freq.size, dtype=complex)
    with pytest.raises(MeasureError, match="no point"):
        fit.capacitance(freq, 1j * voltage, voltage, (5e6, 50e6))


def test_low_band_ratio():
    freq = sweep()
    denominator = differential(freq)
    assert fit.low_band_ratio(freq, 2e-4 * denominator, denominator, (1e3, 1e5)) == pytest.approx(2e-4, rel=1e-9)
    assert fit.low_band_ratio(freq, -2e-4 * denominator, denominator, (1e3, 1e5)) == pytest.approx(-2e-4, rel=1e-9)
