# tx_cmfb: common-mode sense, error amplifier and output-stage hold

import os
import pya

CELL = "tx_cmfb"

SENSE_R = {"w": 0.5, "l": 100.0, "b": 9}
SENSE_C = {"w": 8.0, "l": 8.0}

# name, w, l, ng, drain, gate, source (um); the sources on a rail net reach the rail directly
NMOS_ROW = [
    ("XMB1", 4.0, 1.0, 1, "pb", "vbn", "vss"),
    ("XMEi", 1.0, 0.13, 1, "enb", "en", "vss"),
    ("XMGp", 4.0, 0.13, 1, "gp", "enb", "vss"),
    ("XMGn", 4.0, 0.13, 1, "gn", "enb", "vss"),
    ("XMHp", 4.0, 0.13, 1, "outp", "enb", "vcm"),
    ("XMHn", 4.0, 0.13, 1, "outn", "enb", "vcm"),
    ("XMS", 4.0, 1.0, 1, "cmc", "vbn", "vss"),
]
LOADS = [("XMDA", 2.0, 1.0, 1, "da", "da", "vss"), ("XMDB", 2.0, 1.0, 1, "db", "db", "vss")]
MIRRORS = [("XMO", 3.0, 1.0, 1, "cmc", "db", "vss"), ("XMO2", 3.0, 1.0, 1, "dm", "da", "vss")]
PMOS_ROW = [
    ("XMEp", 2.0, 0.13, 1, "enb", "en", "vdd"),
    ("XMC", 10.0, 1.0, 2, "cmc", "cmc", "vdd"),
    ("XMD2", 10.0, 1.0, 2, "dm", "dm", "vdd"),
    ("XMI", 10.0, 1.0, 2, "cmc", "dm", "vdd"),
    ("XMB2", 10.0, 1.0, 1, "pb", "pb", "vdd"),
]
TAIL = ("XMT", 10.0, 1.0, 1, "tail", "pb", "vdd")
PAIR_W = 40.0
PAIR_L = 1.0
PAIR_NG = 8
PAIR_ORDER = ["A", "B", "B", "A"]
PAIR_NETS = {"A": ("da", "cm"), "B": ("db", "vcm")}

# channel buses, from the NMOS row up
BUSES = ["vbn", "en", "enb", "gp", "gn", "outp", "outn", "vcm", "cm", "db", "da", "dm", "cmc", "pb"]
PORTS = ["en", "outp", "outn", "vcm", "cmc", "gp", "gn", "vbn"]
BUS_WIDTH = 0.5
BUS_PITCH = 1.0

# M2 track levels over the active area, by finger width
LEVELS = {
    10.0: [(0.3, 1.5), (3.5, 4.7)],
    5.0: [(0.3, 1.5), (1.9, 3.1), (3.5, 4.7)],
    4.0: [(0.2, 1.6), (2.4, 3.8)],
    3.0: [(0.2, 1.2), (1.8, 2.8)],
    2.0: [(0.15, 0.85), (1.15, 1.85)],
    1.0: [(0.25, 0.75)],
}
GAP = 0.6
LANE = 0.8
RAIL = (-2.4, -0.3)
CAP_GAP = 3.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

POLY, CONT, PSD, NWELL = (layout.layer(n, 0) for n in (5, 6, 14, 31))
METAL = {n: layout.layer(d, 0) for n, d in ((1, 8), (2, 10), (3, 30), (4, 50), (5, 67), (6, 126))}
PIN = {n: layout.layer(d, 2) for n, d in ((1, 8), (3, 30))}
VIA = {n: layout.layer(d, 0) for n, d in ((1, 19), (2, 29), (3, 49), (4, 66), (5, 125))}
VIA_RULE = {n: (0.19, 0.29, 0.05) for n in (1, 2, 3, 4)}
VIA_RULE[5] = (0.42, 0.42, 0.42)

drops = []


def box(layer_index, x1, y1, x2, y2, trans=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer_index).insert(trans * shape if trans else shape)


def cuts(layer_index, x1, y1, x2, y2, size, space, trans=None):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns * pitch - space)) / 2
    y0 = (y1 + y2 - (rows * pitch - space)) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer_index, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size, trans)


def stack(x, y, low, high, half=0.2, trans=None):
    """Via stack from metal low to metal high, centred on (x, y)."""
    for metal in range(low, high + 1):
        box(METAL[metal], x - half, y - half, x + half, y + half, trans)
    for metal in range(low, high):
        size, space, enclosure = VIA_RULE[metal]
        cuts(VIA[metal], x - half + enclosure, y - half + enclosure, x + half - enclosure, y + half - enclosure,
             size, space, trans)


