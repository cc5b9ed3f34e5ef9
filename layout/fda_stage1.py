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
REFERENCE_W = 10
REPLICA_W, REPLICA_L, REPLICA_FINGERS = 20, 0.25, 4
FIXED_W, FIXED_L, FIXED_FINGERS = 11.25, 1, 8
CMFB_W, CMFB_L, CMFB_FINGERS = 10, 0.35, 8
DUMMY_FINGERS = 2

# Active fingers of one load island: one for the fixed share, 2.825 um from both edges, near its
# bin's 3 um reference, and two on one drain for the CMFB share, 1.525 and 2.155 um from the
# edges, whose mean inverse matches its bin's 1.75 um.
FIXED_UNIT, CMFB_UNIT = 1, 2
ISLAND_GAP = 0.6

# output risers, x from the axis; each net's pair are the mirror images of the other net's
OUTPUT_RISERS = {"o1n": (-15.5, 11.5), "o1p": (-11.5, 15.5)}

# Order of the two halves A and B along a row: reversed, it is the other half's order, and
# both halves have their centroid at the row's centre.
HALVES = "ABBABAAB"

# the tail unit (two fingers on one drain) that XMTR takes, counted from the left; XMTR2 mirrors it
REFERENCE_UNIT = 4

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
# row edge to the centre of the tap rail beside it, past a gate bus
RAIL_GAP = 0.3 + 0.14 + BUS + BUS_GAP + 0.1
RISER = 1.0

layout = top = layer_index = None
drawn_rows = []
# (box, centre) of each part of the cell that is its own image under a half-turn about centre,
# with o1p and o1n and inp and inn swapped; the rest is its own mirror image about the axis
half_turns = []
axis = None


def new_layout():
    """Start an empty cell, so that the rows can be drawn again from a test."""
    global layout, top, layer_index
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fda_stage1")
    layer_index = {name: layout.layer(*number) for name, number in {**LAYERS, **{k + "_label": v for k, v in LABELS.items()}}.items()}
    drawn_rows.clear()
    half_turns.clear()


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


def riser(x, y0, y1, joins):
    """met3 at x from y0 to y1, with a via stack down to each (span, lowest metal) in joins."""
    box("met3", x - RISER / 2, y0, x + RISER / 2, y1)
    for (low, high), level in joins:
        stack(x - RISER / 2, low, x + RISER / 2, high, level, 3)


def width_of(fingers, length):
    return 2 * END + fingers * length + (fingers - 1) * INNER


