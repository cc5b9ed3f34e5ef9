import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))

import fda_stage1 as cell  # noqa: E402

RAILS = {"n": "vss", "p": "vdd"}
CONDUCTORS = ("sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


@pytest.fixture(scope="module")
def drawn():
    return cell.rows()


@pytest.fixture(scope="module")
def nets(drawn):
    """Shapes of each labelled net, traced by KLayout's own connectivity through the drawn layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.top, []))
    layers = {name: l2n.make_layer(cell.layer_index[name], name) for name in CONDUCTORS if name != "sd"}
    layers["sd"] = l2n.make_layer(cell.layer_index["diff"], "diff") - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, cut, upper in (("sd", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"),
                              ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for metal in cell.LABELS:
        l2n.connect(layers[metal], l2n.make_text_layer(cell.layer_index[metal + "_label"], metal + "_label"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("fda_stage1")
    shapes = {}
    for name in ("o1p", "o1n", "inp", "inn"):
        net = circuit.net_by_name(name)
        assert net is not None, f"no net {name} in the drawn cell"
        shapes[name] = {layer: l2n.shapes_of_net(net, layers[layer], True) for layer in CONDUCTORS}
    return shapes


def test_rows_end_in_dummies(drawn):
    islands = db.Region(cell.top.shapes(cell.layer_index["diff"])).merged()
    for row in drawn:
        rail = RAILS[row.kind]
        inside = islands.interacting(db.Region(db.Box(cell.nm(row.x0), cell.nm(row.y0), cell.nm(row.x1), cell.nm(row.y1))))
        assert inside.count() == 1 and inside.bbox() == db.Box(cell.nm(row.x0), cell.nm(row.y0), cell.nm(row.x1), cell.nm(row.y1))
        ends = row.gates[:2] + row.gates[-2:]
        assert all(gate == rail for _, gate, _, _ in ends), f"row at x {row.x0:g}, y {row.y0:g} has an active end finger"
        assert row.gates[2][1] != rail and row.gates[-3][1] != rail
        # each dummy off: source and drain on one net, or one of them on the rail with the gate
        assert all(left == right or rail in (left, right) for _, _, left, right in ends)


def piecewise(region):
    """The image of a region under the cell's symmetry: a half-turn inside each listed part,
    a mirror about the axis elsewhere."""
    image = db.Region()
    rest = region.dup()
    for (x0, y0, x1, y1), (x, y) in cell.half_turns:
        part = db.Region(db.Box(cell.nm(x0), cell.nm(y0), cell.nm(x1), cell.nm(y1)))
        image += (region & part).transformed(db.Trans(db.Trans.R180, db.Vector(cell.nm(2 * x), cell.nm(2 * y))))
        rest -= part
    image += rest.transformed(db.Trans(db.Trans.M90, db.Vector(cell.nm(2 * cell.axis), 0)))
    return image


@pytest.mark.parametrize("first, second", [("o1p", "o1n"), ("inp", "inn")])
def test_halves_are_images(nets, first, second):
    assert not nets[first]["met1"].is_empty() and not nets[second]["met1"].is_empty()
    for layer in CONDUCTORS:
        difference = piecewise(nets[first][layer]) ^ nets[second][layer]
        assert difference.is_empty(), f"{first} on {layer} maps onto {second} but for {difference.bbox()}"