# The NMOS row rises to the buses on Metal2 and the PMOS row comes down on Metal4, so risers
# from the two rows never meet; the buses are Metal3.
class Row:
    """Device row drawn with its rail at the bottom and its gates towards the channel."""

    def __init__(self, kind, rail, riser, flip, x, y):
        self.kind = kind
        self.rail = rail
        self.riser = riser
        self.trans = pya.DCplxTrans(1.0, 0.0, flip, x, y)

    def rect(self, layer_index, x1, y1, x2, y2):
        box(layer_index, x1, y1, x2, y2, self.trans)

    def place(self, cell, x, y=0.0):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DCplxTrans(1.0, 0.0, False, x, y)))

    def drop(self, net, x, y, metal):
        stack(x, y, metal, self.riser, trans=self.trans)
        point = self.trans * pya.DPoint(x, y)
        drops.append((net, point.x, point.y, self.riser))


def pitch(l):
    return l + 0.38


def column(k, l):
    return 0.15 + k * pitch(l)


def width(l, ng):
    return ng * pitch(l) + 0.3


def mos(row, x, w, l, ng):
    row.place(layout.create_cell(row.kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng}), x)


def gate(row, x, w, l, ng, net):
    finger = w / ng
    span = (ng - 1) * pitch(l) + l
    extra = max(0.1, (0.5 - span) / 2)
    left, right = x + 0.34 - extra, x + 0.34 + span + extra
    row.rect(POLY, left, finger + 0.1, right, finger + 0.8)
    row.rect(METAL[1], left, finger + 0.3, right, finger + 0.6)
    for i in range(ng):
        centre = x + 0.34 + i * pitch(l) + l / 2
        row.rect(CONT, centre - 0.08, finger + 0.37, centre + 0.08, finger + 0.53)
    row.drop(net, (left + right) / 2, finger + 0.45, 1)


def to_rail(row, x, l, columns):
    for k in columns:
        row.rect(METAL[1], x + column(k, l) - 0.08, RAIL[1], x + column(k, l) + 0.08, 0.0)


def to_level(row, x, l, columns, level):
    low, high = level
    for k in columns:
        centre = x + column(k, l)
        row.rect(METAL[1], centre - 0.105, low + 0.05, centre + 0.105, high - 0.05)
        cuts(VIA[1], centre - 0.095, low + 0.1, centre + 0.095, high - 0.1, 0.19, 0.22, row.trans)


def track(row, net, level, start, lane):
    """M2 track over the devices, out to its lane and up to the channel. In a slot the higher
    track takes the nearer lane, so a riser never crosses a track of the same device."""
    low, high = level
    row.rect(METAL[2], start - 0.25, low, lane + 0.25, high)
    if net:
        row.drop(net, lane, (low + high) / 2, 2)


def device(row, x, spec, lanes=True, drain_level=-1):
    """One transistor with its gate strap. Returns the right edge and the track starts."""
    name, w, l, ng, drain, gate_net, source = spec
    finger = w / ng
    levels = LEVELS[finger]
    mos(row, x, w, l, ng)
    gate(row, x, w, l, ng, gate_net)
    sources = range(0, ng + 1, 2)
    drains = range(1, ng + 1, 2)
    tracks = [(drain, levels[drain_level], x + column(1, l))]
    to_level(row, x, l, drains, levels[drain_level])
    if source == row.rail:
        to_rail(row, x, l, sources)
    else:
        to_level(row, x, l, sources, levels[0])
        tracks.insert(0, (source, levels[0], x + column(0, l)))
    right = x + width(l, ng)
    if lanes:
        for j, (net, level, start) in enumerate(reversed(tracks)):
            track(row, net, level, start, right + GAP + j * LANE)
        right += GAP + len(tracks) * LANE
    return right + GAP, tracks


def dummy(row, x, w, l, ng):
    mos(row, x, w, l, ng)
    to_rail(row, x, l, range(ng + 1))
    span = (ng - 1) * pitch(l) + l
    row.rect(POLY, x + 0.34, -0.7, x + 0.34 + span, -0.1)
    for i in range(ng):
        centre = x + 0.34 + i * pitch(l) + l / 2
        row.rect(CONT, centre - 0.08, -0.53, centre + 0.08, -0.37)
    row.rect(METAL[1], x + 0.34, RAIL[0], x + 0.34 + span, RAIL[1])
    return x + width(l, ng) + GAP


