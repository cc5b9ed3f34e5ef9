import numpy as np
import pytest

from measure import MeasureError
from measure.junctions import forward_bias, rail_bias, worst_junction


def record(**vectors):
    return {name: np.asarray(values, dtype=float) for name, values in vectors.items()}


def test_p_well_forward_bias_is_body_less_diffusion():
    found = forward_bias(record(well=[0.9, 0.9], a=[0.9, 0.7], b=[1.0, 1.2]), "well", ["a", "b"], "n")
    assert found[0] == "a"
    assert found[1] == pytest.approx(0.2)


def test_n_well_forward_bias_is_diffusion_less_body():
    found = forward_bias(record(well=[1.8, 1.0], a=[0.9, 1.1]), "well", ["a"], "p")
    assert found == ("a", pytest.approx(0.1))


def test_reverse_bias_comes_out_negative():
    assert forward_bias(record(well=[0.0], a=[0.9]), "well", ["a"], "n")[1] == pytest.approx(-0.9)


def test_rail_bias_takes_the_worse_side():
    supply = record(vdd=[1.8, 1.8], x=[-0.05, 1.9])
    assert rail_bias(supply, "x", "vdd") == pytest.approx(0.1)


def test_worst_junction_over_wells_and_rails():
    data = record(vdd=[1.8], well=[0.0], a=[0.9], x=[1.85])
    where, volts = worst_junction(data, {"well": ("n", ["a"])}, ["x"], "vdd")
    assert where == "x against the rails"
    assert volts == pytest.approx(0.05)


def test_unknown_kind_fails():
    with pytest.raises(MeasureError, match="kind"):
        forward_bias(record(well=[0.0], a=[0.0]), "well", ["a"], "x")


def test_nothing_to_judge_fails():
    with pytest.raises(MeasureError):
        worst_junction(record(vdd=[1.8]), {}, [], "vdd")
