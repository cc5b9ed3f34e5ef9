import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, gain_change, wrdata

ROOT = Path(__file__).resolve().parents[1]
CHANGES = [1e-6, 4e-6, 7e-6]
LEVELS = [-0.2, -0.4, -0.1, -0.2]
DELAY = 200e-9
TAU = 30e-9
SPAN = 0.5e-6
FRACTION = 0.01


def uneven_time(end=10e-6, points=40001, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=points - 1)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * end])


def gain_steps(time, levels=LEVELS, changes=CHANGES, delay=DELAY, tau=TAU):
    """vout held at each level, moving to the next one exponentially from delay after each change."""
    vout = np.full_like(time, levels[0])
    for change, old, new in zip(changes, levels, levels[1:]):
        after = np.clip(time - change - delay, 0, None)
        moving = time >= change
        vout[moving] = new + (old - new) * np.exp(-after[moving] / tau)
    return vout


def expected_settling(old, new, delay=DELAY, tau=TAU):
    return delay + tau * math.log(abs(new - old) / (FRACTION * abs(new)))


def stage_record(time):
    vout = gain_steps(time)
    vocm = np.full_like(time, 0.9036)
    cm = vocm + 0.02 * np.exp(-((time - 4.3e-6) / 20e-9) ** 2) - 0.05 * np.exp(-((time - 4.45e-6) / 10e-9) ** 2)
    return vout, cm + vout / 2, cm - vout / 2, cm, vocm


# settling

def test_each_change_settles_at_its_delay_and_time_constant():
    time = uneven_time()
    vout = gain_steps(time)
    for change, stop, old, new in zip(CHANGES, CHANGES[1:] + [time[-1]], LEVELS, LEVELS[1:]):
        found = gain_change.settling_time(time, vout, change, stop, FRACTION, SPAN)
        assert found == pytest.approx(expected_settling(old, new), rel=2e-3)


def test_band_is_a_fraction_of_the_new_level_not_of_the_step():
    time = uneven_time()
    vout = gain_steps(time)
    found = gain_change.settling_time(time, vout, 4e-6, 7e-6, FRACTION, SPAN)
    from_step = DELAY + TAU * math.log(1 / FRACTION)
    assert found > from_step + TAU


def test_late_ring_sets_the_settling():
    time = uneven_time()
    vout = gain_steps(time)
    vout[(time > 1.9e-6) & (time < 1.95e-6)] += 0.01
    assert gain_change.settling_time(time, vout, 1e-6, 4e-6, FRACTION, SPAN) == pytest.approx(0.95e-6, abs=1e-9)


def test_output_still_moving_at_the_window_end_fails():
    time = uneven_time()
    vout = gain_steps(time, tau=1.5e-6)
    with pytest.raises(MeasureError):
        gain_change.settling_time(time, vout, 1e-6, 4e-6, FRACTION, SPAN)


def test_settling_inside_the_final_span_fails():
    time = uneven_time()
    vout = gain_steps(time, delay=2.42e-6)
    with pytest.raises(MeasureError, match="span"):
        gain_change.settling_time(time, vout, 1e-6, 4e-6, FRACTION, SPAN)


def test_a_change_that_leaves_the_output_in_its_band_fails():
    time = uneven_time()
    vout = gain_steps(time, levels=[-0.2, -0.201, -0.1, -0.2])
    with pytest.raises(MeasureError, match="did not change"):
        gain_change.settling_time(time, vout, 1e-6, 4e-6, FRACTION, SPAN)


def test_output_settling_to_zero_has_no_band():
    time = uneven_time()
    vout = gain_steps(time, levels=[-0.2, 0.0, -0.1, -0.2])
    with pytest.raises(MeasureError, match="no band"):
        gain_change.settling_time(time, vout, 1e-6, 4e-6, FRACTION, SPAN)


# windows

def test_windows_end_at_the_next_change_and_the_record_end():
    time = uneven_time()
    assert gain_change.windows(time, CHANGES, SPAN) == [(1e-6, 4e-6), (4e-6, 7e-6), (7e-6, time[-1])]


@pytest.mark.parametrize("changes", [[0.3e-6, 4e-6], [1e-6, 9.8e-6], [1e-6, 11e-6], [4e-6, 1e-6], [1e-6, 1e-6], []])
def test_bad_change_instants_fail(changes):
    with pytest.raises(MeasureError):
        gain_change.windows(uneven_time(), changes, SPAN)


