# tx_mirror: output devices and their copies, interdigitated in two rows around one centroid

import os
import pya

CELL = "tx_mirror"

UNIT_W = 300.0
UNIT_L = 1.3
UNIT_NG = 30
DUMMY_NG = 2

# Each unit is drawn as two halves. In the lower row M3 and M5 share their centroid, and so do
# M4 and M6. The upper row is the lower one turned by 180 degrees, which is also its mirror image
# with p and n exchanged, so all four centroids meet at the centre and both sides see the same
# surroundings.
ROW_ORDER = ["M5", "M6", "M3", "M4", "M5", "M6"]
DEVICES = {"M3": ("outp", "gp"), "M4": ("outn", "gn"), "M5": ("mp", "gp"), "M6": ("mn", "gn")}
DRAIN_NETS = ["outp", "mp", "mn", "outn"]
SWAPPED = {"outp": "outn", "mp": "mn", "mn": "mp", "outn": "outp"}

PIECE_NG = UNIT_NG // 2
FINGER_W = UNIT_W / UNIT_NG
PITCH = UNIT_L + 0.38
GAP = 0.6

# rows, buses and straps, in row coordinates (active area from 0 to FINGER_W)
TRACK_HEIGHT = 1.8
TRACK_PITCH = 2.4
TRACK_Y0 = 0.5
GATE_BAR = (FINGER_W + 0.1, FINGER_W + 0.8)
GATE_STRAP = (FINGER_W + 0.3, FINGER_W + 0.6)
BUS_GAP = 0.5
BUS_HEIGHT = 1.0
VSS_BAR = (-3.3, -0.3)
TAP = (-2.6, -1.0)
STRAP_WIDTH = 1.5
STRAP_SPACE = 0.6
VSS_STRAP = 2.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0)}
PIN = {1: layout.layer(8, 2), 2: layout.layer(10, 2), 3: layout.layer(30, 2)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0)}


def box(layer_index, x1, y1, x2, y2, trans=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer_index).insert(trans * shape if trans else shape)


def cuts(layer_index, x1, y1, x2, y2, trans=None, size=0.19, space=0.29):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns * pitch - space)) / 2
    y0 = (y1 + y2 - (rows * pitch - space)) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer_index, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size, trans)


def label(metal, net, x1, y1, x2, y2):
    box(PIN[metal], x1, y1, x2, y2)
    top.shapes(PIN[metal]).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


class Row:
    """Draws in row coordinates, sources at the bottom and gates at the top."""

    def __init__(self, flip, offset, order, tracks):
        self.trans = pya.DCplxTrans(1.0, 0.0, flip, 0.0, offset)
        self.order = order
        self.tracks = tracks

    def rect(self, layer_index, x1, y1, x2, y2):
        box(layer_index, x1, y1, x2, y2, self.trans)

    def cuts(self, layer_index, x1, y1, x2, y2, **rule):
        cuts(layer_index, x1, y1, x2, y2, self.trans, **rule)

    def place(self, cell, x, y=0.0):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DCplxTrans(1.0, 0.0, False, x, y)))

    def local(self, low, high):
        span = self.trans.inverted() * pya.DBox(0.0, low, 1.0, high)
        return span.bottom, span.top

    def track(self, net):
        low = TRACK_Y0 + self.tracks.index(net) * TRACK_PITCH
        return low, low + TRACK_HEIGHT


def nmos(ng):
    return layout.create_cell("nmos", "SG13_dev", {"w": ng * FINGER_W * 1e-6, "l": UNIT_L * 1e-6, "ng": ng})


def column(k):
    return 0.15 + k * PITCH


piece_cell = nmos(PIECE_NG)
dummy_cell = nmos(DUMMY_NG)
piece_width = piece_cell.dbbox().width()
dummy_width = dummy_cell.dbbox().width()
row_width = 2 * dummy_width + len(ROW_ORDER) * piece_width + (len(ROW_ORDER) + 1) * GAP

# gate buses between the rows, gp nearer the lower row
centre_y = GATE_STRAP[1] + BUS_GAP + BUS_HEIGHT + BUS_GAP / 2
bus_y = {"gp": (GATE_STRAP[1] + BUS_GAP, GATE_STRAP[1] + BUS_GAP + BUS_HEIGHT)}
bus_y["gn"] = (2 * centre_y - bus_y["gp"][1], 2 * centre_y - bus_y["gp"][0])
rows = [Row(False, 0.0, ROW_ORDER, DRAIN_NETS),
        Row(True, 2 * centre_y, ROW_ORDER[::-1], [SWAPPED[net] for net in DRAIN_NETS])]


def to_vss(row, x, k):
    row.rect(METAL[1], x + column(k) - 0.08, VSS_BAR[1], x + column(k) + 0.08, 0.0)


