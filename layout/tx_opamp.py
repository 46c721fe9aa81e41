# tx_opamp: folded-cascode opamp in rows of the kit's devices, M2 lines over the rows, M3 trunks

import os
import re

import pya

CELL = "tx_opamp"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", CELL + ".spice")

GAP = 0.6            # between neighbouring devices, um
WELL_GAP = 2.2       # between n-wells on different nets (NW.b1, NBL.c)
TYPE_GAP = 1.0       # between PMOS and NMOS or resistors (NBL.e)
RAIL = 0.9           # half the space between two rows that share a rail
TAP = (0.4, 1.4)     # tap below each row's active
TAP_INSET = 1.0      # n-tap inside its well, keeps the tap's nBuLay off other wells
LEVEL = 1.2          # source and drain lines over the devices
LEVEL_PITCH = 1.6
GATE_PITCH = 0.8     # gate lines above the gate straps
BAND_GAP = 0.2
TRUNK = 0.44
SPACE = 0.3          # between lines, and between trunks
EDGE = 1.2           # supply trunk width at both sides
CAP_INSET = 16.0     # Miller capacitors' plates from the centre

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

ACTIV, POLY, CONT, PSD, NWELL = (layout.layer(n, 0) for n in (1, 5, 6, 14, 31))
METAL = {n: layout.layer(d, 0) for n, d in ((1, 8), (2, 10), (3, 30), (4, 50), (5, 67), (6, 126))}
PIN = {n: layout.layer(d, 2) for n, d in ((1, 8), (2, 10), (3, 30))}
VIA = {n: layout.layer(d, 0) for n, d in ((1, 19), (2, 29), (3, 49), (4, 66), (5, 125))}
problems = []


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.22):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns * pitch - space)) / 2
    y0 = (y1 + y2 - (rows * pitch - space)) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x, y, low, high, half=0.3):
    for metal in range(low, high + 1):
        box(METAL[metal], x - half, y - half, x + half, y + half)
    for metal in range(low, high):
        cuts(VIA[metal], x - half + 0.06, y - half + 0.06, x + half - 0.06, y + half - 0.06)


def label(metal, net, x1, y1, x2, y2):
    box(PIN[metal], x1, y1, x2, y2)
    top.shapes(PIN[metal]).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


# devices from the schematic

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
devices = {}
for line in open(SCHEMATIC):
    fields = line.split("$")[0].split()
    if not fields or not fields[0].startswith("X"):
        continue
    words = [field for field in fields if "=" not in field]
    if words[-1] == "cparasitic":
        continue
    if words[-1] not in MODELS:
        raise RuntimeError(f"{SCHEMATIC}: {words[0]} is a {words[-1]}, which this layout does not draw")
    params = {}
    for field in fields:
        if "=" in field:
            key, text = field.split("=")
            match = re.fullmatch(r"([\d.]+)u?", text)
            if not match:
                raise RuntimeError(f"{SCHEMATIC}: {words[0]} {field} is not in um")
            params[key] = float(match.group(1))
    devices[words[0]] = dict(params, kind=MODELS[words[-1]], nets=words[1:-1])

for name, device in devices.items():
    if device["kind"] in ("nmos", "pmos"):
        device["ng"] = int(device.get("ng", 1))
        device["finger"] = round(device["w"] / device["ng"], 6)
        if abs(device["finger"] * 100 - round(device["finger"] * 100)) > 1e-6:
            raise RuntimeError(f"{SCHEMATIC}: {name} has fingers off the 10 nm grid, which the PCell "
                               "draws without contacts")

PARTNERS = [("XMS1", "XMS2"), ("XMF1", "XMF2"), ("XMC1", "XMC2"), ("XMK1", "XMK2"), ("XMP1", "XMP2"),
            ("XMQ1", "XMQ2"), ("XML1", "XML2"), ("XMLC1", "XMLC2"), ("XMO1", "XMO2"),
            ("XMOs1", "XMOs2"), ("XRz1", "XRz2")]
PARTNER = dict(PARTNERS + [(b, a) for a, b in PARTNERS])

cells = {}


def cell_of(name, fingers):
    device = devices[name]
    if device["kind"] == "rppd":
        params = {"w": device["w"] * 1e-6, "l": device["l"] * 1e-6, "b": int(device.get("b", 0))}
    else:
        params = {"w": device["finger"] * fingers * 1e-6, "l": device["l"] * 1e-6, "ng": fingers}
    key = (device["kind"],) + tuple(sorted(params.items()))
    if key not in cells:
        cells[key] = layout.create_cell(device["kind"], "SG13_dev", params)
    return cells[key]


