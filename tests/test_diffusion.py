from pathlib import Path
from types import SimpleNamespace

import pytest

from measure import MeasureError, diffusion

ROOT = Path(__file__).resolve().parent.parent
PITCH = 0.28

SCHEMATIC = """
.subckt cell a b vdd vss
XA a g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 sa=1 sb=2 sd=0.28
XB b g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XC vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
.ends cell
"""


def row(x0, length, width, sequence, kind="n"):
    """A drawn row of contiguous fingers: sequence alternates source/drain nets and gate nets."""
    gates = []
    left = x0 + 0.265
    for index, gate in enumerate(sequence[1::2]):
        gates.append((left, gate, sequence[2 * index], sequence[2 * index + 2]))
        left += length + PITCH
    x1 = left - PITCH + 0.265
    return SimpleNamespace(x0=x0, x1=x1, length=length, width=width, kind=kind, gates=gates)


def test_single_finger_inverse_distances():
    assert diffusion.inverse_distances(1.0, 3.0, 0.0, 0.5, 1) == pytest.approx((1 / 1.25, 1 / 3.25))


def test_two_fingers_count_the_second_gate_further_out():
    inv_sa, inv_sb = diffusion.inverse_distances(1.0, 2.0, 0.5, 0.5, 2)
    assert inv_sa == pytest.approx((1 / 1.25 + 1 / 2.25) / 2)
    assert inv_sb == pytest.approx((1 / 2.25 + 1 / 3.25) / 2)


def test_contiguous_device_gives_back_its_own_geometry():
    # two dummies, then four fingers of one device sharing alternate drains
    drawn = row(10.0, 0.5, 2, ["vss", "vss", "vss", "vss", "vss", "g", "a", "g", "vss", "g", "a", "g", "vss",
                               "vss", "vss", "vss", "vss"])
    devices = diffusion.read_devices(".subckt c a vss\nXA a g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4\n.ends\n", "c")
    fingers = diffusion.drawn_fingers([drawn], devices)["XA"]
    sa, sb, sd = diffusion.equivalent(fingers, 0.5)
    assert sd == pytest.approx(PITCH, abs=1e-9)
    assert sa == pytest.approx(0.265 + 2 * (0.5 + PITCH), rel=1e-6)
    assert sb == pytest.approx(sa, rel=1e-6)


def test_device_at_one_end_has_the_short_side_first():
    drawn = row(0.0, 1.0, 2, ["b", "g", "vss", "vss", "vss", "vss", "vss", "vss", "vss"])
    devices = diffusion.read_devices(".subckt c b vss\nXB b g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1\n.ends\n", "c")
    sa, sb, sd = diffusion.equivalent(diffusion.drawn_fingers([drawn], devices)["XB"], 1.0)
    assert sa == pytest.approx(0.265)
    assert sb == pytest.approx(0.265 + 3 * (1.0 + PITCH))
    assert sd == 0.0


def test_interdigitated_device_keeps_its_inverse_sums():
    dummies = ["vss"] * 4
    drawn = row(0.0, 0.25, 2, dummies + ["vss", "g", "a", "g", "vss", "h", "b", "h"] * 2 + ["vss"] + dummies)
    devices = diffusion.read_devices(".subckt c a b vss\nXA a g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4\n"
                                     "XB b h vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4\n.ends\n", "c")
    fingers = diffusion.drawn_fingers([drawn], devices)
    for name in ("XA", "XB"):
        sa, sb, sd = diffusion.equivalent(fingers[name], 0.25)
        model = diffusion.inverse_distances(sa, sb, sd, 0.25, 4)
        assert model == pytest.approx(diffusion.drawn_inverses(fingers[name], 0.25), rel=1e-9)
    # XA's first finger is nearer the left edge than any of XB's
    assert diffusion.equivalent(fingers["XA"], 0.25)[0] < diffusion.equivalent(fingers["XB"], 0.25)[0]


def test_finger_with_no_device_fails():
    drawn = row(0.0, 0.5, 2, ["x", "g", "vss", "vss", "vss"])
    with pytest.raises(MeasureError, match="matches 0 schematic devices"):
        diffusion.drawn_fingers([drawn], diffusion.read_devices(SCHEMATIC, "cell"))


def test_finger_count_must_equal_nf():
    drawn = row(0.0, 0.5, 2, ["a", "g", "vss", "vss", "vss"])
    devices = diffusion.read_devices(".subckt c a vss\nXA a g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2\n.ends\n", "c")
    with pytest.raises(MeasureError, match="nf = 2 but 1 drawn"):
        diffusion.drawn_fingers([drawn], devices)


def test_wrong_length_does_not_match():
    drawn = row(0.0, 0.25, 2, ["b", "g", "vss", "vss", "vss"])
    with pytest.raises(MeasureError, match="matches 0"):
        diffusion.drawn_fingers([drawn], diffusion.read_devices(SCHEMATIC, "cell"))


def test_garbled_parameter_fails():
    with pytest.raises(MeasureError, match="not a number"):
        diffusion.read_devices(".subckt c a vss\nXA a g vss vss sky130_fd_pr__nfet_01v8 w=4u2 l=0.5\n.ends\n", "c")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no MOS device"):
        diffusion.read_devices(SCHEMATIC, "other")


def test_schematic_stress_matches_the_drawn_rows():
    """sa, sb and sd typed in fda_stage1's schematic give the drawn rows' inverse sums within 1%."""
    devices = diffusion.read_devices((ROOT / "circuits" / "fda_stage1.spice").read_text(), "fda_stage1")
    fingers = diffusion.drawn_fingers(diffusion.load_rows(ROOT / "layout" / "fda_stage1.py"), devices)
    for device in devices:
        missing = [key for key in ("sa", "sb", "sd") if key not in device.params]
        assert not missing, f"{device.name} has no {', '.join(missing)}"
        length = device.params["l"]
        typed = diffusion.inverse_distances(device.params["sa"], device.params["sb"], device.params["sd"],
                                            length, device.fingers)
        drawn = diffusion.drawn_inverses(fingers[device.name], length)
        assert typed[0] + typed[1] == pytest.approx(drawn[0] + drawn[1], rel=0.01), device.name
        assert typed == pytest.approx(drawn, rel=0.01), device.name
        if device.fingers > 1:
            assert device.params["sd"] > 0, f"{device.name}: BSIM4 ignores sa and sb when nf > 1 and sd = 0"


def test_device_on_islands_of_its_own_keeps_its_inverse_sums():
    # eight single-finger islands, each with two dummies a side, 40 um apart
    islands = [row(40.0 * k, 1.0, 2, ["vdd"] * 4 + ["vdd", "g", "a", "vdd", "vdd"] + ["vdd"] * 4, kind="p")
               for k in range(8)]
    devices = diffusion.read_devices(".subckt c a vdd\nXA a g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8\n"
                                     "XD a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8\n.ends\n", "c")
    fingers = diffusion.drawn_fingers(islands, devices)["XA"]
    assert [round(sa, 3) for _, sa, _ in fingers] == [0.265 + 2 * 1.28] * 8
    sa, sb, sd = diffusion.equivalent(fingers, 1.0)
    assert 0 < sd < 40.0 - 1.0
    model = diffusion.inverse_distances(sa, sb, sd, 1.0, 8)
    assert model == pytest.approx(diffusion.drawn_inverses(fingers, 1.0), rel=1e-9)