def piece(row, x, device, stub):
    drain, gate = DEVICES[device]
    row.place(piece_cell, x)
    for k in range(0, PIECE_NG + 1, 2):
        to_vss(row, x, k)

    # drains onto their track
    low, high = row.track(drain)
    for k in range(1, PIECE_NG + 1, 2):
        centre = x + column(k)
        row.rect(METAL[1], centre - 0.105, low + 0.1, centre + 0.105, high - 0.1)
        row.cuts(VIA[1], centre - 0.095, low + 0.15, centre + 0.095, high - 0.15)

    # gate bar, a contact on every finger
    first, last = x + 0.34, x + piece_width - 0.34
    row.rect(POLY, first, GATE_BAR[0], last, GATE_BAR[1])
    row.rect(METAL[1], first, GATE_STRAP[0], last, GATE_STRAP[1])
    for i in range(PIECE_NG):
        centre = x + 0.34 + i * PITCH + UNIT_L / 2
        row.rect(CONT, centre - 0.08, GATE_STRAP[0] + 0.07, centre + 0.08, GATE_STRAP[0] + 0.23)

    # stub to the gate bus; the two rows use different stub positions, so stubs never meet
    low, high = row.local(*bus_y[gate])
    row.rect(METAL[1], x + stub - 0.4, GATE_STRAP[0], x + stub + 0.4, high)
    row.cuts(VIA[1], x + stub - 0.3, low + 0.1, x + stub + 0.3, high - 0.1)


def dummy(row, x):
    row.place(dummy_cell, x)
    for k in range(DUMMY_NG + 1):
        to_vss(row, x, k)

    # gates to vss on the source side
    first, last = x + 0.34, x + dummy_width - 0.34
    row.rect(POLY, first, -0.7, last, -0.1)
    for i in range(DUMMY_NG):
        centre = x + 0.34 + i * PITCH + UNIT_L / 2
        row.rect(CONT, centre - 0.08, -0.53, centre + 0.08, -0.37)
    row.rect(METAL[1], first, VSS_BAR[0], last, VSS_BAR[1])


for index, row in enumerate(rows):
    x = 0.0
    dummy(row, x)
    x += dummy_width + GAP
    for device in row.order:
        piece(row, x, device, 5.0 if index == 0 else piece_width - 5.0)
        x += piece_width + GAP
    dummy(row, x)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": row_width * 1e-6, "l": (TAP[1] - TAP[0]) * 1e-6})
    row.place(tap, 0.0, TAP[0])

for net, (low, high) in bus_y.items():
    box(METAL[2], 0.0, low, row_width, high)
    label(2, net, 0.0, low, 2.0, high)

# drain straps at both ends join the tracks of the two rows, in mirrored order
strap_x = {}
for side in (-1, 1):
    for i, net in enumerate(DRAIN_NETS if side < 0 else [SWAPPED[net] for net in DRAIN_NETS]):
        inner = -STRAP_SPACE - i * (STRAP_WIDTH + STRAP_SPACE) if side < 0 else \
            row_width + STRAP_SPACE + i * (STRAP_WIDTH + STRAP_SPACE)
        strap_x[(side, net)] = tuple(sorted((inner, inner + side * STRAP_WIDTH)))

bottom_y = VSS_BAR[0]
top_y = 2 * centre_y - VSS_BAR[0]
for row in rows:
    for net in DRAIN_NETS:
        low, high = row.track(net)
        row.rect(METAL[2], strap_x[(-1, net)][0], low, strap_x[(1, net)][1], high)

for (side, net), (left, right) in strap_x.items():
    box(METAL[3], left, bottom_y, right, top_y)
    for row in rows:
        low, high = row.track(net)
        row.cuts(VIA[2], left + 0.1, low + 0.1, right - 0.1, high - 0.1)
    if side < 0:
        label(3, net, left, bottom_y, right, bottom_y + 2.0)

# vss: source bars in Metal1 and Metal2 out to the side straps, Metal3 on top within the rows.
# The sources of six units meet on each bar, and a thin bar would degenerate the centre
# pieces (M3, M4) more than the outer ones (M5, M6), which common centroid does not cancel.
outer_left = min(x for x, _ in strap_x.values()) - STRAP_SPACE - VSS_STRAP
outer_right = max(x for _, x in strap_x.values()) + STRAP_SPACE + VSS_STRAP
for left in (outer_left, outer_right - VSS_STRAP):
    for metal in (1, 2):
        box(METAL[metal], left, bottom_y, left + VSS_STRAP, top_y)
    cuts(VIA[1], left + 0.1, bottom_y + 0.1, left + VSS_STRAP - 0.1, top_y - 0.1)
for row in rows:
    for metal in (1, 2):
        row.rect(METAL[metal], outer_left, VSS_BAR[0], outer_right, VSS_BAR[1])
    row.rect(METAL[3], 0.0, VSS_BAR[0], row_width, VSS_BAR[1])
    row.cuts(VIA[1], outer_left + VSS_STRAP + 0.1, VSS_BAR[0] + 0.1, outer_right - VSS_STRAP - 0.1, VSS_BAR[1] - 0.1)
    row.cuts(VIA[2], 0.1, VSS_BAR[0] + 0.1, row_width - 0.1, VSS_BAR[1] - 0.1)
label(1, "vss", outer_left, bottom_y, outer_left + VSS_STRAP, bottom_y + 2.0)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = globals().get("out") or os.path.join(root, "build", "layout", CELL + ".gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print("wrote", target)