# floorplan
# Rows come in pairs that share a rail, the lower row turned over, so gates face the gaps
# between pairs. Rows are built outwards from a centre group: 'XMT:44' is a share of XMT's
# fingers, '~XMS1' a one-finger dummy like XMS1 tied to its rail, and a number is space in place
# of GAP. The right half mirrors the left with each device's partner unless it is given.

def floorplan(extent):
    def sym(center, left, right=None, swap=None):
        names = PARTNER if swap is None else swap
        if right is None:
            right = []
            for item in left:
                if isinstance(item, str):
                    dummy = "~" if item.startswith("~") else ""
                    name, colon, weight = item.lstrip("~").partition(":")
                    item = dummy + names.get(name, name) + colon + weight
                right.append(item)
        return left[::-1] + ["["] + center + ["]"] + right

    # the PMOS groups of C1 and C2 end at one distance, so the rail under them agrees
    # the load gate's hold and release devices serve both sides and sit on the left alone
    c1 = (["XMK2", "XMP2", "XMQ2", "XMR1", "XMH", "XMTp"], ["XMK1", "XMP1", "XMQ1", "XMR1"])
    c2 = (["XMLC1", "XMEp"], ["XMLC2", "XMCs"])
    reach = max(map(extent, c1 + c2)) + TYPE_GAP

    def padded(items):
        return [WELL_GAP] + items + [reach - extent(items)]

    # the Miller resistors sit apart so that their top-plate tabs keep TopMetal1 spacing
    o_center = ["XRz1", 4.0, "XRz2"]
    return {
        "T1": sym(["XMTr:2"], ["XMT:44"], swap={}),
        "T2": sym(["XMTr", "XMTd", "XMTr"], ["XMT:42"], swap={}),
        "Pr1": sym(["XMA1", "XMA2"], [WELL_GAP, "~XM1a", "XM2a", "XM1a", "~XM1a", WELL_GAP, "XMT:32"],
                   swap={"XM1a": "XM1b", "XM2a": "XM2b"}),
        "Pr2": sym(["XMA2", "XMA1"], [WELL_GAP, "~XM1c", "XM1c", "XM2c", "~XM1c", WELL_GAP, "XMT:32"],
                   swap={"XM1c": "XM1d", "XM2c": "XM2d"}),
        "N1": sym(["XMAd", "XMR2", "XMAd"], ["XMF1", "XMS1", "~XMS1"]),
        "N2": ["XMTs"] + sym(["XMAc", "XMRc", "XMAc"], ["XMC2", "XMF2", "XMS2", "~XMS2"]) + ["XMCd"],
        "C1": sym(["XMO1", WELL_GAP, "XMO2"], padded(c1[0]) + ["XMTn", "XMEi"], padded(c1[1])),
        "C2": sym(["XMO1", WELL_GAP, "XMO2"], padded(c2[0]) + ["XRs", "XMOb"], padded(c2[1]) + ["XMLs"]),
        "O1": sym([extent(o_center)], [TYPE_GAP, "XMOd", "XMOs1", "XMLd"]),
        "O2": sym(o_center, [TYPE_GAP, "XMOd", "XMOs1"]),
        "L1": sym([], ["XML1", "~XML1"]),
        "L2": sym([], ["XML2", "~XML2"]),
        "L3": sym([], ["XML2", "~XML2"]),
        "L4": sym([], ["XML1", "~XML1"]),
    }


PAIRS = [("T1", "T2"), ("Pr1", "Pr2"), ("N1", "N2"), ("C1", "C2"), ("O1", "O2"), ("L1", "L2"), ("L3", "L4")]

