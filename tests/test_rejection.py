import math

import numpy as np
import pytest

from measure import MeasureError, rejection


def sweep():
    return np.logspace(5, 8, 61)


def supply_path(freq, low=0.01, pole=3e6):
    """A ratio of -40 dB that rises above a zero at pole, as a supply path through a capacitor does."""
    return low * (1 + 1j * freq / pole)


def test_flat_ratio_reads_its_level():
    freq = sweep()
    assert rejection.rejection_db(freq, np.full(freq.shape, 0.01 + 0j), 1e6) == pytest.approx(-40, abs=1e-9)


def test_rising_ratio_between_sweep_points():
    freq = sweep()
    expected = 20 * math.log10(0.01 * math.hypot(1, 7e6 / 3e6))
    assert rejection.rejection_db(freq, supply_path(freq), 7e6) == pytest.approx(expected, abs=0.02)


def test_twice_the_ratio_is_six_db_higher():
    freq = sweep()
    once = rejection.rejection_db(freq, supply_path(freq), 1e6)
    twice = rejection.rejection_db(freq, 2 * supply_path(freq), 1e6)
    assert twice - once == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_zero_and_rounding_read_as_the_floor():
    freq = sweep()
    assert rejection.rejection_db(freq, np.zeros(freq.shape, dtype=complex), 1e6) == -200
    assert rejection.rejection_db(freq, np.full(freq.shape, 1e-15 + 0j), 1e6, floor_db=-200) == -200
    assert rejection.rejection_db(freq, np.full(freq.shape, 1e-15 + 0j), 1e6, floor_db=-400) == pytest.approx(-300)


def test_figure_just_above_the_floor_is_kept():
    freq = sweep()
    assert rejection.rejection_db(freq, np.full(freq.shape, 2e-10 + 0j), 1e6) == pytest.approx(-193.98, abs=0.01)


def test_garbled_input_fails():
    freq = sweep()
    ratio = supply_path(freq)
    ratio[3] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="not finite"):
        rejection.rejection_db(freq, ratio, 1e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        rejection.rejection_db(freq, supply_path(freq), 1e9)
    with pytest.raises(MeasureError, match="shape"):
        rejection.rejection_db(freq, supply_path(freq)[:-1], 1e6)
    with pytest.raises(MeasureError, match="floor"):
        rejection.rejection_db(freq, supply_path(freq), 1e6, floor_db=10)
