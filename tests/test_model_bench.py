import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import model as table  # noqa: E402
from benches import model as bench  # noqa: E402
from measure import MeasureError  # noqa: E402


class Staircase(dict):
    scale_name = "time"

    @property
    def scale(self):
        return self["time"]


def staircase(end):
    # each step comes 50 ns after the plateau before it ends, as in the deck
    time = np.linspace(0, end, 20001)
    level = np.maximum(np.floor((time - 50e-9) / bench.PLATEAU), 0)
    return Staircase(time=time, vid=1e-4 * level, outp=0.9 + 0.05 * level, outn=0.9 - 0.05 * level, vref=0.9 + 0 * level)


def test_plateaus_read_each_plateau_end():
    values = bench.plateaus(staircase(bench.PLATEAU * bench.STEPS))
    assert values["outp"].size == bench.STEPS
    # the end of plateau k still holds level k
    assert values["outp"][:3] == pytest.approx([0.9, 0.95, 1.0], abs=1e-6)
    assert values["vid"][-1] == pytest.approx(1e-4 * (bench.STEPS - 1), rel=1e-3)


def test_short_staircase_fails():
    with pytest.raises(MeasureError, match="before its last plateau"):
        bench.plateaus(staircase(bench.PLATEAU * (bench.STEPS - 1)))


def test_model_card_keeps_every_parameter_and_its_sign():
    card = bench.model_card({"a0": 926.9, "fz": -3e8, "vos": -1.5e-3})
    lines = card.splitlines()
    assert lines[0] == ".model fda_core_fit fda_core"
    assert lines[1:] == ["+ a0=926.9", "+ fz=-300000000", "+ vos=-0.0015"]


def test_parameter_file_is_read(tmp_path, monkeypatch):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    names = [name for name, *_ in table.PARAMETERS]
    (folder / "model_parameters.txt").write_text("".join(f"{name} = {index + 1}\n" for index, name in enumerate(names)))
    monkeypatch.setattr(table, "SPEC", tmp_path)
    values = table.parameters("tt")
    assert values[names[0]] == 1 and values[names[-1]] == len(names)


@pytest.mark.parametrize("text, message", [
    ("a0 926.9\n", "is not 'name = value'"),
    ("a0 = nan\n", "not finite"),
    ("a0 = 926.9\n", "no cin_ground"),
])
def test_garbled_or_short_parameter_file_fails(tmp_path, monkeypatch, text, message):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.txt").write_text(text)
    monkeypatch.setattr(table, "SPEC", tmp_path)
    with pytest.raises(MeasureError, match=message):
        table.parameters("tt")


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "SPEC", tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        table.parameters("tt")