# source and drain lines from the top of the row down, and gate lines from the straps out;
# nets that share a line are kept apart along it
LEVELS = {
    "T1": ["tail", "rtail"],
    "T2": ["tail", "rtail"],
    "Pr1": ["f1", "f2", "tail ntr"],
    "Pr2": ["f2", "f1", "tail ntr"],
    "N1": ["f1 f2", "xa", "xr"],
    "N2": ["f2", "f1", "tb gp gn", "ntr", "xa", "nref", "xr"],
    "C1": ["gp gn", "t2 t1", "enb r1 vss", "nref", "lg", "lb"],
    "C2": ["outp outn", "u1 u2", "enb vss vcl", "ob lb"],
    "O1": ["fo1 fo2"],
    "O2": ["fo1 fo2"],
    "L1": ["u1 u2"],
    "L2": ["u2", "u1"],
    "L3": ["u2", "u1"],
    "L4": ["u1 u2"],
}
# tb runs between inp and inn, and Pr2 turns the order round so that both inputs have the
# same neighbours
GATES = {
    "T1": ["tb"],
    "T2": ["tb"],
    "Pr1": ["inp", "tb", "inn"],
    "Pr2": ["inn", "tb", "inp"],
    "N1": ["ntr", "nref"],
    "N2": ["ntr", "nref", "vcl", "vbn"],
    "C1": ["outp outn", "vcp", "vbp", "cmc", "en", "enb"],
    "C2": ["outp outn", "vcp", "en vbp", "r1", "lg", "vbn"],
    "O1": ["ob", "lb"],
    "O2": ["z1 z2", "ob"],
    "L1": ["lg"],
    "L2": ["lg"],
    "L3": ["lg"],
    "L4": ["lg"],
}

# trunks: net, place (see anchor), lowest and highest row, and "cap" where the trunk goes on up
# to a Miller capacitor
TRUNKS = [
    ("tb", "XMT@T2", "T1", "Pr2"), ("tb", "XMT@T2#2", "T1", "Pr2"), ("tb", "XMT@Pr1", "Pr1", "N2"),
    ("tail", "XM2a@Pr1", "T1", "Pr2"), ("tail", "XM2b@Pr1", "T1", "Pr2"), ("rtail", 0.0, "T1", "Pr2"),
    ("inp", -2.4, "Pr1", "Pr2"), ("inn", 2.4, "Pr1", "Pr2"),
    ("f1", -4.0, "Pr1", "N2"), ("f2", 4.0, "Pr1", "N2"), ("ntr", -1.6, "Pr1", "N2"),
    ("xa", 1.6, "N1", "N2"), ("xr", 0.0, "N1", "N2"), ("nref", -0.8, "N1", "C1"), ("vss", 0.8, "N1", "O2"),
    ("gp", "XMC2@N2", "N2", "C2"), ("gn", "XMC1@N2", "N2", "C2"), ("vcl", "XMCs@C2", "N2", "C2"),
    ("vbn", "XMOb@C2-0.45", "N2", "C2"),
    ("outp", "XMO1@C1", "C1", "C2"), ("outn", "XMO2@C1", "C1", "C2"), ("vcp", "XMK2@C1-3", "C1", "C2"),
    ("en", "XMEp@C2", "C1", "C2"), ("vbp", "XMCs@C2-0.9", "C1", "C2"), ("r1", "XMTn@C1", "C1", "C2"),
    ("enb", "XMEi@C1", "C1", "C2"),
    ("fo1", "XMO1@C1+2", "C1", "O2"), ("fo2", "XMO2@C1-2", "C1", "O2"),
    ("vdd", "XMP2@C1", "C1", "O2"), ("vdd", "XMP1@C1", "C1", "O2"),
    ("lg", "XMH@C1", "C1", "L4"), ("lb", "XMLs@C2", "C1", "O1"),
    ("ob", "XMOb@C2+0.45", "C2", "O2"), ("u1", "XMLC1@C2+5", "C2", "L4"), ("u2", "XMLC2@C2-5", "C2", "L4"),
    ("z1", "XRz1@O2", "O2", "O2", "cap"), ("z2", "XRz2@O2", "O2", "O2", "cap"),
]
PORTS = ["vdd", "vss", "inp", "inn", "gp", "gn", "outp", "outn", "cmc", "vbn", "vbp", "vcn", "vcp", "en"]


def parse(item):
    if not isinstance(item, str):
        return "space", None, item
    if item in "[]":
        return "mark", item, 0.0
    if item.startswith("~"):
        return "dummy", item[1:], 1.0
    name, _, weight = item.partition(":")
    return "device", name, float(weight or 1)


def lay_out(items, fingers_of):
    """Left edges and widths of a row's items packed from x = 0, and the middle of the centre group."""
    placed, x, space, marks = [], 0.0, None, {}
    for kind, name, weight in map(parse, items):
        if kind == "space":
            space = (space or 0.0) + weight
            continue
        if kind == "mark":
            marks[name] = x if name == "[" else None
            continue
        if placed:
            x += GAP if space is None else space
        elif space:
            x += space
        space = None
        if marks.get("]", 0.0) is None:
            marks["]"] = x
        fingers = fingers_of(kind, name, weight)
        cell = cell_of(name, fingers)
        placed.append((kind, name, fingers, x, cell.dbbox().width(), x - cell.dbbox().left))
        x += cell.dbbox().width()
    middle = (marks["["] + marks["]"]) / 2 if marks.get("]") is not None else x / 2
    return placed, x + (space or 0.0), middle


