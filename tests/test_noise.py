import numpy as np
import pytest

from measure import MeasureError, noise, wrdata

FREQ = np.logspace(3, 9, 61)


def test_gain_of_four_refers_eighty_to_twenty():
    onoise = np.full(FREQ.shape, 80e-9)
    gain = np.full(FREQ.shape, 4.0 + 0j)
    assert noise.source_density(FREQ, onoise, FREQ, gain) == pytest.approx(20.0, rel=1e-9)


def test_gain_phase_and_separate_sweeps():
    gain_freq = np.logspace(2, 9, 141)
    gain = 4 * np.exp(-1j * gain_freq / 3e6) / np.sqrt(1 + (gain_freq / 20e6) ** 2)
    onoise = 80e-9 * np.sqrt(1 + 1e5 / FREQ)
    expected = 80 * np.sqrt(1.1) / (4 / np.sqrt(1 + (1 / 20) ** 2))
    assert noise.source_density(FREQ, onoise, gain_freq, gain, at=1e6) == pytest.approx(expected, rel=1e-3)


def test_off_grid_frequency_is_interpolated_log_log():
    freq = np.array([1e5, 1e7])
    onoise = np.array([800e-9, 8e-9])
    gain = np.array([4.0, 4.0])
    assert noise.source_density(freq, onoise, freq, gain, at=1e6) == pytest.approx(20.0, rel=1e-9)


def test_frequency_outside_either_sweep_raises():
    with pytest.raises(MeasureError, match="outside the sweep"):
        noise.source_density(FREQ, np.full(FREQ.shape, 8e-8), FREQ[:20], np.full(20, 4.0), at=1e6)


def test_zero_gain_raises():
    with pytest.raises(MeasureError, match="positive real magnitude"):
        noise.source_density(FREQ, np.full(FREQ.shape, 8e-8), FREQ, np.zeros(FREQ.shape), at=1e6)


def test_complex_noise_raises():
    with pytest.raises(MeasureError, match="must be real"):
        noise.source_density(FREQ, np.full(FREQ.shape, 8e-8 + 0j), FREQ, np.full(FREQ.shape, 4.0))


def test_command_line_prints_figure(tmp_path, capsys):
    spectrum = tmp_path / "noise.txt"
    response = tmp_path / "ac.txt"
    spectrum.write_text(wrdata.format_text("frequency", FREQ, {"onoise_spectrum": np.full(FREQ.shape, 80e-9)}))
    response.write_text(wrdata.format_text("frequency", FREQ, {"gain": np.full(FREQ.shape, 4.0 + 0.0j)}))
    status = noise.main(["--noise-run", str(spectrum), "--gain-run", str(response), "--gain", "gain"])
    assert status == 0
    assert capsys.readouterr().out == "en_nv = 20\n"


def test_command_line_missing_vector_fails(tmp_path, capsys):
    spectrum = tmp_path / "noise.txt"
    spectrum.write_text(wrdata.format_text("frequency", FREQ, {"inoise_spectrum": np.full(FREQ.shape, 20e-9)}))
    status = noise.main(["--noise-run", str(spectrum), "--gain-run", str(spectrum), "--gain", "gain"])
    assert status != 0
    assert "no vector 'onoise_spectrum'" in capsys.readouterr().err


@pytest.mark.parametrize("code, floor", [(2, 20.3), (4, 14.4), (8, 10.2)])
def test_resistor_floor_matches_the_string_table_at_27_c(code, floor):
    assert noise.resistor_floor(24950.0, code, 300.15) == pytest.approx(floor, abs=0.1)


def test_resistor_floor_grows_with_temperature_and_resistance():
    base = noise.resistor_floor(24950.0, 4, 300.15)
    assert noise.resistor_floor(24950.0, 4, 358.15) > base
    assert noise.resistor_floor(30000.0, 4, 300.15) > base


@pytest.mark.parametrize("code, ohm, kelvin", [(3, 24950.0, 300.0), (4, 0.0, 300.0), (4, 24950.0, -1.0)])
def test_resistor_floor_refuses_bad_inputs(code, ohm, kelvin):
    with pytest.raises(MeasureError):
        noise.resistor_floor(ohm, code, kelvin)


@pytest.mark.parametrize("code, ohm", [(2, 8333.333), (4, 5000.0), (8, 2777.778)])
def test_input_resistance_counts_the_source(code, ohm):
    assert noise.input_ohm(24950.0, code) == pytest.approx(ohm, abs=1e-3)
