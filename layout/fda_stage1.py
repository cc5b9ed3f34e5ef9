#!/usr/bin/env python3
"""Draws fda_stage1 in plain klayout.db shapes and writes its GDS and a picture of it."""

import argparse
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# device sizes, um (finger width, length, fingers per device)
PAIR_W, PAIR_L, PAIR_FINGERS = 20, 0.25, 72
NEUTRALIZER_FINGERS = 36
TAIL_W, TAIL_L, TAIL_FINGERS = 10, 1, 18
REPLICA_W, REPLICA_L, REPLICA_FINGERS = 20, 0.25, 4
REFERENCE_W, REFERENCE_L = 10, 1
FIXED_W, FIXED_L, FIXED_FINGERS = 10, 1, 9
CMFB_W, CMFB_L, CMFB_FINGERS = 10, 0.35, 8
DUMMY_FINGERS = 2

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# contacted finger geometry
CONTACT = 0.17
GATE_TO_CONTACT = 0.055
INNER = 2 * GATE_TO_CONTACT + CONTACT
END = GATE_TO_CONTACT + CONTACT + 0.04
STRIP = 0.26
BUS = 0.8
PAD_LICON = 0.235
BUS_GAP = 0.175

layout = top = layer_index = None
drawn_rows = []


def new_layout():
    """Start an empty cell, so that the rows can be drawn again from a test."""
    global layout, top, layer_index
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fda_stage1")
    layer_index = {name: layout.layer(*number) for name, number in {**LAYERS, **{k + "_label": v for k, v in LABELS.items()}}.items()}
    drawn_rows.clear()