# fingers: each device's fingers are shared out among its pieces by weight
plan = floorplan(lambda items: 0.0)
weights = {}
for row in plan.values():
    for kind, name, weight in map(parse, row):
        if kind == "device":
            weights.setdefault(name, []).append(weight)
missing = sorted(set(devices) - set(weights) - {"XCc1", "XCc2"})
unknown = sorted(set(weights) - set(devices))
if missing or unknown:
    raise RuntimeError(f"{SCHEMATIC}: not placed {missing}, not in the schematic {unknown}")
shares = {}
for name, parts in weights.items():
    device = devices[name]
    if device["kind"] == "rppd":
        if len(parts) != 1:
            raise RuntimeError(f"{name} is a resistor and can't be split")
        shares[name] = [1]
        continue
    exact = [device["ng"] * part / sum(parts) for part in parts]
    counts = [int(value) for value in exact]
    for index in sorted(range(len(parts)), key=lambda i: counts[i] - exact[i])[:device["ng"] - sum(counts)]:
        counts[index] += 1
    if min(counts) < 1:
        raise RuntimeError(f"{name} has {device['ng']} fingers, too few for {len(parts)} pieces")
    shares[name] = counts


def whole(kind, name, weight):
    if kind == "dummy" or devices[name]["kind"] == "rppd":
        return 1
    return max(1, round(devices[name]["ng"] * weight / sum(weights[name])))


def extent(items):
    return lay_out(items, whole)[1]


plan = floorplan(extent)
used = {name: 0 for name in shares}


def next_share(kind, name, weight):
    if kind == "dummy":
        return 1
    used[name] += 1
    return shares[name][used[name] - 1]


# rows

class Row:
    def __init__(self, name, items):
        self.name = name
        self.pieces, self.width, self.middle = lay_out(items, next_share)
        self.height = max(cell_of(piece, 1).dbbox().top - 0.17 if devices[piece]["kind"] == "rppd"
                          else devices[piece]["finger"] for _, piece, *_ in self.pieces)
        self.levels = [set(entry.split()) for entry in LEVELS[name]]
        self.gates = [set(entry.split()) for entry in GATES[name]]
        if 0.3 + LEVEL_PITCH * len(self.levels) - 0.4 > self.height:
            raise RuntimeError(f"row {name}: {len(self.levels)} lines don't fit over {self.height} um")
        self.band = max(0.8, 0.65 + GATE_PITCH * (len(self.gates) - 1)) + BAND_GAP

    def level_band(self, k):
        top_edge = self.height - 0.3 - LEVEL_PITCH * k
        return top_edge - LEVEL, top_edge

    def gate_band(self, k):
        low = self.height + 0.25 + GATE_PITCH * k
        return low, low + 0.4

    def level(self, net):
        found = [k for k, nets in enumerate(self.levels) if net in nets]
        if len(found) != 1:
            raise RuntimeError(f"row {self.name}: net {net} needs exactly one line, has {found}")
        return found[0], self.level_band(found[0])

    def gate(self, net):
        found = [k for k, nets in enumerate(self.gates) if net in nets]
        if len(found) != 1:
            raise RuntimeError(f"row {self.name}: gate net {net} needs exactly one line, has {found}")
        return found[0], self.gate_band(found[0])

    def y(self, local):
        return self.y0 + self.sign * local

    def rect(self, layer, x1, y1, x2, y2):
        box(layer, x1, self.y(y1), x2, self.y(y2))

    def cuts(self, layer, x1, y1, x2, y2):
        a, b = sorted((self.y(y1), self.y(y2)))
        cuts(layer, x1, a, x2, b)

    def place(self, cell, x, offset, mirror=False):
        flip = (self.sign < 0) != mirror
        top.insert(pya.DCellInstArray(cell.cell_index(),
                                      pya.DCplxTrans(1.0, 0.0, flip, x, self.y0 + self.sign * offset)))


rows = {name: Row(name, items) for name, items in plan.items()}
center = max(max(row.middle, row.width - row.middle) for row in rows.values())
for row in rows.values():
    shift = center - row.middle
    row.pieces = [(kind, name, fingers, x + shift, w, origin + shift)
                  for kind, name, fingers, x, w, origin in row.pieces]

