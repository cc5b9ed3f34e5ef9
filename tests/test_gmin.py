import pytest

from measure import MeasureError
from measure.gmin import largest_shift


def test_largest_move_is_found():
    first = {"a": 0.9, "b": 1.308, "vdd#branch": -1e-3}
    second = {"a": 0.9001, "b": 1.708, "vdd#branch": -2e-3}
    node, shift = largest_shift(first, second)
    assert node == "b"
    assert shift == pytest.approx(0.4)


def test_branch_currents_are_not_nodes():
    node, shift = largest_shift({"a": 1.0, "v1#branch": 0.0}, {"a": 1.0, "v1#branch": 5.0})
    assert (node, shift) == ("a", 0.0)


def test_different_nodes_fail():
    with pytest.raises(MeasureError, match="different nodes"):
        largest_shift({"a": 1.0}, {"b": 1.0})


def test_no_nodes_fail():
    with pytest.raises(MeasureError, match="no node voltage"):
        largest_shift({"v1#branch": 0.0}, {"v1#branch": 0.0})