def rail(row, right, tap):
    row.rect(METAL[1], -0.5, RAIL[0], right, RAIL[1])
    row.place(layout.create_cell(tap, "SG13_dev", {"w": (right - 0.5) * 1e-6, "l": 1.0e-6}), 0.0, -2.05)


# NMOS row: bias, enable, hold and the fixed share, then the diode loads between dummies and the 1.5x mirrors
nmos_row = Row("nmos", "vss", 2, False, 0.0, 0.0)
x = 0.5
for spec in NMOS_ROW:
    x, _ = device(nmos_row, x, spec)

x = dummy(nmos_row, x, 2.0, 1.0, 1)
load_tracks = []
for index, spec in enumerate(LOADS):
    name, w, l, ng, drain, gate_net, source = spec
    mos(nmos_row, x, w, l, ng)
    gate(nmos_row, x, w, l, ng, gate_net)
    to_rail(nmos_row, x, l, [0])
    level = LEVELS[w / ng][index]
    to_level(nmos_row, x, l, [1], level)
    load_tracks.append((drain, level, x + column(1, l)))
    x += width(l, ng) + GAP
x = dummy(nmos_row, x, 2.0, 1.0, 1)
for j, (net, level, start) in enumerate(reversed(load_tracks)):
    track(nmos_row, net, level, start, x + j * LANE)
x += len(load_tracks) * LANE + GAP
for spec in MIRRORS:
    x, _ = device(nmos_row, x, spec)
nmos_right = x
rail(nmos_row, nmos_right, "ptap1")

# channel
channel = max(w / ng for _, w, _, ng, *_ in NMOS_ROW + LOADS) + 1.6
bus_y = {net: channel + i * BUS_PITCH for i, net in enumerate(BUSES)}
channel_top = channel + len(BUSES) * BUS_PITCH

# PMOS row, turned over above the channel: enable, cmc diode, return mirror, bias, tail and the pair
pmos_finger = max(w / ng for _, w, _, ng, *_ in PMOS_ROW + [TAIL])
pmos_base = channel_top + 1.6 + pmos_finger
pmos_row = Row("pmos", "vdd", 4, True, 0.0, pmos_base)
x = 0.5
for spec in PMOS_ROW:
    x, _ = device(pmos_row, x, spec)

# XMT's drain sits on the pair's source level, so the tail is one track
x, tail_tracks = device(pmos_row, x, TAIL, lanes=False, drain_level=0)
tail_start = tail_tracks[-1][2]
half_w = PAIR_W / 2
half_ng = PAIR_NG // 2
levels = LEVELS[half_w / half_ng]
x = dummy(pmos_row, x, 2 * half_w / half_ng, PAIR_L, 2)
pair_starts = {}
for half in PAIR_ORDER:
    drain, gate_net = PAIR_NETS[half]
    mos(pmos_row, x, half_w, PAIR_L, half_ng)
    gate(pmos_row, x, half_w, PAIR_L, half_ng, gate_net)
    to_level(pmos_row, x, PAIR_L, range(0, half_ng + 1, 2), levels[0])
    level = levels[1] if half == "A" else levels[2]
    to_level(pmos_row, x, PAIR_L, range(1, half_ng + 1, 2), level)
    pair_starts.setdefault(half, (level, x + column(1, PAIR_L)))
    x += width(PAIR_L, half_ng) + GAP
tail_end = x - GAP - 0.15
x = dummy(pmos_row, x, 2 * half_w / half_ng, PAIR_L, 2)
track(pmos_row, None, levels[0], tail_start, tail_end)
for j, half in enumerate(("A", "B")):
    level, start = pair_starts[half]
    track(pmos_row, PAIR_NETS[half][0], level, start, x + j * LANE)
pmos_right = x + 2 * LANE + GAP
rail(pmos_row, pmos_right, "ntap1")
pmos_row.rect(PSD, 0.0, -0.3, pmos_right - 2 * LANE - GAP, pmos_finger + 0.9)
pmos_row.rect(NWELL, -1.0, RAIL[0] - 0.3, pmos_right + 0.5, pmos_finger + 1.2)