# pairs from the bottom up
y = 0.0
pair_of = {}
for lower, upper in PAIRS:
    low, high = rows[lower], rows[upper]
    rail = y + low.band + low.height + RAIL
    low.y0, low.sign = rail - RAIL, -1
    high.y0, high.sign = rail + RAIL, 1
    for row in (low, high):
        row.rail = rail
        pair_of[row.name] = lower
    y = rail + RAIL + high.height + high.band
block_height = y
order = [name for pair in PAIRS for name in pair]

# devices and their terminals
# A terminal is a piece of Metal1 that a line picks up: (band, net, x1, x2). Bands are
# ("L", row, k) for source and drain lines, ("G", row, k) for gate lines and ("R", pair) for rails.

terminals = []


def mos(row, kind, name, fingers, x):
    """x is the origin of the kit's cell, at the left end of the active area."""
    device = devices[name]
    finger, l = device["finger"], device["l"]
    pitch = l + 0.38
    bottom = row.height - finger
    row.place(cell_of(name, fingers), x, bottom)
    drain, gate_net, source, bulk = device["nets"]
    if kind == "dummy":
        drain = gate_net = source = bulk
    terminals.append((("R", pair_of[row.name]), bulk, x, x + fingers * pitch + 0.3))

    # a diode's drains climb straight onto its own gate strap
    diode = kind == "device" and drain == gate_net
    for k in range(fingers + 1):
        centre = x + 0.15 + k * pitch
        net = source if k % 2 == 0 else drain
        if net == bulk:
            row.rect(METAL[1], centre - 0.08, -TAP[0] - 0.1, centre + 0.08, bottom)
            continue
        if diode and net == drain:
            row.rect(METAL[1], centre - 0.08, row.height - 0.2, centre + 0.08, row.height + 0.6)
            continue
        k_level, (low, high) = row.level(net)
        row.rect(METAL[1], centre - 0.105, low, centre + 0.105, max(high, bottom + 0.2) if low < bottom else high)
        row.cuts(VIA[1], centre - 0.095, low + 0.06, centre + 0.095, high - 0.06)
        terminals.append((("L", row.name, k_level), net, centre - 0.105, centre + 0.105))

    # gate bar, a contact on every finger
    span = (fingers - 1) * pitch + l
    extra = max(0.1, (0.5 - span) / 2)
    first, last = x + 0.34 - extra, x + 0.34 + span + extra
    h = row.height
    row.rect(POLY, first, h + 0.1, last, h + 0.8)
    if kind == "dummy" or diode:
        row.rect(METAL[1], x + 0.07, h + 0.3, max(last, x + 0.23 + fingers * pitch), h + 0.6)
    else:
        row.rect(METAL[1], first, h + 0.3, last, h + 0.6)
    for i in range(fingers):
        centre = x + 0.34 + i * pitch + l / 2
        row.rect(CONT, centre - 0.08, h + 0.37, centre + 0.08, h + 0.53)
    if kind == "dummy":
        row.rect(METAL[1], x + 0.07, bottom, x + 0.23, h + 0.6)
    else:
        gate_terminal(row, gate_net, first, last)


def gate_terminal(row, net, first, last):
    k, (low, high) = row.gate(net)
    h = row.height
    if k == 0:
        row.cuts(VIA[1], first + 0.05, h + 0.355, last - 0.05, h + 0.545)
        terminals.append((("G", row.name, 0), net, first, last))
        return
    middle = (first + last) / 2
    row.rect(METAL[1], middle - 0.15, h + 0.3, middle + 0.15, high)
    row.cuts(VIA[1], middle - 0.095, low + 0.105, middle + 0.095, high - 0.105)
    terminals.append((("G", row.name, k), net, middle - 0.15, middle + 0.15))


def resistor(row, name, origin):
    device = devices[name]
    cell = cell_of(name, 1)
    bbox = cell.dbbox()
    x = origin + bbox.left
    h = row.height
    row.place(cell, origin, h + 0.17, mirror=True)
    pads = sorted((shape.dbbox() for shape in cell.shapes(layout.layer(8, 2)).each()),
                  key=lambda pad: (pad.bottom, pad.left))
    first, second, bulk = device["nets"]
    terminals.append((("R", pair_of[row.name]), bulk, x, x + bbox.width()))
    if device.get("b", 0) % 2:
        for pad, net in zip(sorted(pads, key=lambda pad: pad.left), (first, second)):
            gate_terminal(row, net, origin + pad.left + 0.02, origin + pad.right - 0.02)
        return

    # straight: the head at strap height takes a gate line, the other a line over the row
    near, far = pads
    gate_nets = [net for net in (first, second) if any(net in nets for nets in row.gates)]
    if len(gate_nets) != 1:
        raise RuntimeError(f"row {row.name}: {name} needs one of its nets on a gate line")
    gate_terminal(row, gate_nets[0], origin + near.left + 0.05, origin + near.right - 0.05)
    net = second if gate_nets[0] == first else first
    k, (low, high) = row.level(net)
    far_low, far_high = h + 0.17 - far.top, h + 0.17 - far.bottom
    row.rect(METAL[1], origin + far.left, min(low, far_low), origin + far.right, max(high, far_high))
    row.cuts(VIA[1], origin + far.left + 0.05, low + 0.06, origin + far.right - 0.05, high - 0.06)
    terminals.append((("L", row.name, k), net, origin + far.left, origin + far.right))


