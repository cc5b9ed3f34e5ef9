import math

import numpy as np
import pytest

from measure import MeasureError, transient

TAU = 1e-6


def decay(time, start=0.5, offset=0.0):
    return offset + start * np.exp(-time / TAU)


def test_exponential_settles_at_its_analytic_time():
    time = np.linspace(0, 30e-6, 30001)
    expected = TAU * math.log(0.5 / 0.01)
    assert transient.settling_time(time, decay(time), 0.01, 30e-6) == pytest.approx(expected, rel=1e-4)


def test_sign_of_the_error_does_not_matter():
    time = np.linspace(0, 30e-6, 30001)
    up = transient.settling_time(time, decay(time), 0.01, 30e-6)
    down = transient.settling_time(time, -decay(time), 0.01, 30e-6)
    assert up == down


def test_last_excursion_counts():
    time = np.linspace(0, 30e-6, 30001)
    error = decay(time)
    error[(time > 10e-6) & (time < 12e-6)] = 0.02
    assert transient.settling_time(time, error, 0.01, 30e-6) == pytest.approx(12e-6, abs=2e-9)


def test_band_twice_as_wide_settles_earlier_by_tau_ln2():
    time = np.linspace(0, 30e-6, 30001)
    narrow = transient.settling_time(time, decay(time), 0.01, 30e-6)
    wide = transient.settling_time(time, decay(time), 0.02, 30e-6)
    assert narrow - wide == pytest.approx(TAU * math.log(2), rel=1e-3)


def test_still_outside_at_the_window_end_raises():
    time = np.linspace(0, 30e-6, 3001)
    with pytest.raises(MeasureError, match="still outside"):
        transient.settling_time(time, decay(time, offset=0.02), 0.01, 30e-6)


def test_never_outside_raises():
    time = np.linspace(0, 30e-6, 3001)
    with pytest.raises(MeasureError, match="never leaves"):
        transient.settling_time(time, np.zeros(time.shape), 0.01, 30e-6)


def test_garbled_records_raise():
    time = np.linspace(0, 30e-6, 3001)
    error = decay(time)
    error[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        transient.settling_time(time, error, 0.01, 30e-6)
    with pytest.raises(MeasureError, match="strictly increasing"):
        transient.settling_time(time[::-1], decay(time), 0.01, 30e-6)
    with pytest.raises(MeasureError, match="shape"):
        transient.settling_time(time, decay(time)[:-1], 0.01, 30e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        transient.settling_time(time, decay(time), 0.01, 40e-6)


def test_window_mean_of_a_ramp_on_a_nonuniform_grid():
    time = np.sort(np.concatenate([np.linspace(0, 10, 11), [0.35, 2.7, 7.01]]))
    assert transient.window_mean(time, 3 * time + 1, 2.0, 6.0) == pytest.approx(13.0, rel=1e-12)


def test_window_mean_of_whole_sine_periods_is_its_offset():
    time = np.linspace(0, 1e-3, 100001)
    power = 1.7e-3 + 0.2e-3 * np.sin(2 * math.pi * 1e4 * time)
    assert transient.window_mean(time, power, 0.2e-3, 0.7e-3) == pytest.approx(1.7e-3, rel=1e-6)


def test_window_outside_the_record_raises():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError, match="not inside"):
        transient.window_mean(time, time, 0.5e-3, 2e-3)


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    time = np.union1d(np.linspace(0, 20e-6, 20001), [3.3333e-6, 7.7777e-6])
    cm = 0.9 + 0.015 * np.sin(2 * math.pi * 2e5 * time)
    assert transient.peak_to_peak(time, cm, 10e-6, 20e-6) == pytest.approx(0.030, rel=1e-4)


def test_window_extremes_interpolate_the_ends():
    time = np.linspace(0, 10, 11)
    assert transient.window_extremes(time, 3 * time + 1, 2.5, 6.25) == pytest.approx((8.5, 19.75))
    assert transient.window_extremes(time, -3 * time, 2.5, 6.25) == pytest.approx((-18.75, -7.5))
    assert transient.peak_to_peak(time, -3 * time, 2.5, 6.25) == pytest.approx(11.25)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_excursion_keeps_its_sign(sign):
    time = np.linspace(0, 10e-6, 10001)
    dips = sign * (-0.5e-3 - 14.5e-3 * np.sin(2 * math.pi * 1e6 * time) ** 8)
    assert transient.largest_excursion(time, dips, 2e-6, 10e-6) == pytest.approx(sign * -15e-3, rel=1e-4)


def test_largest_excursion_of_unequal_extremes_in_both_orders():
    time = np.linspace(0, 10, 11)
    rising = np.interp(time, [0, 10], [-3, 5])
    assert transient.largest_excursion(time, rising, 0, 10) == 5
    assert transient.largest_excursion(time, rising[::-1], 0, 10) == 5
    assert transient.largest_excursion(time, -rising, 0, 10) == -5
    assert transient.largest_excursion(time, np.interp(time, [0, 10], [-4, 4]), 0, 10) == -4


def test_largest_excursion_of_a_garbled_record_raises():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="not finite"):
        transient.largest_excursion(time, np.full(11, np.nan), 0, 10)
    with pytest.raises(MeasureError, match="not inside"):
        transient.largest_excursion(time, time, 5, 12)


def test_last_periods_end_at_the_record_end():
    time = np.linspace(0, 80e-6, 8001)
    start, stop = transient.last_periods(time, 1e5, 2)
    assert (start, stop) == pytest.approx((60e-6, 80e-6))


def test_last_periods_longer_than_the_record_raise():
    time = np.linspace(0, 15e-6, 1501)
    with pytest.raises(MeasureError, match="2 periods"):
        transient.last_periods(time, 1e5, 2)
    with pytest.raises(MeasureError, match="whole number"):
        transient.last_periods(time, 1e5, 1.5)


def release_record(start=-1.7, final=0.4, release=5e-6, end=25e-6, tau=TAU):
    time = np.union1d(np.linspace(0, end, 25001), [release])
    signal = np.where(time < release, start, final + (start - final) * np.exp(-(time - release) / tau))
    return time, signal


@pytest.mark.parametrize("start, final", [(-1.7, 0.4), (1.7, -0.4)])
def test_recovery_of_an_exponential(start, final):
    time, signal = release_record(start, final)
    expected = TAU * math.log(abs(start - final) / 0.004)
    assert transient.recovery_time(time, signal, 5e-6, 0.004, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_recovery_counts_from_the_release_not_the_record_start():
    time, signal = release_record()
    later = transient.recovery_time(time + 2e-6, signal, 7e-6, 0.004, 1e-6)
    assert later == pytest.approx(transient.recovery_time(time, signal, 5e-6, 0.004, 1e-6), rel=1e-9)


def test_recovery_inside_the_final_window_raises():
    time, signal = release_record(end=15e-6, tau=0.1e-6)
    with pytest.raises(MeasureError, match="inside the final window"):
        transient.recovery_time(time, signal, 5e-6, 0.004, 9.5e-6)


def test_recovery_with_bad_release_or_record_raises():
    time, signal = release_record()
    with pytest.raises(MeasureError, match="leaves no record"):
        transient.recovery_time(time, signal, 24.5e-6, 0.004, 1e-6)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        transient.recovery_time(time, signal, 5e-6, 0.004, 1e-6)