def test_windows_shorter_than_the_span_fail():
    with pytest.raises(MeasureError, match="span"):
        gain_change.windows(uneven_time(), [1e-6, 1.4e-6], SPAN)


# levels and common mode

def test_levels_and_cm_deviation_are_taken_inside_each_window():
    time = uneven_time()
    vout, outp, outn, cm, vocm = stage_record(time)
    # a glitch before the first change counts in no window
    outp[(time > 0.5e-6) & (time < 0.6e-6)] = 0.1
    found = gain_change.each_change(time, vout, [outp, outn], cm, vocm, CHANGES, FRACTION, SPAN)

    assert [figures.settling for figures in found] == pytest.approx(
        [expected_settling(old, new) for old, new in zip(LEVELS, LEVELS[1:])], rel=2e-3)
    for figures, old, new in zip(found, LEVELS, LEVELS[1:]):
        swing = max(abs(old), abs(new)) / 2
        assert figures.low == pytest.approx(0.9036 - swing, abs=1e-6)
        assert figures.high == pytest.approx(0.9036 + swing, abs=1e-6)
    assert found[1].cm_deviation == pytest.approx(0.05, rel=2e-2)
    assert found[0].cm_deviation == pytest.approx(0.0, abs=1e-9)
    assert found[2].cm_deviation == pytest.approx(0.0, abs=1e-9)


def test_no_outputs_fail():
    time = uneven_time()
    vout, _, _, cm, vocm = stage_record(time)
    with pytest.raises(MeasureError, match="outputs"):
        gain_change.each_change(time, vout, [], cm, vocm, CHANGES, FRACTION, SPAN)


# the bench's figures script

def write_record(folder, drop=None):
    time = uneven_time()
    vout, outp, outn, cm, vocm = stage_record(time)
    vectors = {"vout": vout, "v(outp)": outp, "v(outn)": outn, "vcm": cm, "v(vocm)": vocm}
    vectors.pop(drop, None)
    (folder / "gain_step.dat").write_text(wrdata.format_text("time", time, vectors))


def run_figures(folder, *arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "gain_step_figures.py"), *arguments],
        capture_output=True, text=True, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)})


ARGUMENTS = ["--changes", "1e-6", "4e-6", "7e-6", "--codes", "x8", "x2", "x4"]


def test_figures_script_prints_each_change_and_the_worst(tmp_path):
    write_record(tmp_path)
    result = run_figures(tmp_path, *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    assert list(figures) == ["settle_x8_us", "settle_x2_us", "settle_x4_us",
                             "settle_us", "out_low_v", "out_high_v", "cm_deviation_mv"]
    assert figures["settle_x2_us"] == pytest.approx(expected_settling(-0.4, -0.1) * 1e6, rel=2e-3)
    assert figures["settle_us"] == max(figures["settle_x8_us"], figures["settle_x2_us"], figures["settle_x4_us"])
    assert figures["out_high_v"] == pytest.approx(0.9036 + 0.2, abs=1e-5)
    assert figures["cm_deviation_mv"] == pytest.approx(50, rel=2e-2)


@pytest.mark.parametrize("drop", ["vout", "v(outp)", "v(outn)", "vcm", "v(vocm)"])
def test_figures_script_fails_on_a_missing_vector(tmp_path, drop):
    write_record(tmp_path, drop=drop)
    result = run_figures(tmp_path, *ARGUMENTS)
    assert result.returncode != 0
    assert "no vector" in result.stderr


def test_figures_script_fails_without_its_record(tmp_path):
    result = run_figures(tmp_path, *ARGUMENTS)
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["--changes", "1e-6", "4e-6", "7e-6", "--codes", "x8", "x2"],
    ["--changes", "1e-6", "4e-6", "7e-6", "--codes", "x8", "x2", "x8"],
    ["--changes", "1e-6", "4e-6", "9.9e-6", "--codes", "x8", "x2", "x4"],
])
def test_figures_script_fails_on_bad_arguments(tmp_path, arguments):
    write_record(tmp_path)
    result = run_figures(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_figures_script_fails_when_a_change_never_settles(tmp_path):
    time = uneven_time()
    vout = gain_steps(time, tau=1.5e-6)
    cm = np.full_like(time, 0.9)
    vectors = {"vout": vout, "v(outp)": cm + vout / 2, "v(outn)": cm - vout / 2, "vcm": cm, "v(vocm)": cm}
    (tmp_path / "gain_step.dat").write_text(wrdata.format_text("time", time, vectors))
    result = run_figures(tmp_path, *ARGUMENTS)
    assert result.returncode != 0
    assert result.stdout == ""