for row in rows.values():
    for kind, name, fingers, x, w, origin in row.pieces:
        if devices[name]["kind"] == "rppd":
            resistor(row, name, origin)
        else:
            mos(row, kind, name, fingers, origin)

# trunks

def anchor(offset):
    """A number is an offset from the centre, 'XMC2@N2-0.5' the middle of XMC2's piece in N2 (#2 for
    its second piece there) moved by -0.5 um."""
    if not isinstance(offset, str):
        return center + offset
    match = re.fullmatch(r"(\w+)@(\w+?)(?:#(\d))?([+-][\d.]+)?", offset)
    name, row, index, shift = match.groups()
    found = [x + w / 2 for _, piece, _, x, w, _ in rows[row].pieces if piece == name]
    if len(found) < int(index or 1):
        raise RuntimeError(f"trunk anchor {offset}: no such piece")
    return found[int(index or 1) - 1] + float(shift or 0)


trunks = []
for net, offset, low, high, *cap in TRUNKS:
    trunks.append({"net": net, "x": anchor(offset), "rows": order[order.index(low):order.index(high) + 1],
                   "cap": bool(cap)})
left_edge = min(x for row in rows.values() for _, _, _, x, _, _ in row.pieces) - 0.6
right_edge = max(x + w for row in rows.values() for _, _, _, x, w, _ in row.pieces) + 0.6
edges = {"vss": (left_edge - EDGE / 2, right_edge + EDGE / 2),
         "vdd": (left_edge - EDGE * 1.5 - 2 * SPACE, right_edge + EDGE * 1.5 + 2 * SPACE)}
for net, xs in edges.items():
    for x in xs:
        trunks.append({"net": net, "x": x, "rows": order, "width": EDGE, "edge": True})


def band_y(band):
    kind, where = band[0], band[1]
    if kind == "R":
        rail = rows[where].rail
        return rail - (TAP[1] - TAP[0]) / 2, rail + (TAP[1] - TAP[0]) / 2
    row = rows[where]
    low, high = row.level_band(band[2]) if kind == "L" else row.gate_band(band[2])
    return tuple(sorted((row.y(low), row.y(high))))

# lines: the terminals of one net that follow each other along a band form a line, which
# reaches out to the nearest trunk of its net that runs through the row
bands = {}
for terminal in terminals:
    bands.setdefault(terminal[0], []).append(terminal)

lines = []
for band, members in bands.items():
    members.sort(key=lambda terminal: terminal[2])
    groups = []
    for terminal in members:
        if groups and groups[-1]["net"] == terminal[1]:
            groups[-1]["x2"] = max(groups[-1]["x2"], terminal[3] + 0.05)
            groups[-1]["members"].append(terminal)
        else:
            groups.append({"net": terminal[1], "x1": terminal[2] - 0.05, "x2": terminal[3] + 0.05,
                           "band": band, "members": [terminal]})
    crossed = [name for name in order if name == band[1] or band[0] == "R" and pair_of[name] == band[1]]
    for group in groups:
        own = [trunk for trunk in trunks if trunk["net"] == group["net"] and not trunk.get("edge")
               and any(name in trunk["rows"] for name in crossed)]
        met = [trunk for trunk in own if group["x1"] <= trunk["x"] <= group["x2"]]
        if own and not met and not (band[0] == "R" and group["net"] in ("vdd", "vss")):
            met = [min(own, key=lambda trunk: min(abs(trunk["x"] - group["x1"]), abs(trunk["x"] - group["x2"])))]
        for trunk in met:
            group["x1"] = min(group["x1"], trunk["x"] - TRUNK / 2 - 0.06)
            group["x2"] = max(group["x2"], trunk["x"] + TRUNK / 2 + 0.06)
        lines.append(group)

