import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_case
from measure import MeasureError, saturation

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def case_text():
    return [(CASES / name).read_text() for name in ("op_listing.txt", "op_show.txt", "op_voltages.txt")]


def survey_of(listing, show, voltages):
    devices, models = saturation.parse_listing(listing)
    return saturation.survey(devices, models, saturation.parse_show(show), saturation.parse_voltages(voltages))


def names(biases):
    return sorted(bias.name.rsplit(".", 1)[-1] for bias in biases)


def reverse_blocks(show):
    blocks = []
    for line in show.splitlines(keepends=True):
        if not line.startswith(" "):
            blocks.append("")
        blocks[-1] += line
    return "".join(blocks[::-1])


def test_hand_case_sorts_every_device():
    result = survey_of(*case_text())
    assert names(result.saturated) == ["mn1", "mp", "mt", "mw"]
    assert names(result.off) == ["x0"]
    assert names(result.neutralizers) == ["x1", "x2"]
    assert names(result.dummies) == ["x3"]


def test_hand_case_least_margin_is_the_tail():
    result = survey_of(*case_text())
    worst = saturation.least_margin(result.saturated)
    assert worst.name == "m.xdut.xtail.mt"
    assert worst.margin == pytest.approx(0.090, abs=1e-9)


def test_pmos_margin_is_source_drain_less_vdsat():
    result = survey_of(*case_text())
    pmos = [bias for bias in result.saturated if bias.polarity < 0]
    assert names(pmos) == ["mp"]
    assert pmos[0].vds == pytest.approx(1.0)
    assert pmos[0].vgs == pytest.approx(0.8)
    assert pmos[0].margin == pytest.approx(0.77)


@pytest.mark.parametrize("old, new", [
    ("m.xdut.xtail.mt tail nb 0 0", "m.xdut.xtail.mt 0 nb tail 0"),
    ("m.xdut.xload.mp out1 pb vdd vdd", "m.xdut.xload.mp vdd pb out1 vdd"),
])
def test_drain_and_source_either_way_round(old, new):
    listing, show, voltages = case_text()
    assert old in listing
    straight = survey_of(listing, show, voltages)
    swapped = survey_of(listing.replace(old, new), show, voltages)
    assert swapped == straight


def test_largest_neutralizer_vgs():
    result = survey_of(*case_text())
    assert saturation.largest_vgs(result.neutralizers) == pytest.approx(0.35)


def test_order_of_the_reports_does_not_change_the_pick():
    listing, show, voltages = case_text()
    lines = listing.splitlines(keepends=True)
    forward = survey_of(listing, show, voltages)
    backward = survey_of("".join(lines[::-1]), reverse_blocks(show), "".join(voltages.splitlines(keepends=True)[::-1]))
    assert saturation.least_margin(forward.saturated) == saturation.least_margin(backward.saturated)
    assert saturation.largest_vgs(backward.neutralizers) == pytest.approx(0.35)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_least_margin_either_order(first, second):
    biases = [saturation.Bias("ma", 1, 0.7, first + 0.1, 0.5, 0.1),
              saturation.Bias("mb", 1, 0.7, second + 0.1, 0.5, 0.1)]
    for order in (biases, biases[::-1]):
        worst = saturation.least_margin(order)
        assert worst.margin == pytest.approx(min(first, second))
        assert worst.name == ("ma" if first < second else "mb")


@pytest.mark.parametrize("gate, off", [(0.31, False), (0.29, True)])
def test_off_only_well_below_threshold(gate, off):
    listing, show, voltages = case_text()
    result = survey_of(listing, show, voltages.replace("nb = 7.500000000e-01", f"nb = {gate}"))
    assert ("mt" in names(result.off)) == off


def test_missing_vdsat_raises():
    listing, show, voltages = case_text()
    show = show.replace("      vdsat                  0.21\n", "")
    with pytest.raises(MeasureError, match="no vdsat for m.xdut.xtail.mt"):
        survey_of(listing, show, voltages)


@pytest.mark.parametrize("value", ["nan", "0.2x", "-"])
def test_garbled_value_raises(value):
    listing, show, voltages = case_text()
    with pytest.raises(MeasureError, match="not"):
        survey_of(listing, show.replace("0.21\n", f"{value}\n"), voltages)


def test_device_missing_from_show_raises():
    listing, show, voltages = case_text()
    start = show.index("m.xdut.xtail.mt:")
    show = show[:start] + show[show.index("m.xdut.xload.mp:"):]
    with pytest.raises(MeasureError, match="show gives nothing"):
        survey_of(listing, show, voltages)


def test_missing_node_voltage_raises():
    listing, show, voltages = case_text()
    with pytest.raises(MeasureError, match="no voltage for node tail"):
        survey_of(listing, show, voltages.replace("tail = 3.000000000e-01\n", ""))


def test_model_without_polarity_raises():
    listing, show, voltages = case_text()
    listing = listing.replace(".model xdut.xload:pshort_model.4 pmos", ".model xdut.xload:pshort_model.9 pmos")
    with pytest.raises(MeasureError, match="no nmos or pmos card"):
        survey_of(listing, show, voltages)