def nm(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(layer, text, x, y):
    top.shapes(layer_index[layer + "_label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside the given box."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) // pitch + 1 + 1e-9))
    rows = max(1, int((y1 - y0 - size) // pitch + 1 + 1e-9))
    left = round(((x0 + x1) - (columns - 1) * pitch - size) / 2 * 200) / 200
    bottom = round(((y0 + y1) - (rows - 1) * pitch - size) / 2 * 200) / 200
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    """Metal pads from met<low> to met<high> over one box, with the vias between."""
    for level in range(low, high + 1):
        box(f"met{level}", x0, y0, x1, y1)
    for level in range(low, high):
        if level == 1:
            cuts("via", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.15, 0.17)
        else:
            cuts("via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)


class Row:
    """One diffusion island of contacted fingers.

    sequence alternates source/drain nets and gate nets: [sd, gate, sd, ..., gate, sd].
    Gates are contacted on the side that gate_side gives for their net, if any. Strips run the
    finger's height in met1 unless straps gives a net its own span.
    """

    def __init__(self, x, y, width, length, sequence, gate_side, kind="n", straps=None):
        self.x0, self.y0, self.y1 = x, y, y + width
        self.width, self.length, self.kind = width, length, kind
        self.straps = straps or {}
        self.sd = []
        self.pads = []
        self.gates = []
        drawn_rows.append(self)
        fingers = (len(sequence) - 1) // 2
        self.x1 = x + 2 * END + fingers * length + (fingers - 1) * INNER
        box("diff", self.x0, self.y0, self.x1, self.y1)

        pitch = length + INNER
        for index, net in enumerate(sequence[0::2]):
            if index == 0:
                centre = x + 0.04 + CONTACT / 2
            elif index == fingers:
                centre = self.x1 - 0.04 - CONTACT / 2
            else:
                centre = x + END + index * pitch - INNER / 2
            self.sd.append((centre, net))
            self.contact_strip(centre, net)

        npc = {}
        for index, net in enumerate(sequence[1::2]):
            left = x + END + index * pitch
            self.gates.append((left, net, sequence[2 * index], sequence[2 * index + 2]))
            centre = left + length / 2
            side = gate_side.get(net)
            bottom, top_ = self.y0 - 0.13, self.y1 + 0.13
            if side:
                licon = self.y1 + PAD_LICON if side == "top" else self.y0 - PAD_LICON - CONTACT
                pad_half = max(length, CONTACT + 0.1) / 2
                pad = (licon - 0.08, licon + CONTACT + 0.08)
                box("poly", centre - pad_half, pad[0], centre + pad_half, pad[1])
                if side == "top":
                    top_ = pad[0]
                else:
                    bottom = pad[1]
                box("licon", centre - CONTACT / 2, licon, centre + CONTACT / 2, licon + CONTACT)
                box("li", centre - CONTACT / 2, pad[0], centre + CONTACT / 2, pad[1])
                box("mcon", centre - CONTACT / 2, licon, centre + CONTACT / 2, licon + CONTACT)
                self.pads.append((centre, net, side))
                npc.setdefault(side, []).append((centre, licon))
            box("poly", left, bottom, left + length, top_)

        # one nitride cut a side, since cuts closer than 0.27 must merge
        for places in npc.values():
            xs = [place[0] for place in places]
            licon = places[0][1]
            box("npc", min(xs) - CONTACT / 2 - 0.1, licon - 0.1, max(xs) + CONTACT / 2 + 0.1, licon + CONTACT + 0.1)

        implant = "nsdm" if kind == "n" else "psdm"
        box(implant, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

    def contact_strip(self, centre, net):
        half = CONTACT / 2
        cuts("licon", centre - half, self.y0 + 0.1, centre + half, self.y1 - 0.1, CONTACT, 0.17)
        box("li", centre - half, self.y0 + 0.02, centre + half, self.y1 - 0.02)
        low, high = self.straps.get(net, (self.y0, self.y1))
        cuts("mcon", centre - half, max(low, self.y0 + 0.04) + 0.06, centre + half, min(high, self.y1 - 0.04) - 0.06, CONTACT, 0.19)
        box("met1", centre - STRIP / 2, low, centre + STRIP / 2, high)

    def strips(self, net):
        return [x for x, name in self.sd if name == net]

    def extend(self, net, y):
        """Run the strips of one net on in met1 to a rail at height y."""
        for x in self.strips(net):
            box("met1", x - STRIP / 2, self.y0 if y < self.y0 else self.y1, x + STRIP / 2, y)

    def bus(self, net, reach=()):
        """met1 over the gate contacts of one net, on to any x in reach; returns its box."""
        xs = [x for x, name, _ in self.pads if name == net]
        side = [s for _, name, s in self.pads if name == net][0]
        if side == "top":
            y0, y1 = self.y1 + BUS_GAP, self.y1 + BUS_GAP + BUS
        else:
            y0, y1 = self.y0 - BUS_GAP - BUS, self.y0 - BUS_GAP
        x0, x1 = min([min(xs) - 0.145, *reach]), max([max(xs) + 0.145, *reach])
        box("met1", x0, y0, x1, y1)
        return x0, y0, x1, y1


def band(rows, net, y0, y1, reach=()):
    """met2 across the strips of one net, with a via column on each, on to any x in reach; returns its box."""
    xs = []
    for row in rows:
        for x in row.strips(net):
            xs.append(x)
            cuts("via", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085, 0.15, 0.17)
    x0, x1 = min([min(xs) - STRIP / 2, *reach]), max([max(xs) + STRIP / 2, *reach])
    box("met2", x0, y0, x1, y1)
    return x0, y0, x1, y1


def tap_rail(x0, x1, y, kind):
    """Substrate (p) or well (n) tap strip centred on y, strapped in met1."""
    box("tap", x0, y - 0.205, x1, y + 0.205)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts("licon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, CONTACT, 0.17)
    box("li", x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
    cuts("mcon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, CONTACT, 0.19)
    box("met1", x0, y - 0.3, x1, y + 0.3)


def dummy(x, y, width, length, rail, kind):
    """Dummy fingers with gate, source and drain on one rail, tied by a met1 plate up to that rail."""
    net = "vss" if kind == "n" else "vdd"
    row = Row(x, y, width, length, [net] * (2 * DUMMY_FINGERS + 1), {net: "top"}, kind)
    box("met1", row.x0 - 0.005, row.y0, row.x1 + 0.005, rail)
    return row


def width_of(fingers, length):
    return 2 * END + fingers * length + (fingers - 1) * INNER


def load_sequence(fingers, gate):
    """Common-centroid order of the two load halves (o1p, o1n), sources on vdd."""
    if fingers % 2:
        pairs = ["o1n" if index % 2 == 0 else "o1p" for index in range(fingers - 1)]
        sequence = ["o1p", gate, "vdd"]
    else:
        pairs = [["o1p", "o1n", "o1n", "o1p"][index % 4] for index in range(fingers)]
        sequence = ["vdd"]
    for drain in pairs:
        sequence += [gate, drain, gate, "vdd"]
    if fingers % 2:
        sequence += [gate, "o1n"]
    return sequence


def pair_sequence():
    """Pair and neutralizer fingers in groups of three, mirrored about the centre.

    Group A is XM1, XMN2, XM1 on o1n and group B is XM2, XMN1, XM2 on o1p, so every
    finger on inp faces two o1n edges (XM1) or two o1p edges (XMN1) in equal number.
    """
    assert PAIR_FINGERS == 2 * NEUTRALIZER_FINGERS
    half = ["A", "B"] * (NEUTRALIZER_FINGERS // 2)
    groups = half + half[::-1]
    sequence = ["tail"]
    for group in groups:
        if group == "A":
            sequence += ["inp", "o1n", "inn", "o1n", "inp", "tail"]
        else:
            sequence += ["inn", "o1p", "inp", "o1p", "inn", "tail"]
    return sequence


def replica_sequence(first, second, drain, source):
    sequence = [source]
    for gate in (first, second):
        for _ in range(REPLICA_FINGERS // 2):
            sequence += [gate, drain, gate, source]
    return sequence


def draw():
    assert TAIL_FINGERS % 2 == 0 and REPLICA_FINGERS % 2 == 0

    pair_width = width_of(2 * (PAIR_FINGERS + NEUTRALIZER_FINGERS), PAIR_L)
    dummy_width = width_of(DUMMY_FINGERS, PAIR_L)
    left_edge = 1.6
    centre = left_edge + dummy_width + 0.27 + pair_width / 2
    right_edge = centre + (centre - left_edge)

    # heights, bottom up
    rail_low = 0.3
    replica_y = 1.2
    tail_y = replica_y + REPLICA_W - TAIL_W
    lower_top = replica_y + REPLICA_W
    rail_mid = lower_top + BUS_GAP + BUS + 0.14 + 0.3 + 0.15
    pair_y = rail_mid + 0.3 + 0.14 + BUS + BUS_GAP + 0.1
    pair_top = pair_y + PAIR_W
    rail_high = pair_top + BUS_GAP + BUS + 0.14 + 0.3 + 0.15
    load_y = rail_high + 0.3 + 0.14 + BUS + BUS_GAP + 0.6
    load_top = load_y + max(FIXED_W, CMFB_W)
    rail_vdd = load_top + 1.2

    # pair and neutralizers, dummies at both ends
    # The o1n band lies low by the inn bus and the o1p band high by the inp bus, so each output
    # band sits next to the gate it neutralizes. Strips carry met1 only across their own band,
    # which keeps the bands off the other nets' met1 and the o1 to tail coupling small.
    spans = {"o1n": (1.0, 6.0), "tail": (7.5, 12.5), "o1p": (14.0, 19.0)}
    straps = {net: (pair_y + low - 0.3, pair_y + high + 0.3) for net, (low, high) in spans.items()}
    pair = Row(centre - pair_width / 2, pair_y, PAIR_W, PAIR_L, pair_sequence(), {"inp": "top", "inn": "bottom"},
               straps=straps)
    first = dummy(pair.x0 - 0.27 - dummy_width, pair_y, PAIR_W, PAIR_L, rail_high, "n")
    last = dummy(pair.x1 + 0.27, pair_y, PAIR_W, PAIR_L, rail_high, "n")
    box("nsdm", first.x0 - 0.125, pair_y - 0.125, last.x1 + 0.125, pair_top + 0.125)
    inp_bus = pair.bus("inp")
    inn_bus = pair.bus("inn")
    label("met1", "inp", centre, (inp_bus[1] + inp_bus[3]) / 2)
    label("met1", "inn", centre, (inn_bus[1] + inn_bus[3]) / 2)

    o1n_band, tail_band, o1p_band = (band([pair], net, pair_y + spans[net][0], pair_y + spans[net][1])
                                     for net in ("o1n", "tail", "o1p"))
    label("met2", "o1n", centre, (o1n_band[1] + o1n_band[3]) / 2)
    label("met2", "o1p", centre, (o1p_band[1] + o1p_band[3]) / 2)

    # tail row with the reference slices, and the replica pairs on either side
    tail_width = width_of(TAIL_FINGERS + 2, TAIL_L)
    replica_width = width_of(2 * REPLICA_FINGERS, REPLICA_L)
    gap = 3.0
    # XMTR and XMTR2 are the end fingers of the tail row, so they share its W and L
    assert REFERENCE_W == TAIL_W and REFERENCE_L == TAIL_L
    tail_sequence = ["tr", "nbias", "vss"] + ["nbias", "tail", "nbias", "vss"] * (TAIL_FINGERS // 2) + ["nbias", "tr2"]
    tail = Row(centre - tail_width / 2, tail_y, TAIL_W, TAIL_L, tail_sequence, {"nbias": "top"})
    left = Row(tail.x0 - gap - replica_width, replica_y, REPLICA_W, REPLICA_L,
               replica_sequence("inp", "inn", "nbias", "tr"), {"inp": "top", "inn": "top"})
    right = Row(tail.x1 + gap, replica_y, REPLICA_W, REPLICA_L,
                replica_sequence("inn", "inp", "pbias", "tr2"), {"inp": "top", "inn": "top"})
    tail.extend("vss", rail_low)
    box("nsdm", left.x0 - 0.125, replica_y - 0.125, right.x1 + 0.125, lower_top + 0.125)

    left_gap = (left.x1 + tail.x0) / 2
    nbias_bus = tail.bus("nbias", reach=(left_gap - 0.5,))
    label("met1", "nbias", centre, (nbias_bus[1] + nbias_bus[3]) / 2)
    band([left, tail], "tr", replica_y + 11.0, replica_y + 14.0)
    band([tail, right], "tr2", replica_y + 11.0, replica_y + 14.0)
    tail_low = band([tail], "tail", replica_y + 15.0, replica_y + 19.0)
    nbias_band = band([left], "nbias", replica_y + 1.0, replica_y + 8.0, reach=(left_gap + 0.5,))
    pbias_far = right_edge + 2.0
    pbias_band = band([right], "pbias", replica_y + 1.0, replica_y + 8.0, reach=(pbias_far + 0.5,))

    # nbias from the replica drains up to the tail gates
    box("met3", left_gap - 0.5, nbias_band[1], left_gap + 0.5, nbias_bus[3])
    stack(left_gap - 0.5, nbias_band[1], left_gap + 0.5, nbias_band[3], 2, 3)
    stack(left_gap - 0.5, nbias_bus[1], left_gap + 0.5, nbias_bus[3], 1, 3)

    # replica gates reach the pair's gate buses in met3
    for row in (left, right):
        for net, bus_box in (("inp", inp_bus), ("inn", inn_bus)):
            segment = row.bus(net)
            x = (segment[0] + segment[2]) / 2
            stack(x - 0.5, segment[1], x + 0.5, segment[3], 1, 3)
            stack(x - 0.5, bus_box[1], x + 0.5, bus_box[3], 1, 3)
            box("met3", x - 0.5, segment[1], x + 0.5, bus_box[3])

    # tail joins in met3
    for offset in (-6.0, 6.0):
        x = centre + offset
        box("met3", x - 0.5, tail_low[1], x + 0.5, tail_band[3])
        stack(x - 0.5, tail_low[1], x + 0.5, tail_low[3], 2, 3)
        stack(x - 0.5, tail_band[1], x + 0.5, tail_band[3], 2, 3)

    # PMOS loads in their own well: CMFB share, fixed share, dummies at both ends
    cmfb_width = width_of(2 * CMFB_FINGERS, CMFB_L)
    fixed_width = width_of(2 * FIXED_FINGERS, FIXED_L)
    load_gap = 2.0
    load_span = width_of(DUMMY_FINGERS, CMFB_L) + 0.27 + cmfb_width + load_gap + fixed_width + 0.27 + width_of(DUMMY_FINGERS, FIXED_L)
    x = centre - load_span / 2
    dummy(x, load_y, CMFB_W, CMFB_L, rail_vdd, "p")
    x += width_of(DUMMY_FINGERS, CMFB_L) + 0.27
    cmfb = Row(x, load_y, CMFB_W, CMFB_L, load_sequence(CMFB_FINGERS, "cmc"), {"cmc": "bottom"}, "p")
    x = cmfb.x1 + load_gap
    fixed = Row(x, load_y, FIXED_W, FIXED_L, load_sequence(FIXED_FINGERS, "pbias"), {"pbias": "bottom"}, "p")
    load_dummy = dummy(fixed.x1 + 0.27, load_y, FIXED_W, FIXED_L, rail_vdd, "p")
    for row in (cmfb, fixed):
        row.extend("vdd", rail_vdd)
    cmc_bus = cmfb.bus("cmc")
    pbias_bus = fixed.bus("pbias", reach=(pbias_far + 0.5,))
    label("met1", "cmc", (cmc_bus[0] + cmc_bus[2]) / 2, (cmc_bus[1] + cmc_bus[3]) / 2)
    label("met1", "pbias", (fixed.x0 + fixed.x1) / 2, (pbias_bus[1] + pbias_bus[3]) / 2)
    load_o1n = band([cmfb, fixed], "o1n", load_y + 0.5, load_y + 3.0)
    load_o1p = band([cmfb, fixed], "o1p", load_y + 3.8, load_y + 6.3)
    box("psdm", cmfb.x0 - 0.125 - width_of(DUMMY_FINGERS, CMFB_L) - 0.27, load_y - 0.125, load_dummy.x1 + 0.125, load_top + 0.125)
    tap_rail(left_edge, right_edge, rail_vdd, "n")
    box("nwell", centre - load_span / 2 - 1.0, load_y - 1.0, centre + load_span / 2 + 1.0, rail_vdd + 0.205 + 0.4)
    box("nwell", left_edge - 0.18, rail_vdd - 0.385, right_edge + 0.18, rail_vdd + 0.605)
    label("met1", "vdd", centre, rail_vdd)

    # pbias from the right replica up the far side
    box("met3", pbias_far - 0.5, pbias_band[1], pbias_far + 0.5, pbias_bus[3])
    stack(pbias_far - 0.5, pbias_band[1], pbias_far + 0.5, pbias_band[3], 2, 3)
    stack(pbias_far - 0.5, pbias_bus[1], pbias_far + 0.5, pbias_bus[3], 1, 3)

    # outputs up to the loads in met3, o1p and o1n side by side
    for offset in (-12.0, 0.0, 12.0):
        for net, shift, low, high in (("o1p", -0.8, o1p_band, load_o1p), ("o1n", 0.8, o1n_band, load_o1n)):
            x = centre + offset + (shift if offset <= 0 else -shift)
            box("met3", x - 0.5, low[1], x + 0.5, high[3])
            stack(x - 0.5, low[1], x + 0.5, low[3], 2, 3)
            stack(x - 0.5, high[1], x + 0.5, high[3], 2, 3)

    # substrate taps, joined at both ends
    for y in (rail_low, rail_mid, rail_high):
        tap_rail(left_edge, right_edge, y, "p")
    for x in (left_edge, right_edge - 0.6):
        box("met1", x, rail_low, x + 0.6, rail_high)
    label("met1", "vss", centre, rail_low)


def rows():
    """Every diffusion row as drawn: x0 and x1, width, length, kind and its gates, each as
    (left edge, gate net, net on the left, net on the right)."""
    new_layout()
    draw()
    return list(drawn_rows)


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.clear_layers()
    colours = {
        "nwell": 0xc0c0c0, "diff": 0x2ca02c, "tap": 0x8c564b, "poly": 0xd62728, "li": 0x9467bd,
        "met1": 0x1f77b4, "met2": 0xff7f0e, "met3": 0x17becf,
    }
    for name, colour in colours.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{LAYERS[name][0]}/{LAYERS[name][1]}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if name in ("met2", "met3") else 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 800)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "fda_stage1.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "plots" / "fda_stage1_layout.png"))
    parser.add_argument("--no-png", action="store_true")
    args = parser.parse_args()

    new_layout()
    draw()
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    for layer in layout.layer_indexes():
        region = db.Region(top.shapes(layer))
        if layer in [layer_index[name] for name in LAYERS]:
            top.shapes(layer).clear()
            top.shapes(layer).insert(region.merged())
    layout.write(str(gds))
    if not args.no_png:
        render(gds, Path(args.png))


if __name__ == "__main__":
    main()
