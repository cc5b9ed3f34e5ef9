import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402
import values  # noqa: E402


def limit(name, samples=0, statistic="", figure="ac.bw_mhz"):
    return values.Limit(name, figure, 10.0, None, "MHz", False, samples, statistic, [])


def figures(*places):
    return [values.Figure(where, value, "MHz", "schematic") for where, value in places]


def test_corner_row_takes_tt_as_typical_in_either_order():
    row = figures(("ss_hot", 13.1), ("tt", 17.5), ("ff_cold", 23.5))
    assert characteristics.spread(limit("bandwidth"), row) == (13.1, 17.5, 23.5, "tt")
    assert characteristics.spread(limit("bandwidth"), row[::-1]) == (13.1, 17.5, 23.5, "tt")


def test_row_at_several_vocm_takes_the_middle_at_tt():
    row = figures(("tt vocm=0.8", 0.1), ("tt vocm=0.9", -0.45), ("tt vocm=1.0", -0.87), ("ss_hot vocm=0.8", 2.57))
    assert characteristics.spread(limit("settled_cm_error"), row) == (-0.87, -0.45, 2.57, "tt")


def test_three_sigma_row_gives_the_mean_between_its_bounds():
    row = figures(("tt, 3sigma of 30 samples", -8.6), ("tt, 3sigma of 30 samples", 8.4))
    least, typical, greatest, words = characteristics.spread(limit("output_offset", 30, "3sigma"), row)
    assert (least, greatest) == (-8.6, 8.4)
    assert typical == pytest.approx(-0.1)
    assert words.startswith("mean")


def test_sample_row_gives_the_median():
    row = figures(("tt sample 1", -48.6), ("tt sample 2", -58.9), ("tt sample 3", -44.5))
    assert characteristics.spread(limit("cm_to_dm", 3), row) == (-58.9, -48.6, -44.5, "median of 3 samples")


def test_row_without_tt_fails():
    with pytest.raises(values.ValuesError, match="no single figure at tt"):
        characteristics.spread(limit("bandwidth"), figures(("ss_hot", 13.1)))


def test_source_names_the_model():
    assert characteristics.source(limit("model_bandwidth", figure="model.bw_mhz")) == "model"
    assert characteristics.source(limit("model_agreement", figure="model.bw_error_pct")) == "model and extraction"
    assert characteristics.source(limit("bandwidth")) == "extraction"


CASES = ROOT / "tests" / "cases"


def test_row_without_figures_is_given_with_its_pending_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("fda:spec:hd3_stretch   the hd3 bench is not built yet\n"
                       "fda:spec:model_agreement   the model is not built yet\n"
                       "other:spec:gain   a row of another configuration\n")
    rows = characteristics.characteristics(CASES / "values_limits.toml", CASES / "values_schematic.csv", pending)
    by_name = {row["name"]: row for row in rows}
    assert by_name["model_agreement"]["pending"] == "the model is not built yet"
    assert characteristics.cells(by_name["hd3_stretch"]) == ("", "none: the hd3 bench is not built yet", "")
    assert characteristics.cells(by_name["bandwidth"])[0] == "11.2"
    assert "pending" not in by_name["gain"]


def test_row_without_figures_and_not_pending_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("fda:spec:hd3_stretch   the hd3 bench is not built yet\n")
    with pytest.raises(values.ValuesError, match="no figure of row model_agreement"):
        characteristics.characteristics(CASES / "values_limits.toml", CASES / "values_schematic.csv", pending)


def test_pending_key_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("fda:spec:gain\n")
    with pytest.raises(values.ValuesError, match="no reason"):
        values.pending_rows(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="cannot read"):
        values.pending_rows(tmp_path / "pending")


def test_source_names_the_logic_tools():
    assert characteristics.source(limit("logic_bench", figure="logic.failures")) == "RTL in Icarus"
    assert characteristics.source(limit("logic_route", figure="flow.route_violations")).startswith("stock OpenROAD")
    assert characteristics.source(limit("gain_change", figure="gain_step.settle_us")).endswith("RTL in Icarus")


def test_source_names_the_stress_bench():
    assert characteristics.source(limit("stress_offset", figure="stress.offset_mv")).startswith("schematic")


def test_row_at_a_gain_code_takes_tt_at_that_code():
    row = figures(("ss_hot gain=2", 11.1), ("tt gain=2", 15.2), ("ff_cold gain=2", 20.9))
    assert characteristics.spread(limit("bandwidth_x2"), row) == (11.1, 15.2, 20.9, "tt")


def test_row_at_a_gain_code_and_several_vocm_takes_the_middle_at_tt():
    row = figures(("tt gain=8 vocm=0.8", 1.2), ("tt gain=8 vocm=0.9", 0.5), ("ss_hot gain=8 vocm=1.0", 5.7))
    assert characteristics.spread(limit("settled_cm_error_x8"), row) == (0.5, 0.5, 5.7, "tt")


def test_row_over_every_gain_code_takes_tt_at_x4():
    row = figures(("tt gain=2", 0.13), ("tt gain=4", 0.0), ("tt gain=8", 0.11), ("ss_cold gain=4", 1.19))
    assert characteristics.spread(limit("switch_gmin_shift"), row) == (0.0, 0.0, 1.19, "tt")


def test_row_sweeping_vocm_without_the_middle_takes_its_worst_at_tt():
    row = figures(("tt gain=4 vocm=0.8", 0.8), ("tt gain=4 vocm=1.0", 1.0), ("tt gain=2 vocm=1.0", 1.2),
                  ("ss_cold gain=4 vocm=1.0", 4.1))
    junctions = values.Limit("switch_junction_forward", "junctions.forward_mv", None, 50.0, "mV", False, 0, "", [])
    assert characteristics.spread(junctions, row) == (0.8, 1.0, 4.1, "tt, worst of its sweep")


def test_row_at_a_gain_code_with_no_tt_figure_is_refused():
    with pytest.raises(values.ValuesError):
        characteristics.spread(limit("bandwidth_x8"), figures(("tt vocm=0.8", 1.0), ("ss_hot gain=8", 16.3)))