class Row:
    """One diffusion island of contacted fingers that ends in dummy fingers at both ends.

    sequence alternates source/drain nets and gate nets of the active fingers: [sd, gate, sd, ...,
    gate, sd]. DUMMY_FINGERS dummies at each end carry dummy_gate on their gates, contacted on the
    sides that dummy_sides gives (left end, right end). Their strips carry the end strip's net, or
    outer where given. Active gates are contacted on the side that sides gives for their net. Strips
    run the finger's height in met1 unless straps gives a net its own span.
    """

    def __init__(self, x, y, width, length, sequence, sides, dummy_gate, dummy_sides, kind="n", straps=None,
                 outer=None):
        first, last = sequence[0], sequence[-1]
        sequence = ([outer or first, dummy_gate] * DUMMY_FINGERS + list(sequence)
                    + [dummy_gate, outer or last] * DUMMY_FINGERS)
        fingers = (len(sequence) - 1) // 2
        gate_sides = [sides.get(net) for net in sequence[1::2]]
        gate_sides[:DUMMY_FINGERS] = [dummy_sides[0]] * DUMMY_FINGERS
        gate_sides[fingers - DUMMY_FINGERS:] = [dummy_sides[1]] * DUMMY_FINGERS

        self.x0, self.y0, self.y1 = x, y, y + width
        self.width, self.length, self.kind = width, length, kind
        self.dummy_gate = dummy_gate
        self.straps = straps or {}
        self.sd = []
        self.pads = []
        self.gates = []
        drawn_rows.append(self)
        self.x1 = x + width_of(fingers, length)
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
        for index, (net, side) in enumerate(zip(sequence[1::2], gate_sides)):
            left = x + END + index * pitch
            self.gates.append((left, net, sequence[2 * index], sequence[2 * index + 2]))
            centre = left + length / 2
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
                end = "left" if index < DUMMY_FINGERS else "right" if index >= fingers - DUMMY_FINGERS else None
                self.pads.append((centre, net, side, end))
                npc.setdefault(side, []).append((centre, licon))
            box("poly", left, bottom, left + length, top_)

        # nitride cuts closer than 0.27 must merge
        for places in npc.values():
            places.sort()
            start = previous = places[0][0]
            licon = places[0][1]
            for centre, _ in places[1:] + [(None, None)]:
                if centre is None or centre - previous > CONTACT + 0.2 + 0.27:
                    box("npc", start - CONTACT / 2 - 0.1, licon - 0.1, previous + CONTACT / 2 + 0.1, licon + CONTACT + 0.1)
                    start = centre
                previous = centre

        implant = "nsdm" if kind == "n" else "psdm"
        box(implant, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

    def contact_strip(self, centre, net):
        half = CONTACT / 2
        cuts("licon", centre - half, self.y0 + 0.1, centre + half, self.y1 - 0.1, CONTACT, 0.17)
        box("li", centre - half, self.y0 + 0.02, centre + half, self.y1 - 0.02)
        low, high = self.straps.get(net, (self.y0, self.y1))
        cuts("mcon", centre - half, max(low, self.y0 + 0.04) + 0.06, centre + half, min(high, self.y1 - 0.04) - 0.06, CONTACT, 0.19)
        box("met1", centre - STRIP / 2, low, centre + STRIP / 2, high)

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def strips(self, net):
        return [x for x, name in self.sd if name == net]

    def extend(self, net, y):
        """Run the strips of one net on in met1 to a rail at height y."""
        for x in self.strips(net):
            box("met1", x - STRIP / 2, self.y0 if y < self.y0 else self.y1, x + STRIP / 2, y)

    def bus_span(self, side):
        return (self.y1 + BUS_GAP, self.y1 + BUS_GAP + BUS) if side == "top" else (self.y0 - BUS_GAP - BUS, self.y0 - BUS_GAP)

    def bus(self, net, reach=()):
        """met1 over the gate contacts of one net, on to any x in reach; returns its box."""
        xs = [x for x, name, _, _ in self.pads if name == net]
        side = [s for _, name, s, _ in self.pads if name == net][0]
        y0, y1 = self.bus_span(side)
        x0, x1 = min([min(xs) - 0.145, *reach]), max([max(xs) + 0.145, *reach])
        box("met1", x0, y0, x1, y1)
        return x0, y0, x1, y1

    def tie_dummies(self, rails, strips=None):
        """met1 from the gate contacts of each end's dummies to the rail on their side (rails gives
        the y of the rail below and above). strips also covers the strips from the row's end
        inwards that are on the dummies' gate net, which are then on that rail too: "row" through
        the row's height, "outside" from the row's edge to the rail."""
        for end in ("left", "right"):
            pads = [(x, side) for x, _, side, place in self.pads if place == end]
            side = pads[0][1]
            xs = [x for x, _ in pads]
            x0, x1 = min(xs) - 0.145, max(xs) + 0.145
            if strips:
                places = self.sd[:DUMMY_FINGERS + 1] if end == "left" else self.sd[::-1][:DUMMY_FINGERS + 1]
                tied = []
                for x, net in places:
                    if net != self.dummy_gate:
                        assert abs(x - (x1 if end == "left" else x0)) >= STRIP / 2 + 0.14
                        break
                    tied.append(x)
                x0, x1 = (self.x0, max(x1, tied[-1] + STRIP / 2)) if end == "left" else (min(x0, tied[-1] - STRIP / 2), self.x1)
            if side == "top":
                low = {"row": self.y0, "outside": self.y1}.get(strips, self.y1 + BUS_GAP)
                box("met1", x0, low, x1, rails[1])
            else:
                high = {"row": self.y1, "outside": self.y0}.get(strips, self.y0 - BUS_GAP)
                box("met1", x0, rails[0], x1, high)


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


def halves(a, b):
    return [a if half == "A" else b for half in HALVES]


def pair_sequence():
    """Pair and neutralizer fingers in groups of three between tail strips.

    Group A is XM1, XMN2, XM1 on o1n and group B is XM2, XMN1, XM2 on o1p, so every
    finger on inp faces two o1n edges (XM1) or two o1p edges (XMN1) in equal number.
    """
    assert PAIR_FINGERS == 2 * NEUTRALIZER_FINGERS and 2 * NEUTRALIZER_FINGERS % len(HALVES) == 0
    sequence = ["tail"]
    for group in halves("A", "B") * (2 * NEUTRALIZER_FINGERS // len(HALVES)):
        if group == "A":
            sequence += ["inp", "o1n", "inn", "o1n", "inp", "tail"]
        else:
            sequence += ["inn", "o1p", "inp", "o1p", "inn", "tail"]
    return sequence


def tail_sequence():
    """Tail units of two fingers on one drain, with the two reference units mirrored about the centre.

    A reference unit is one finger of XMTR (or XMTR2) and an off finger, gate and source on vss,
    on the same drain. XMTR keeps the 10 um finger that sets nbias for the CMFB tails too.
    """
    assert REFERENCE_W == TAIL_W and TAIL_FINGERS % 2 == 0
    units = [["nbias", "tail", "nbias"]] * (TAIL_FINGERS // 2 + 2)
    assert 0 < REFERENCE_UNIT < (len(units) - 1) // 2
    units[REFERENCE_UNIT] = ["nbias", "tr", "vss"]
    units[-1 - REFERENCE_UNIT] = ["vss", "tr2", "nbias"]
    sequence = ["vss"]
    for unit in units:
        sequence += unit + ["vss"]
    return sequence


def load_sequence(gate, drain, unit):
    """Active fingers of one load island, sources on vdd: two on a shared drain, or one with its
    drain right for o1p and left for o1n, so that a band is its own image under a half-turn."""
    if unit == 2:
        return ["vdd", gate, drain, gate, "vdd"]
    assert unit == 1
    return ["vdd", gate, drain] if drain == "o1p" else [drain, gate, "vdd"]


def gate_bus(rows, net, reach=()):
    """met1 over the gate contacts of one net along rows of one height, on to any x in reach; returns its box."""
    spans = [row.bus(net) for row in rows]
    x0, x1 = min([span[0] for span in spans] + list(reach)), max([span[2] for span in spans] + list(reach))
    box("met1", x0, spans[0][1], x1, spans[0][3])
    return x0, spans[0][1], x1, spans[0][3]


def replica_sequence(drain, source):
    """One finger each of the inp and inn slices in turn, so both have the row's centroid."""
    sequence = [source]
    for index, gate in enumerate(halves("inp", "inn")):
        sequence += [gate, drain if index % 2 == 0 else source]
    return sequence


def draw():
    global axis
    assert 2 * REPLICA_FINGERS == len(HALVES)

    pair_width = width_of(2 * (PAIR_FINGERS + NEUTRALIZER_FINGERS) + 2 * DUMMY_FINGERS, PAIR_L)
    left_edge = 1.6
    centre = left_edge + 1.0 + pair_width / 2
    right_edge = 2 * centre - left_edge
    axis = centre

    def mirror(x):
        return 2 * centre - x

    # heights, bottom up
    rail_low = 0.3
    replica_y = rail_low + RAIL_GAP
    lower_top = replica_y + REPLICA_W
    tail_y = lower_top - TAIL_W
    rail_mid = lower_top + RAIL_GAP
    pair_y = rail_mid + RAIL_GAP
    pair_top = pair_y + PAIR_W
    rail_high = pair_top + RAIL_GAP
    fixed_y = rail_high + 0.3 + 0.14 + BUS + BUS_GAP + 0.6
    rail_vdd = fixed_y + FIXED_W + 1.2
    cmfb_y = rail_vdd + 1.2

    # pair and neutralizers
    # The o1n band lies low by the inn bus and the o1p band high by the inp bus, so each output
    # band sits next to the gate it neutralizes. Strips carry met1 only across their own band,
    # which keeps the bands off the other nets' met1 and the o1 to tail coupling small.
    # The row is its own image under a half-turn with the halves swapped, and so is every riser
    # across it, since each spans both gate buses and has its partner with the other net at the
    # mirrored place.
    spans = {"o1n": (1.0, 6.0), "tail": (7.5, 12.5), "o1p": (14.0, 19.0)}
    straps = {net: (pair_y + low - 0.3, pair_y + high + 0.3) for net, (low, high) in spans.items()}
    pair = Row(centre - pair_width / 2, pair_y, PAIR_W, PAIR_L, pair_sequence(), {"inp": "top", "inn": "bottom"},
               "vss", ("top", "bottom"), straps=straps)
    pair.tie_dummies((rail_mid, rail_high))
    inp_bus = pair.bus("inp")
    inn_bus = pair.bus("inn")
    label("met1", "inp", centre, (inp_bus[1] + inp_bus[3]) / 2)
    label("met1", "inn", centre, (inn_bus[1] + inn_bus[3]) / 2)
    o1n_band, tail_band, o1p_band = (band([pair], net, pair_y + spans[net][0], pair_y + spans[net][1])
                                     for net in ("o1n", "tail", "o1p"))
    label("met2", "o1n", centre, (o1n_band[1] + o1n_band[3]) / 2)
    label("met2", "o1p", centre, (o1p_band[1] + o1p_band[3]) / 2)
    across_low, across_high = inn_bus[1] - 0.2, inp_bus[3] + 0.2
    half_turns.append(((centre - 1000, across_low, centre + 1000, across_high), (centre, pair_y + PAIR_W / 2)))

    # tail row with the reference units inside, and the replica rows on either side
    tail_width = width_of(TAIL_FINGERS + 4 + 2 * DUMMY_FINGERS, TAIL_L)
    replica_width = width_of(2 * REPLICA_FINGERS + 2 * DUMMY_FINGERS, REPLICA_L)
    gap = 16.0
    tail_bands = {"tr": (1.0, 4.0), "tail": (5.0, 9.0)}
    tail = Row(centre - tail_width / 2, tail_y, TAIL_W, TAIL_L, tail_sequence(), {"nbias": "top", "vss": "bottom"}, "vss",
               ("bottom", "bottom"),
               straps={net: (tail_y + low - 0.3, tail_y + high + 0.3) for net, (low, high) in
                       {**tail_bands, "tr2": tail_bands["tr"]}.items()})
    tail.tie_dummies((rail_low, rail_mid), strips="row")
    tail.extend("vss", rail_low)
    for x, net, _, end in tail.pads:
        if net == "vss" and end is None:
            box("met1", x - 0.145, rail_low, x + 0.145, tail.y0 - BUS_GAP)
    left = Row(tail.x0 - gap - replica_width, replica_y, REPLICA_W, REPLICA_L, replica_sequence("nbias", "tr"),
               {"inp": "top", "inn": "bottom"}, "vss", ("top", "bottom"))
    right = Row(mirror(left.x1), replica_y, REPLICA_W, REPLICA_L, replica_sequence("pbias", "tr2"),
                {"inp": "bottom", "inn": "top"}, "vss", ("bottom", "top"))
    for row in (left, right):
        row.tie_dummies((rail_low, rail_mid))

    nbias_x = (left.x1 + tail.x0) / 2
    pbias_x = mirror(nbias_x)
    nbias_bus = tail.bus("nbias", reach=(nbias_x - 0.5,))
    label("met1", "nbias", centre, (nbias_bus[1] + nbias_bus[3]) / 2)
    tr_span = (tail_y + tail_bands["tr"][0], tail_y + tail_bands["tr"][1])
    band([left, tail], "tr", *tr_span)
    band([tail, right], "tr2", *tr_span)
    tail_low = band([tail], "tail", tail_y + tail_bands["tail"][0], tail_y + tail_bands["tail"][1])
    nbias_band = band([left], "nbias", replica_y + 2.0, replica_y + 7.0, reach=(nbias_x + 0.5,))
    pbias_band = band([right], "pbias", replica_y + 2.0, replica_y + 7.0, reach=(pbias_x - 0.5,))

    # nbias from the replica drains up to the tail gates, on across the pair row as the
    # half-turn image of pbias, which rises there to the fixed share's gates
    riser(nbias_x, nbias_band[1], across_high, [(nbias_band[1::2], 2), (nbias_bus[1::2], 1)])

    # replica gates up to the pair's gate buses: one riser a net over each replica row, and one
    # beside it down to the bus below that row
    outside = left.x0 - 1.2
    over = (left.x0 + left.x1) / 2
    for x, net, row in ((over, "inp", left), (mirror(over), "inn", right), (outside, "inn", left), (mirror(outside), "inp", right)):
        reach = () if row.x0 < x < row.x1 else (x - RISER / 2, x + RISER / 2)
        segment = row.bus(net, reach)
        pair_bus = inp_bus if net == "inp" else inn_bus
        riser(x, segment[1], across_high, [(segment[1::2], 1), (pair_bus[1::2], 1)])

    # tail joins, across the whole pair row
    for x in (centre - 6.0, centre + 6.0):
        riser(x, tail_low[1], across_high, [(tail_low[1::2], 2), (tail_band[1::2], 2)])

    # PMOS loads in their own well, the fixed share's islands in the band below the vdd rail and
    # the CMFB share's above it, each island its own diffusion with its dummies
    # Each band keeps the halves' order about the axis and is its own image under a half-turn
    # about its centre with the halves swapped. o1p takes the lower output band in both, so that
    # each net has one band beside the vdd rail and one beside the well's edge, and vdd guards in
    # met1 and met2 line both edges of each band, so that o1p and o1n see the same vdd, substrate
    # and gate buses.
    load_bands = {"low": (-1.5, -0.5), "high": (0.5, 1.5)}

    def load_band(y, width, length, gate, fingers, unit, sides, nets):
        count = 2 * fingers // unit
        assert count % len(HALVES) == 0
        island_width = width_of(unit + 2 * DUMMY_FINGERS, length)
        middle = y + width / 2
        straps = {net: (middle + low - 0.3, middle + high + 0.3) for net, (low, high) in zip(nets, load_bands.values())}
        x = centre - (count * island_width + (count - 1) * ISLAND_GAP) / 2
        islands = []
        for drain in halves("o1p", "o1n") * (count // len(HALVES)):
            # In a single-finger island the dummy beside the drain has its other side on vdd,
            # so that it stays off and adds no o1 diffusion beyond the active drain's.
            islands.append(Row(x, y, width, length, load_sequence(gate, drain, unit), {gate: sides[0]}, "vdd",
                               (sides[1], sides[1]), "p", straps=straps, outer="vdd"))
            x += island_width + ISLAND_GAP
        x0, x1 = islands[0].x0, islands[-1].x1
        box("psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + width + 0.125)
        for island in islands:
            island.extend("vdd", rail_vdd)
            island.tie_dummies((rail_vdd, rail_vdd), strips="outside")
        half_turns.append(((centre - 1000, y, centre + 1000, y + width), (centre, middle)))
        for guard in (y, y + width - 0.5):
            box("met1", x0, guard, x1, guard + 0.5)
            box("met2", x0, guard, x1, guard + 0.5)
            cuts("via", x0 + 0.1, guard + 0.1, x1 - 0.1, guard + 0.4, 0.15, 2.0)
        outputs = {net: band(islands, net, middle + low, middle + high, reach=(x0, x1))
                   for net, (low, high) in zip(nets, load_bands.values())}
        return islands, outputs

    fixed, fixed_outputs = load_band(fixed_y, FIXED_W, FIXED_L, "pbias", FIXED_FINGERS, FIXED_UNIT,
                                     ("bottom", "top"), ("o1p", "o1n"))
    cmfb, cmfb_outputs = load_band(cmfb_y, CMFB_W, CMFB_L, "cmc", CMFB_FINGERS, CMFB_UNIT,
                                   ("top", "bottom"), ("o1p", "o1n"))
    pbias_bus = gate_bus(fixed, "pbias", reach=(pbias_x + 0.5,))
    cmc_bus = gate_bus(cmfb, "cmc")
    label("met1", "pbias", centre, (pbias_bus[1] + pbias_bus[3]) / 2)
    label("met1", "cmc", centre, (cmc_bus[1] + cmc_bus[3]) / 2)

    rail_x0 = min(fixed[0].x0, cmfb[0].x0) - 0.6
    rail_x1 = 2 * centre - rail_x0
    tap_rail(rail_x0, rail_x1, rail_vdd, "n")
    box("nwell", rail_x0 - 0.4, fixed_y - 1.0, rail_x1 + 0.4, cmfb_y + CMFB_W + 1.0)
    label("met1", "vdd", centre, rail_vdd)

    # pbias from the right replica up to the fixed share's gates
    riser(pbias_x, pbias_band[1], pbias_bus[3], [(pbias_band[1::2], 2), (pbias_bus[1::2], 1)])

    # outputs up to both load bands, two risers a net
    for net, shifts in OUTPUT_RISERS.items():
        pair_band = o1p_band if net == "o1p" else o1n_band
        for shift in shifts:
            riser(centre + shift, across_low, cmfb_y + CMFB_W,
                  [(pair_band[1::2], 2), (fixed_outputs[net][1::2], 2), (cmfb_outputs[net][1::2], 2)])

    # substrate taps, joined at both ends
    for y in (rail_low, rail_mid, rail_high):
        tap_rail(left_edge, right_edge, y, "p")
    for x in (left_edge, right_edge - 0.6):
        box("met1", x, rail_low, x + 0.6, rail_high)
    label("met1", "vss", centre, rail_low)

    # met2 over the rails beside the pair row, where the output bands' fringe would otherwise
    # reach the nets beyond: the tail row's below and the loads' above
    for y in (rail_mid, rail_high):
        box("met2", left_edge, y - 0.3, right_edge, y + 0.3)
        cuts("via", left_edge + 0.1, y - 0.2, right_edge - 0.1, y + 0.2, 0.15, 2.0)


def rows():
    """Every diffusion row as drawn: x0 and x1, width, length, kind and its gates, each as
    (left edge, gate net, net on the left, net on the right)."""
    new_layout()
    draw()
    return list(drawn_rows)


def render(gds, png, width=1600, height=800):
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
    view.save_image(str(png), width, height)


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
