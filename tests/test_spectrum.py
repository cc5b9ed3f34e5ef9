import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import run_case
from measure import MeasureError, spectrum, wrdata

CASES = Path(__file__).parent / "cases"
F0 = 1e6
AMPLITUDE = 0.4


def uneven_time(periods=20, per_period=1000, seed=7):
    """Steps between 0.2 and 1.8 of the mean, ending exactly on the last period."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(periods * per_period * 1.2)) / (F0 * per_period)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < periods / F0 * (1 - 1e-6)]
    return np.append(time, periods / F0)


def sine(time, hd2_dbc=-70.0, hd3_dbc=-55.0, offset=0.012):
    phase = 2 * np.pi * F0 * time
    return (offset
            + AMPLITUDE * np.sin(phase + 0.3)
            + AMPLITUDE * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 1.1)
            + AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 0.7))


def test_known_harmonics_on_uneven_steps():
    time = uneven_time()
    result = spectrum.distortion(time, sine(time), F0, 8)
    assert result.hd3_dbc == pytest.approx(-55.0, abs=0.2)
    assert result.hd2_dbc == pytest.approx(-70.0, abs=0.2)
    assert result.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-3)
    assert result.points == 8192


def test_doubled_or_halved_third_harmonic_is_six_db_off():
    time = uneven_time()
    reference = spectrum.distortion(time, sine(time), F0, 8).hd3_dbc
    doubled = spectrum.distortion(time, sine(time, hd3_dbc=-55.0 + 20 * np.log10(2)), F0, 8).hd3_dbc
    halved = spectrum.distortion(time, sine(time, hd3_dbc=-55.0 - 20 * np.log10(2)), F0, 8).hd3_dbc
    assert doubled - reference == pytest.approx(6.02, abs=0.1)
    assert reference - halved == pytest.approx(6.02, abs=0.1)
    assert abs(doubled - -55.0) > 5


def test_second_and_third_harmonics_are_not_swapped():
    time = uneven_time()
    result = spectrum.distortion(time, sine(time, hd2_dbc=-55.0, hd3_dbc=-70.0), F0, 8)
    assert result.hd2_dbc == pytest.approx(-55.0, abs=0.2)
    assert result.hd3_dbc == pytest.approx(-70.0, abs=0.2)


def test_only_the_last_periods_are_analysed():
    time = uneven_time()
    signal = sine(time)
    signal[time < 10 / F0] *= 1 + 0.5 * (time[time < 10 / F0] * F0) ** 3
    result = spectrum.distortion(time, signal, F0, 8)
    assert result.hd3_dbc == pytest.approx(-55.0, abs=0.2)


def test_record_shorter_than_the_periods_raises():
    time = uneven_time(periods=6)
    with pytest.raises(MeasureError, match="8 periods"):
        spectrum.distortion(time, sine(time), F0, 8)


def test_time_going_backwards_raises():
    time = uneven_time()
    time[500], time[501] = time[501], time[500]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        spectrum.distortion(time, sine(time), F0, 8)


def test_repeated_time_point_raises():
    time = uneven_time()
    time[900] = time[899]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        spectrum.distortion(time, sine(time), F0, 8)


@pytest.mark.parametrize("level", [0.0, 0.9])
def test_zero_fundamental_raises(level):
    time = uneven_time()
    with pytest.raises(MeasureError, match="no component|strongest"):
        spectrum.distortion(time, np.full_like(time, level), F0, 8)


def test_wrong_fundamental_raises():
    time = uneven_time()
    with pytest.raises(MeasureError, match="strongest component is at 1e\\+06"):
        spectrum.distortion(time, sine(time), F0 / 2, 4)


def test_coarse_time_steps_raise():
    time = uneven_time(per_period=150)
    with pytest.raises(MeasureError, match="interpolation floor"):
        spectrum.distortion(time, sine(time), F0, 8)


@pytest.mark.parametrize("periods", [0, 2.5, -1])
def test_bad_period_count_raises(periods):
    time = uneven_time()
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.distortion(time, sine(time), F0, periods)


def test_fft_length_must_be_a_power_of_two():
    time = uneven_time()
    with pytest.raises(MeasureError, match="power of two"):
        spectrum.distortion(time, sine(time), F0, 8, points=6000)


def test_non_finite_sample_raises():
    time = uneven_time()
    signal = sine(time)
    signal[-3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        spectrum.distortion(time, signal, F0, 8)


# command line

@pytest.fixture
def record_file(tmp_path):
    time = uneven_time(periods=12)
    outp = 0.9 + sine(time) / 2
    outn = 0.9 - sine(time) / 2
    path = tmp_path / "hd3.txt"
    path.write_text(wrdata.format_text("time", time, {"v(outp)": outp, "v(outn)": outn}))
    return path


def test_command_line_prints_figures(record_file, capsys):
    status = spectrum.main([str(record_file), "--f0", "1e6", "--periods", "8",
                            "--vector", "v(outp)", "--minus", "v(outn)"])
    out = capsys.readouterr().out
    assert status == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures) == ["hd3_dbc", "hd2_dbc", "fundamental_v"]
    assert float(figures["hd3_dbc"]) == pytest.approx(-55.0, abs=0.2)
    assert float(figures["fundamental_v"]) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_command_line_failure_exits_non_zero(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "measure.spectrum", str(tmp_path / "absent.txt"),
         "--f0", "1e6", "--periods", "8", "--vector", "vdiff"],
        capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_ngspice_transient_of_a_known_polynomial(tmp_path):
    run_case("hd3.cir", tmp_path)

    result = subprocess.run(
        [sys.executable, "-m", "measure.spectrum", str(tmp_path / "hd3.txt"),
         "--f0", "1e6", "--periods", "8", "--vector", "v(out)"],
        capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}

    # v(in) + c v(in)^2 + k v(in)^3 with v(in) = a sin(wt)
    a, c, k = 0.4, 0.005, 0.08
    fundamental = a + 3 * k * a ** 3 / 4
    assert figures["fundamental_v"] == pytest.approx(fundamental, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(k * a ** 3 / 4 / fundamental), abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(c * a * a / 2 / fundamental), abs=0.05)


# spurious-free range

def with_spur(time, spur_dbc=-48.0, spur_hz=2.5 * F0, **harmonics):
    return sine(time, **harmonics) + AMPLITUDE * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_hz * time + 0.4)


def test_spur_between_harmonics_sets_the_range():
    time = uneven_time()
    result = spectrum.spurious_free_range(time, with_spur(time), F0, 8)
    assert result.sfdr_db == pytest.approx(48.0, abs=0.2)
    assert result.spur_hz == pytest.approx(2.5 * F0)
    assert result.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-3)


def test_largest_harmonic_sets_the_range_without_a_spur():
    time = uneven_time()
    result = spectrum.spurious_free_range(time, sine(time, hd2_dbc=-70.0, hd3_dbc=-55.0), F0, 8)
    assert result.sfdr_db == pytest.approx(55.0, abs=0.2)
    assert result.spur_hz == pytest.approx(3 * F0)

    result = spectrum.spurious_free_range(time, sine(time, hd2_dbc=-52.0, hd3_dbc=-55.0), F0, 8)
    assert result.sfdr_db == pytest.approx(52.0, abs=0.2)
    assert result.spur_hz == pytest.approx(2 * F0)


def test_doubled_spur_is_six_db_closer():
    time = uneven_time()
    reference = spectrum.spurious_free_range(time, with_spur(time), F0, 8).sfdr_db
    doubled = spectrum.spurious_free_range(time, with_spur(time, spur_dbc=-48.0 + 20 * np.log10(2)), F0, 8).sfdr_db
    assert reference - doubled == pytest.approx(6.02, abs=0.1)
    assert doubled > 0


def test_large_offset_is_not_a_spur():
    time = uneven_time()
    result = spectrum.spurious_free_range(time, sine(time, offset=0.3), F0, 8)
    assert result.sfdr_db == pytest.approx(55.0, abs=0.2)
    assert result.spur_hz == pytest.approx(3 * F0)


def test_spur_range_record_shorter_than_the_periods_raises():
    time = uneven_time(periods=6)
    with pytest.raises(MeasureError, match="8 periods"):
        spectrum.spurious_free_range(time, with_spur(time), F0, 8)


def test_spur_range_non_finite_sample_raises():
    time = uneven_time()
    signal = with_spur(time)
    signal[100] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        spectrum.spurious_free_range(time, signal, F0, 8)


def test_spur_range_spur_above_the_fundamental_raises():
    time = uneven_time()
    with pytest.raises(MeasureError, match="strongest component is at 2.5e\\+06"):
        spectrum.spurious_free_range(time, with_spur(time, spur_dbc=3.0), F0, 8)
