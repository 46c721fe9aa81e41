# tx_rl_array: common-centroid RL bridge, run by `make layout` into build/layout/tx_rl_array.gds

import os
import re

import pya

CELL = "tx_rl_array"
SCHEMATIC = os.path.join("cells", CELL + ".spice")
OUT = os.path.join("build", "layout", CELL + ".gds")

SPACE = 1.0          # poly space between neighbouring resistors, um
BUS = 2.0            # outp and outn bus width, um
BUS_GAP = 2.0        # um
CROSSING = 6.0       # room for the bus crossover at the centre, um
SWITCH_GAP = 0.8     # clearance between the switches of neighbouring pairs, um
HEAD = 0.43          # rppd contact head beyond the body, um
TAP = 0.8            # height of the substrate tap under each switch, um

# devices from the schematic

text = open(SCHEMATIC).read()
resistors = {name: (float(w), float(l)) for name, w, l in
             re.findall(r"^XR(\w+) \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u", text, re.M)}
switches = {int(k): (float(w), float(l), int(ng)) for k, w, l, ng in
            re.findall(r"^XS(\d+) \S+ \S+ \S+ \S+ sg13_lv_nmos w=([\d.]+)u l=([\d.]+)u ng=(\d+)", text, re.M)}
segments = ["b"] + [str(k) for k in range(len(switches))]
if len(switches) != 31 or sorted(resistors) != sorted(s + h for s in segments for h in "pn"):
    raise RuntimeError(f"{SCHEMATIC}: unexpected devices, the parsing here follows tools/gen_rl_array.py")
if len({w for w, l in resistors.values()}) != 1:
    raise RuntimeError(f"{SCHEMATIC}: resistors of more than one width")
for segment in segments:
    if resistors[segment + "p"] != resistors[segment + "n"]:
        raise RuntimeError(f"{SCHEMATIC}: halves of segment {segment} differ")
for k, (w, l, ng) in switches.items():
    if abs(w / ng / 0.01 - round(w / ng / 0.01)) > 1e-6:
        raise RuntimeError(f"{SCHEMATIC}: XS{k} has fingers off the 10 nm grid, "
                           "which the PCell draws without contacts")

res_width = resistors["bp"][0]
pitch = res_width + SPACE

# the kit's rules want every edge on the 5 nm grid
length = {segment: round(resistors[segment + "p"][1] / 0.005) * 0.005 for segment in segments}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (layer(n) for n in (5, 6, 8, 19, 10, 29, 30))
PIN = {METAL1: (layer(8, 2), layer(8, 25)), METAL2: (layer(10, 2), layer(10, 25))}


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(x1, y1, x2, y2, cut=VIA1):
    # as many 0.19 um cuts as fit at 0.22 um spacing, 0.05 um inside the box
    count_x = max(1, int((x2 - x1 - 0.1 + 0.22) / 0.41))
    count_y = max(1, int((y2 - y1 - 0.1 + 0.22) / 0.41))
    start_x = (x1 + x2) / 2 - (count_x * 0.41 - 0.22) / 2
    start_y = (y1 + y2) / 2 - (count_y * 0.41 - 0.22) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * 0.41, start_y + j * 0.41
            box(cut, x, y, x + 0.19, y + 0.19)


def port(name, target, x1, y1, x2, y2):
    pin, label = PIN[target]
    box(target, x1, y1, x2, y2)
    box(pin, x1, y1, x2, y2)
    top.shapes(label).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def riser(x, track):
    # narrow where it passes under the other bus, to keep outp and outn apart
    box(METAL1, x + res_width / 2 - 0.2, 0.13, x + res_width / 2 + 0.2, track + 0.3)
    box(METAL1, x + 0.02, track + 0.3, x + res_width - 0.02, track + BUS - 0.3)
    vias(x + 0.02, track + 0.3, x + res_width - 0.02, track + BUS - 0.3)


# kit cells, one of each size

resistor_cells = {}