# supply rails at the ends of a row reach the side trunks
for band in bands:
    if band[0] != "R":
        continue
    mine = sorted((line for line in lines if line["band"] == band), key=lambda line: line["x1"])
    for line, side in ((mine[0], 0), (mine[-1], 1)):
        if line["net"] in edges:
            x = edges[line["net"]][side]
            line["x1"], line["x2"] = min(line["x1"], x - EDGE / 2), max(line["x2"], x + EDGE / 2)

# same-net lines that now touch are one line; different nets must keep apart
merged = []
for band in bands:
    mine = sorted((line for line in lines if line["band"] == band), key=lambda line: line["x1"])
    for line in mine:
        same = [other for other in merged if other["band"] == band and other["net"] == line["net"]
                and other["x1"] <= line["x2"] + SPACE and line["x1"] <= other["x2"] + SPACE]
        if same:
            same[0]["x1"] = min(same[0]["x1"], line["x1"])
            same[0]["x2"] = max(same[0]["x2"], line["x2"])
            same[0]["members"] += line["members"]
        else:
            merged.append(line)
lines = merged
for index, line in enumerate(lines):
    for other in lines[index + 1:]:
        if other["band"] == line["band"] and other["net"] != line["net"] \
                and other["x1"] < line["x2"] + SPACE and line["x1"] < other["x2"] + SPACE:
            problems.append(f"{line['band']}: {line['net']} {line['x1'] - center:.2f}..{line['x2'] - center:.2f} "
                            f"meets {other['net']} {other['x1'] - center:.2f}..{other['x2'] - center:.2f}")

# trunks pick up every line of their net that they cross
for trunk in trunks:
    half = trunk.get("width", TRUNK) / 2
    trunk["lines"] = [line for line in lines if line["net"] == trunk["net"]
                      and line["x1"] <= trunk["x"] - half and trunk["x"] + half <= line["x2"]
                      and any(name in trunk["rows"] for name in
                              ([line["band"][1]] if line["band"][0] != "R" else
                               [n for n in order if pair_of[n] == line["band"][1]]))]
    if len(trunk["lines"]) < 2 and not trunk.get("edge") and not trunk.get("cap"):
        problems.append(f"trunk {trunk['net']} at {trunk['x'] - center:.2f} meets {len(trunk['lines'])} lines")
    spans = [band_y(line["band"]) for line in trunk["lines"]] or [(0.0, 0.0)]
    trunk["y1"] = min(low for low, _ in spans) - 0.1
    trunk["y2"] = max(high for _, high in spans) + 0.1

# The Miller capacitors sit over the top rows, clear of the trunks at the centre. The gp and gn
# trunks climb to a Metal5 strap at the bottom plates' inner edges, and z1 and z2 to a TopMetal1
# tab from the top plates.
mim_bottom = block_height - 0.6 - devices["XCc1"]["l"]
strap_y = mim_bottom + 2.0
tab_y = block_height - 6.0
for name in ("XCc1", "XCc2"):
    top_net, bottom_net = devices[name]["nets"]
    for net, y in ((bottom_net, strap_y), (top_net, tab_y)):
        trunk = next(trunk for trunk in trunks if trunk["net"] == net)
        trunk["y2"] = y + 0.6
for index, trunk in enumerate(trunks):
    for other in trunks[index + 1:]:
        gap = abs(trunk["x"] - other["x"]) - (trunk.get("width", TRUNK) + other.get("width", TRUNK)) / 2
        if other["net"] != trunk["net"] and gap < SPACE and trunk["y1"] < other["y2"] + SPACE \
                and other["y1"] < trunk["y2"] + SPACE:
            problems.append(f"trunks {trunk['net']} and {other['net']} at {trunk['x'] - center:.2f} "
                            f"and {other['x'] - center:.2f} meet")

# every net in one piece
parent = {}


def find(key):
    while parent.setdefault(key, key) != key:
        key = parent[key]
    return key


for index, line in enumerate(lines):
    for member in line["members"]:
        parent[find(("terminal", id(member)))] = find(("line", index))
for index, trunk in enumerate(trunks):
    for line in trunk["lines"]:
        parent[find(("line", lines.index(line)))] = find(("trunk", index))
for index, trunk in enumerate(trunks):
    if trunk.get("edge"):
        parent[find(("trunk", index))] = find(("edge", trunk["net"]))
