import math
from pathlib import Path

import numpy as np
import pytest

from conftest import run_case
from measure import MeasureError, admittance, wrdata

FREQ = 100e3
OMEGA = 2 * math.pi * FREQ
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "strip.spice").read_text()


def pins(floating, shunt=0.0):
    """Phasors of a balanced drive across an admittance between the pins and one from each pin to ground."""
    v_p = 0.5 * np.exp(0.2j)
    v_n = -v_p
    i_p = floating * (v_p - v_n) + shunt * v_p
    i_n = floating * (v_n - v_p) + shunt * v_n
    return v_p, v_n, i_p, i_n


def test_conductance_in_parallel_leaves_capacitance_exact():
    conductance, capacitance = 1e-3, 2e-12
    phasors = pins(conductance + 1j * OMEGA * capacitance)
    assert conductance > 100 * OMEGA * capacitance
    assert admittance.differential_capacitance(*phasors, FREQ) == pytest.approx(capacitance, rel=1e-9)
    magnitude_reading = abs(admittance.differential_admittance(*phasors)) / OMEGA
    assert magnitude_reading > 100 * capacitance


def test_capacitor_between_pins_reads_its_value_and_shunts_read_half():
    phasors = pins(1j * OMEGA * 1e-12, shunt=1j * OMEGA * 0.4e-12)
    assert admittance.differential_capacitance(*phasors, FREQ) == pytest.approx(1.2e-12, rel=1e-9)


def test_reversed_currents_give_negative_capacitance_and_no_ratio():
    v_p, v_n, i_p, i_n = pins(1j * OMEGA * 1e-12)
    reversed_reading = admittance.differential_capacitance(v_p, v_n, -i_p, -i_n, FREQ)
    assert reversed_reading == pytest.approx(-1e-12, rel=1e-9)
    with pytest.raises(MeasureError, match="must be positive"):
        admittance.cin_ratio(0.3e-12, reversed_reading)


def test_ngspice_meter_currents_and_source_currents(tmp_path):
    run_case("cin.cir", tmp_path)
    record = wrdata.read(tmp_path / "cin.txt", complex_data=True)
    assert list(record.scale) == [FREQ]

    def reading(positive, negative):
        phasors = [record[name][0] for name in ("v(inp)", "v(inn)", positive, negative)]
        return admittance.differential_capacitance(*phasors, FREQ)

    assert reading("i(vmp)", "i(vmn)") == pytest.approx(1.2e-12, rel=1e-6)
    assert reading("i(vp)", "i(vn)") == pytest.approx(-1.2e-12, rel=1e-6)


def test_ratio():
    assert admittance.cin_ratio(0.3e-12, 1e-12) == pytest.approx(0.3)
    assert admittance.cin_ratio(-0.7e-12, 1e-12) == pytest.approx(0.7)
    with pytest.raises(MeasureError, match="not finite"):
        admittance.cin_ratio(math.nan, 1e-12)


def test_zero_differential_voltage_raises():
    with pytest.raises(MeasureError, match="differential input voltage is zero"):
        admittance.differential_admittance(0.5, 0.5, 1e-6, 1e-6)


def test_phasor_is_taken_at_a_sweep_point_only():
    freq = np.array([10e3, 100e3, 1e6])
    values = np.array([1 + 1j, 2 + 2j, 3 + 3j])
    assert admittance.phasor_at(freq, values, 100e3) == 2 + 2j
    with pytest.raises(MeasureError, match="0 points at 200000 Hz"):
        admittance.phasor_at(freq, values, 200e3)


def kept_names(text):
    return [line.split()[0] for line in text.splitlines() if line and line[0] in "XxMm"]


def test_strip_inside_one_subcircuit():
    text, count = admittance.strip_shorted_devices(NETLIST, "FDA")
    assert count == 2
    assert kept_names(text) == ["XM1", "XM2", "XR1", "XMB1", "XMB2", "Mtop"]
    assert "+ sky130_fd_pr__nfet_01v8\n" not in text
    assert "+ w = 2 l = 1" not in text
    assert "+ w=4 l=0.5 nf=2\n" in text
    assert "* comment inside a continued statement\n" in text
    assert text.count("\n") == NETLIST.count("\n") - 4


def test_strip_everywhere():
    text, count = admittance.strip_shorted_devices(NETLIST)
    assert count == 4
    assert kept_names(text) == ["XM1", "XM2", "XR1", "XMB1"]


def test_strip_other_subcircuit():
    text, count = admittance.strip_shorted_devices(NETLIST, "bias")
    assert count == 1
    assert "XCN1" in text and "XMB2" not in text


def test_strip_unknown_subcircuit_raises():
    with pytest.raises(MeasureError, match="no .subckt amp"):
        admittance.strip_shorted_devices(NETLIST, "amp")


def test_strip_with_nothing_to_remove_raises():
    netlist = ".subckt fda a b vss\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(MeasureError, match="no MOS instance"):
        admittance.strip_shorted_devices(netlist, "fda")


