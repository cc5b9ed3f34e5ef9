import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import gain_codes  # noqa: E402
import values  # noqa: E402

CONFIG = ROOT / "signoff" / "fda.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_rc_low"]


def write_values(path, leave_out=()):
    """Every row of the gain-code table at the five corners, each row's figure its corner's index."""
    lines = [",".join(values.COLUMNS)]
    for _, by_code in gain_codes.FIGURES:
        for code, name in by_code.items():
            if name in leave_out:
                continue
            for index, corner in enumerate(CORNERS):
                place = corner if code == "x4" else f"{corner} gain={code[1:]}"
                places = [f"{place} vocm={vocm}" for vocm in ("0.8", "0.9", "1.0")] if "cm_error" in name else [place]
                lines += [f"{name},{where},{index + 1},unit,schematic" for where in places]
    path.write_text("\n".join(lines) + "\n")


def test_table_gives_every_code_of_every_figure(tmp_path):
    data = tmp_path / "values.csv"
    write_values(data)
    rows = gain_codes.gain_table(CONFIG, data)
    assert len(rows) == 1 + len(gain_codes.CODES) * (1 + len(gain_codes.FIGURES))
    bandwidth = [row for row in rows if row[0] == "bandwidth"]
    assert [row[1] for row in bandwidth] == ["x2", "x4", "x8"]
    assert all(row[2:5] == ("1", "1", "5") for row in bandwidth)


def test_a_missing_row_fails(tmp_path):
    data = tmp_path / "values.csv"
    write_values(data, leave_out=("noise_x8",))
    with pytest.raises(values.ValuesError, match="noise_x8"):
        gain_codes.gain_table(CONFIG, data)