for net in sorted({terminal[1] for terminal in terminals}):
    groups = {find(("terminal", id(terminal))) for terminal in terminals if terminal[1] == net}
    if len(groups) > 1:
        places = [f"{line['band'][0]}{line['band'][1]}{line['band'][2] if len(line['band']) > 2 else ''}"
                  f"[{line['x1'] - center:.1f},{line['x2'] - center:.1f}]"
                  for line in lines if line["net"] == net]
        problems.append(f"net {net} is in {len(groups)} pieces ({' '.join(places)})")

if problems:
    raise RuntimeError("layout does not close:\n  " + "\n  ".join(problems))

# lines, rails with their taps and wells, trunks

for line in lines:
    low, high = band_y(line["band"])
    box(METAL[2], line["x1"], low, line["x2"], high)
    if line["band"][0] != "R":
        continue
    box(METAL[1], line["x1"], low, line["x2"], high)
    cuts(VIA[1], line["x1"] + 0.1, low + 0.1, line["x2"] - 0.1, high - 0.1)
    first = min(member[2] for member in line["members"])
    last = max(member[3] for member in line["members"])
    well = line["net"] != "vss"
    if well:
        first, last = first + TAP_INSET - 0.31, last - TAP_INSET + 0.31
    tap = layout.create_cell("ntap1" if well else "ptap1", "SG13_dev",
                             {"w": round(last - first, 3) * 1e-6, "l": (TAP[1] - TAP[0]) * 1e-6})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(first, low)))
    if well:
        lower, upper = (rows[name] for name in next(pair for pair in PAIRS if pair[0] == line["band"][1]))
        box(NWELL, first - TAP_INSET, lower.y(lower.height + 0.31), last + TAP_INSET,
            upper.y(upper.height + 0.31))

for trunk in trunks:
    half = trunk.get("width", TRUNK) / 2
    box(METAL[3], trunk["x"] - half, trunk["y1"], trunk["x"] + half, trunk["y2"])
    for line in trunk["lines"]:
        low, high = band_y(line["band"])
        cuts(VIA[2], trunk["x"] - half + 0.06, low + 0.06, trunk["x"] + half - 0.06, high - 0.06)

# Miller capacitors
if (devices["XCc1"]["w"], devices["XCc1"]["l"]) != (devices["XCc2"]["w"], devices["XCc2"]["l"]):
    raise RuntimeError(f"{SCHEMATIC}: XCc1 and XCc2 differ")
cap = layout.create_cell("cmim", "SG13_dev", {"w": devices["XCc1"]["w"] * 1e-6, "l": devices["XCc1"]["l"] * 1e-6})
for name, sign in (("XCc1", -1), ("XCc2", 1)):
    top_net, bottom_net = devices[name]["nets"]
    inner = center + sign * (CAP_INSET + 0.6)
    left = inner if sign > 0 else inner - devices[name]["w"]
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(left, mim_bottom)))

    x = next(trunk["x"] for trunk in trunks if trunk["net"] == bottom_net)
    stack(x, strap_y, 3, 5)
    plate = center + sign * (CAP_INSET + 1.0)
    box(METAL[5], min(x, plate), strap_y - 0.6, max(x, plate), strap_y + 0.6)

    # the top plate's tab lands on a Metal5 island, clear of the bottom plate
    x = next(trunk["x"] for trunk in trunks if trunk["net"] == top_net)
    stack(x, tab_y, 3, 5, half=0.45)
    box(METAL[5], x - 1.1, tab_y - 1.1, x + 1.1, tab_y + 1.1)
    box(METAL[6], inner + sign * 1.0, tab_y - 1.6, x - sign * 1.6, tab_y + 1.6)
    cuts(VIA[5], x - 1.0, tab_y - 1.0, x + 1.0, tab_y + 1.0, size=0.42, space=0.42)

# ports on the trunks where there is one, else on a line; vcn has no device here
for net in PORTS:
    own = [trunk for trunk in trunks if trunk["net"] == net]
    if own:
        trunk = min(own, key=lambda trunk: trunk["x"])
        half = trunk.get("width", TRUNK) / 2
        label(3, net, trunk["x"] - half, trunk["y1"], trunk["x"] + half, trunk["y1"] + 1.0)
    elif net == "vcn":
        box(METAL[3], center - 0.5, 0.2, center + 0.5, 1.2)
        label(3, net, center - 0.5, 0.2, center + 0.5, 1.2)
    else:
        line = next(line for line in lines if line["net"] == net)
        low, high = band_y(line["band"])
        label(2, net, line["x1"], low, line["x1"] + 1.0, high)

target = globals().get("out") or os.path.join(ROOT, "build", "layout", CELL + ".gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
size = top.dbbox()
print("wrote", target, f"{size.width():.1f} um by {size.height():.1f} um")