@pytest.mark.parametrize("netlist, message", [
    (".subckt fda a b\nXM1 a b a a sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    (".ends\n", ".ends without"),
    ("+ w=1\n", "nothing to continue"),
])
def test_strip_malformed_netlist_raises(netlist, message):
    with pytest.raises(MeasureError, match=message):
        admittance.strip_shorted_devices(netlist)


def ac_file(path, capacitance):
    freq = np.array([10e3, 100e3, 1e6])
    omega = 2 * np.pi * freq
    v_p = np.full(3, 0.5 + 0j)
    i_p = 1j * omega * capacitance * 1.0 + 1e-4
    path.write_text(wrdata.format_text("frequency", freq, {
        "v(inp)": v_p, "v(inn)": -v_p, "ip": i_p, "in": -i_p}))
    return path


def test_command_line_capacitance_and_ratio(tmp_path, capsys):
    with_path = ac_file(tmp_path / "cin.txt", 0.4e-12)
    without_path = ac_file(tmp_path / "cin_bare.txt", 1.6e-12)
    status = admittance.main(["cin", str(with_path), "--without", str(without_path),
                              "--vp", "v(inp)", "--vn", "v(inn)", "--ip", "ip", "--in", "in"])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["cin_ff"]) == pytest.approx(400, rel=1e-6)
    assert float(figures["cin_without_ff"]) == pytest.approx(1600, rel=1e-6)
    assert float(figures["cin_ratio"]) == pytest.approx(0.25, rel=1e-6)


def test_command_line_strip(tmp_path, capsys):
    source = tmp_path / "fda.spice"
    target = tmp_path / "fda_bare.spice"
    source.write_text(NETLIST)
    assert admittance.main(["strip", str(source), str(target), "--subckt", "fda"]) == 0
    assert capsys.readouterr().out == "removed = 2\n"
    assert target.read_text() == admittance.strip_shorted_devices(NETLIST, "fda")[0]


def test_command_line_strip_failure(tmp_path, capsys):
    source = tmp_path / "fda.spice"
    source.write_text(NETLIST)
    assert admittance.main(["strip", str(source), str(tmp_path / "out.spice"), "--subckt", "amp"]) != 0
    assert "no .subckt amp" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


FINGERS = """* one device a finger, as Magic extracts it
.subckt fda_stage1 inp inn o1p o1n vdd vss
X0 tail inp o1n vss sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=2.8 ps=20.28 w=20 l=0.25
X1 o1p inp o1p vss sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=403.2 ps=2920.32 w=20 l=0.25
X2 o1n inn o1n vss sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=0 ps=0 w=20 l=0.25
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25
X4 O1P INP O1P vss sky130_fd_pr__nfet_01v8 w=20 l=0.25
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
X6 o1n vss o1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.25
X7 o1n inn o1n vss sky130_fd_pr__nfet_01v8
+ w=20 l=0.25
.ends fda_stage1

.subckt other inp o1p vss
X0 o1p inp o1p vss sky130_fd_pr__nfet_01v8 w=20 l=0.25
.ends other
"""

SCHEMATIC = """.subckt fda_stage1 inp inn o1p o1n vdd vss
XM1 o1n inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=4
XMN1 o1p inp o1p vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=2
XMN2 o1n inn o1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=2
.ends fda_stage1
"""


def strip_neutralizers(netlist):
    return admittance.strip_neutralizers(netlist, "fda_stage1", ("inp", "inn"), ("o1p", "o1n"))


def test_neutralizer_fingers_go_and_dummies_stay():
    text, found = strip_neutralizers(FINGERS)
    assert found == (4, 4, pytest.approx(80))
    assert kept_names(text) == ["X0", "X3", "X5", "X6", "X0"]
    assert "+ w=20 l=0.25\n" not in text


def test_fingers_match_the_schematic_devices():
    _, reference = strip_neutralizers(SCHEMATIC)
    assert reference == (2, 4, pytest.approx(80))
    admittance.check_neutralizers(strip_neutralizers(FINGERS)[1], reference)


def test_multiplier_counts_fingers_and_width():
    netlist = ".subckt fda_stage1 inp o1p vss\nXMN1 o1p inp o1p vss sky130_fd_pr__nfet_01v8 w=40u l=0.25 nf=2 m=2\n.ends\n"
    assert strip_neutralizers(netlist)[1] == (1, 4, pytest.approx(80))


@pytest.mark.parametrize("found, message", [
    ((3, 3, 60.0), "removed 3 neutralizer fingers, the schematic has 4"),
    ((4, 4, 81.0), "removed 81 um of neutralizer width"),
])
def test_missing_finger_or_wrong_width_fails(found, message):
    with pytest.raises(MeasureError, match=message):
        admittance.check_neutralizers(found, (2, 4, 80.0))


@pytest.mark.parametrize("netlist, message", [
    (FINGERS.replace("X2 o1n inn o1n vss sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=0 ps=0 w=20",
                     "X2 o1n inn o1n vss sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=0 ps=0 w=2x0"), "not a number"),
    (FINGERS.replace("X4 O1P INP O1P vss sky130_fd_pr__nfet_01v8 w=20 l=0.25",
                     "X4 O1P INP O1P vss sky130_fd_pr__nfet_01v8 l=0.25"), "has no w="),
    (FINGERS.replace(".subckt fda_stage1", ".subckt fda_stage2"), "no .subckt fda_stage1"),
    (FINGERS.replace(".ends fda_stage1\n", ""), "has no .ends"),
    (FINGERS.replace("o1p inp o1p", "o1p inp tail").replace("o1n inn o1n", "o1n inn tail").replace("O1P INP O1P", "O1P INP tail"),
     "no neutralizer"),
    ("", "no .subckt fda_stage1"),
])
def test_garbled_or_missing_netlist_fails(netlist, message):
    with pytest.raises(MeasureError, match=message):
        strip_neutralizers(netlist)