def test_unreadable_show_line_raises():
    listing, show, voltages = case_text()
    with pytest.raises(MeasureError, match="cannot read"):
        survey_of(listing, show.replace("        vth                   0.6\n", "        vth\n"), voltages)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_empty_report_raises(which):
    texts = case_text()
    texts[which] = "\n"
    with pytest.raises(MeasureError):
        survey_of(*texts)


def test_command_line_prints_figures_and_device(capsys):
    status = saturation.main([str(CASES / name) for name in ("op_listing.txt", "op_show.txt", "op_voltages.txt")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[:3] == ["sat_margin_mv = 90", "neutralizer_vgs_mv = 350", "least margin: m.xdut.xtail.mt"]


def test_command_line_without_neutralizers_fails(tmp_path):
    listing, show, voltages = case_text()
    (tmp_path / "listing.txt").write_text(listing.replace("out1 in out1", "out1 in out2").replace("out2 in2 out2", "out2 in2 out1"))
    (tmp_path / "show.txt").write_text(show)
    (tmp_path / "voltages.txt").write_text(voltages)
    result = subprocess.run(
        [sys.executable, "-m", "measure.saturation", *(str(tmp_path / name) for name in ("listing.txt", "show.txt", "voltages.txt"))],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no device with drain and source on one signal net" in result.stderr


def test_ngspice_reports_of_fixed_bias_devices(tmp_path):
    run_case("saturation.cir", tmp_path)
    texts = [(tmp_path / name).read_text() for name in ("listing.txt", "show.txt", "voltages.txt")]
    result = survey_of(*texts)
    assert names(result.saturated) == ["mn", "mnr", "mp"]
    assert names(result.off) == ["moff"]
    assert names(result.neutralizers) == ["mneut"]
    assert names(result.dummies) == ["mdummy"]

    shown = saturation.parse_show(texts[1])
    by_name = {bias.name: bias for bias in result.saturated}
    assert by_name["mp"].polarity == -1
    assert by_name["mp"].margin == pytest.approx(0.3 - float(shown["mp"]["vdsat"]), abs=1e-6)
    assert by_name["mn"].margin == pytest.approx(1.0 - float(shown["mn"]["vdsat"]), abs=1e-6)
    assert by_name["mnr"].margin == pytest.approx(by_name["mn"].margin, abs=1e-6)
    assert saturation.largest_vgs(result.neutralizers) == pytest.approx(0.2, abs=1e-9)


def test_device_on_one_signal_net_with_its_gate_on_a_rail_is_a_dummy():
    devices = {
        "m.xn": saturation.Device("m.xn", "out", "in", "out", "0"),
        "m.xd": saturation.Device("m.xd", "tail", "0", "tail", "0"),
        "m.xp": saturation.Device("m.xp", "out", "in", "0", "0"),
    }
    shown = {name: {"model": "nmod", "vth": "0.5", "vdsat": "0.1"} for name in devices}
    voltages = {"out": 0.7, "in": 0.9, "tail": 0.2, "0": 0.0, "vdd": 1.8}
    result = saturation.survey(devices, {"nmod": 1}, shown, voltages)
    assert names(result.neutralizers) == ["xn"]
    assert names(result.dummies) == ["xd"]
    assert names(result.saturated) == ["xp"]


def switch_case(gate_n, gate_p, drain_n):
    devices = {
        "m.xs": saturation.Device("m.xs", drain_n, "gn", "in", "in"),
        "m.xq": saturation.Device("m.xq", "a", "gp", "b", "vdd"),
        "m.xa": saturation.Device("m.xa", "out", "bias", "0", "0"),
    }
    models = {"nmod": 1, "pmod": -1}
    shown = {name: {"model": "nmod", "vth": "0.5", "vdsat": "0.1"} for name in devices}
    shown["m.xq"]["model"] = "pmod"
    voltages = {"tap": 0.901, "in": 0.9, "gn": gate_n, "a": 0.8, "b": 0.79, "gp": gate_p,
                "out": 0.9, "bias": 0.7, "x": 0.4, "vdd": 1.8}
    return saturation.survey(devices, models, shown, voltages)


def test_closed_switches_with_gates_on_their_rails_are_left_out():
    result = switch_case(1.8, 0.0, "tap")
    assert names(result.switches) == ["xq", "xs"]
    assert names(result.saturated) == ["xa"]


def test_a_device_in_triode_whose_gate_is_off_the_rail_is_still_held():
    result = switch_case(1.6, 0.3, "tap")
    assert names(result.switches) == []
    assert names(result.saturated) == ["xa", "xq", "xs"]
    assert saturation.least_margin(result.saturated).name == "m.xs"


def test_a_device_with_its_gate_on_the_rail_and_a_large_vds_is_still_held():
    result = switch_case(1.8, 0.0, "x")
    assert names(result.switches) == ["xq"]
    assert "xs" in names(result.saturated)


def test_survey_needs_the_supply_voltage():
    devices = {"m.xa": saturation.Device("m.xa", "out", "bias", "0", "0")}
    shown = {"m.xa": {"model": "nmod", "vth": "0.5", "vdsat": "0.1"}}
    with pytest.raises(MeasureError, match="vdd"):
        saturation.survey(devices, {"nmod": 1}, shown, {"out": 0.9, "bias": 0.7})