# sense resistors below the NMOS row, turned so that both ends of each face left; XRsn is the
# mirror image of XRsp, so the two see the same surroundings and their cm ends meet in the middle
resistor = layout.create_cell("rppd", "SG13_dev", {"w": SENSE_R["w"] * 1e-6, "l": SENSE_R["l"] * 1e-6,
                                                   "b": SENSE_R["b"]})
pads = sorted((shape.dbbox() for shape in resistor.shapes(layout.layer(8, 2)).each()), key=lambda b: b.left)
height = resistor.dbbox().width()
resistor_x = -0.5
outn_y = RAIL[0] - 3.0 - 2 * height - 1.0 + 0.2
transforms = {
    "XRsn": pya.DCplxTrans(1.0, 90.0, True, resistor_x, outn_y),
    "XRsp": pya.DCplxTrans(1.0, 270.0, False, resistor_x, outn_y + 2 * height - 0.4 + 1.0),
}
ends = {}
for name, trans in transforms.items():
    top.insert(pya.DCellInstArray(resistor.cell_index(), trans))
    ends[name] = [trans * pad for pad in pads]

lanes = {"outp": resistor_x - 1.3, "cm": resistor_x - 2.1, "outn": resistor_x - 2.9}
joint = ends["XRsn"][1] + ends["XRsp"][1]
box(METAL[1], joint.left, joint.bottom, joint.right, joint.top)
for net, pad in (("outp", ends["XRsp"][0]), ("outn", ends["XRsn"][0]), ("cm", joint)):
    y = pad.center().y
    box(METAL[1], lanes[net] - 0.2, y - 0.15, pad.right, y + 0.15)
    stack(lanes[net], y, 1, 2)
    drops.append((net, lanes[net], y, 2))

# sense capacitors right of the NMOS row, joined at their bottom plates (cm)
cap = layout.create_cell("cmim", "SG13_dev", {"w": SENSE_C["w"] * 1e-6, "l": SENSE_C["l"] * 1e-6})
cap_x = max(nmos_right, pmos_right) + 3.0
cap_y = RAIL[0] + 0.6
side = SENSE_C["w"]
for index, net in enumerate(("outp", "outn")):
    left = cap_x + index * (side + CAP_GAP)
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DCplxTrans(1.0, 0.0, False, left, cap_y)))
    centre = left + side / 2
    box(METAL[6], centre - 2.0, cap_y + side - 1.0, centre + 2.0, cap_y + side + 4.4)
    box(METAL[5], centre - 1.6, cap_y + side + 1.4, centre + 1.6, cap_y + side + 3.8)
    cuts(VIA[5], centre - 1.5, cap_y + side + 1.5, centre + 1.5, cap_y + side + 3.7, 0.42, 0.42)
    stack(centre, cap_y + side + 2.6, 4, 5, half=1.0)
    drops.append((net, centre, cap_y + side + 2.6, 4))
middle = cap_x + side + CAP_GAP / 2
box(METAL[5], cap_x + side, cap_y - 0.6, cap_x + side + CAP_GAP, cap_y + side + 0.6)
stack(middle, cap_y + side / 2, 4, 5, half=0.6)
drops.append(("cm", middle, cap_y + side / 2, 4))

# buses, and the risers dropped onto them; outp and outn get the same length
for net in BUSES:
    points = [(x, y, metal) for name, x, y, metal in drops if name == net]
    span = [x for name, x, _, _ in drops if name in ({"outp", "outn"} if net in ("outp", "outn") else {net})]
    y = bus_y[net]
    left = min(span) - 0.5
    right = max(span) + 0.5
    if net in PORTS:
        left = min(left, resistor_x - 4.0)
        box(PIN[3], left, y - BUS_WIDTH / 2, left + 1.0, y + BUS_WIDTH / 2)
        top.shapes(PIN[3]).insert(pya.DText(net, left + 0.5, y))
    box(METAL[3], left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    for x, start, metal in points:
        box(METAL[metal], x - 0.15, start, x + 0.15, y + (0.15 if y > start else -0.15))
        stack(x, y, min(metal, 3), max(metal, 3), half=0.15)

# supply ports on the rails
for net, row in (("vss", nmos_row), ("vdd", pmos_row)):
    label = row.trans * pya.DBox(0.0, RAIL[0], 2.0, RAIL[1])
    top.shapes(PIN[1]).insert(label)
    top.shapes(PIN[1]).insert(pya.DText(net, label.center().x, label.center().y))

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = globals().get("out") or os.path.join(root, "build", "layout", CELL + ".gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print("wrote", target)