def resistor(l):
    if l not in resistor_cells:
        parameters = {"w": res_width * 1e-6, "l": l * 1e-6, "b": 0}
        resistor_cells[l] = layout.create_cell("rppd", "SG13_dev", parameters)
    return resistor_cells[l]


tap_cells = {}


def tap(width):
    if width not in tap_cells:
        tap_cells[width] = layout.create_cell("ptap1", "SG13_dev", {"w": width * 1e-6, "l": TAP * 1e-6})
    return tap_cells[width]


switch_cells = {k: layout.create_cell("nmos", "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
                for k, (w, l, ng) in switches.items()}
switch_width = {str(k): cell.dbbox().width() for k, cell in switch_cells.items()}
switch_width["b"] = 0.0

# placement
# Halves sit side by side with the outp half outside, and mirrored slots either side of the
# centre hold segments of neighbouring rank, so the outp and outn halves share one centroid.
# Long and short segments alternate outwards from the centre.

ranked = sorted(segments, key=lambda segment: -length[segment])
long_pairs = [ranked[i:i + 2] for i in range(0, 16, 2)]
short_pairs = [ranked[i:i + 2] for i in range(30, 15, -2)]
slots = [pair for both in zip(long_pairs, short_pairs) for pair in both]
slots = [pair if n // 2 % 2 == 0 else pair[::-1] for n, pair in enumerate(slots)]

slot_width = [max(2 * pitch, SWITCH_GAP + max(switch_width[s] for s in pair)) for pair in slots]
widths = [2 * pitch] + slot_width[::-1] + [CROSSING] + slot_width + [2 * pitch]
order = ["dummy"] + [pair[1] for pair in slots[::-1]] + ["crossing"] + [pair[0] for pair in slots] + ["dummy"]
sides = [1] + [-1] * len(slots) + [0] + [1] * len(slots) + [-1]
edges = [sum(widths[:i]) for i in range(len(widths) + 1)]
centre = edges[-1] / 2
longest = max(length.values())

# heights
# Each switch hangs right under its own pair, so the midpoint nodes stay short. An open switch
# leaves them following outp and outn, and at code 0 their wiring loads the outputs.

lower = 0.8
upper = lower + BUS + BUS_GAP
switch_tops = {str(k): -length[str(k)] - HEAD - 0.3 for k in switches}
lowest = min(switch_tops[str(k)] - 0.55 - w / ng - 1.18 - TAP for k, (w, l, ng) in switches.items())
rail_top = lowest - 1.0
bottom = rail_top - 3.0

# pairs

for segment, side, left, right in zip(order, sides, edges, edges[1:]):
    middle = (left + right) / 2
    outer = middle + side * pitch / 2 - res_width / 2   # left edge of the outp half's poly
    inner = middle - side * pitch / 2 - res_width / 2
    outer_wire = outer + res_width / 2 - 0.3, outer + res_width / 2 + 0.3
    inner_wire = inner + res_width / 2 - 0.4, inner + res_width / 2 + 0.4

    if segment == "crossing":
        continue

    if segment == "dummy":
        # dummies are shorted and tied to the tap row
        for x in (outer, inner):
            place(resistor(longest), x, -longest)
            box(METAL1, x + 0.02, HEAD, x + res_width - 0.02, rail_top - 0.5)
        continue

    l = length[segment]
    place(resistor(l), outer, -l)
    place(resistor(l), inner, -l)

    # top heads to the buses, outp on the upper track left of the centre and on the lower one right of it
    riser(outer, upper if side < 0 else lower)
    riser(inner, lower if side < 0 else upper)

    if segment == "b":
        box(METAL1, min(outer, inner) + 0.02, -l - HEAD, max(outer, inner) + res_width - 0.02, -l - 0.13)
        continue

    # switch under the pair, its side a (even diffusions) on M1, side b (odd) on M2
    w, gate, ng = switches[int(segment)]
    finger = w / ng
    step = gate + 0.38   # diffusion strip pitch of the PCell
    cell = switch_cells[int(segment)]
    x0 = middle - switch_width[segment] / 2
    a_bar_top = switch_tops[segment]
    y0 = a_bar_top - 0.55 - finger
    place(cell, x0, y0)
    strips = [x0 + 0.07 + i * step for i in range(ng + 1)]
    for i, x in enumerate(strips):
        if i % 2 == 0:
            box(METAL1, x, y0 + finger, x + 0.16, a_bar_top)
        else:
            box(METAL1, x - 0.065, y0 + finger / 2 - 0.145, x + 0.225, y0 + finger / 2 + 0.145)
            vias(x - 0.065, y0 + finger / 2 - 0.145, x + 0.225, y0 + finger / 2 + 0.145)
    box(METAL1, min(strips[0], outer_wire[0]), a_bar_top - 0.3,
        max(strips[-1] + 0.16, outer_wire[1]), a_bar_top)
    box(METAL2, min(strips[1] - 0.07, inner_wire[0]), y0 + finger / 2 - 0.15,
        max(strips[-1 if ng % 2 else -2] + 0.23, inner_wire[1]), y0 + finger / 2 + 0.15)

    # bottom heads to the switch
    box(METAL1, outer_wire[0], -l - HEAD, outer_wire[1], a_bar_top)
    vias(inner + 0.02, -l - HEAD + 0.01, inner + res_width - 0.02, -l - 0.14)
    box(METAL2, inner_wire[0], -l - 0.13, inner_wire[1], y0 + finger / 2 - 0.15)

    # gates joined below the active, contacted at the centre, out to the bottom edge on M2
    box(GATPOLY, x0 + 0.34, y0 - 0.68, x0 + 0.34 + gate + (ng - 1) * step, y0 - 0.18)
    box(CONT, middle - 0.08, y0 - 0.555, middle + 0.08, y0 - 0.395)
    box(METAL1, middle - 0.2, y0 - 0.62, middle + 0.2, y0 - 0.33)
    box(VIA1, middle - 0.095, y0 - 0.57, middle + 0.095, y0 - 0.38)
    box(METAL2, middle - 0.2, y0 - 0.62, middle + 0.2, y0 - 0.33)
    box(METAL2, middle - 0.15, bottom + 0.5, middle + 0.15, y0 - 0.33)
    port("th" + segment, METAL2, middle - 0.15, bottom, middle + 0.15, bottom + 0.5)

    # own substrate tap under the gate, tied down to the rail
    tap_y = y0 - 1.18 - TAP
    place(tap(switch_width[segment]), x0, tap_y)
    box(METAL1, middle - 0.4, rail_top - 0.5, middle + 0.4, tap_y + 0.4)

# buses
# The buses swap tracks at the centre, so outp and outn each have half their risers long and
# half short and load the same. outn jumps over on Metal3.

bus_left, bus_right = edges[1], edges[-2]
half = BUS / 2
box(METAL2, bus_left, upper, centre + half, upper + BUS)
box(METAL2, centre - half, lower, centre + half, upper + BUS)
box(METAL2, centre - half, lower, bus_right, lower + BUS)
box(METAL2, bus_left, lower, centre - half - 0.6, lower + BUS)
box(METAL2, centre + half + 0.6, upper, bus_right, upper + BUS)
vias(centre - half - 1.6, lower, centre - half - 0.6, lower + BUS, VIA2)
vias(centre + half + 0.6, upper, centre + half + 1.6, upper + BUS, VIA2)
box(METAL3, centre - half - 1.6, lower, centre - half - 0.6, upper + BUS)
box(METAL3, centre - half - 1.6, upper, centre + half + 1.6, upper + BUS)
port("outp", METAL2, bus_left, upper, bus_left + BUS, upper + BUS)
port("outn", METAL2, bus_left, lower, bus_left + BUS, lower + BUS)

# substrate tap

rail = layout.create_cell("ptap1", "SG13_dev", {"w": (edges[-1] - 0.4) * 1e-6, "l": 1e-6})
place(rail, 0.2, rail_top - 1.0)
box(METAL1, 0.2, rail_top - 0.9, edges[-1] - 0.2, rail_top - 0.1)
port("vss", METAL1, 0.2, rail_top - 0.9, 2.2, rail_top - 0.1)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
