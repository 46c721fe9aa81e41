#!/usr/bin/env python3
# Draws doc/plots/CELL.png from build/layout/CELL.gds for `make layout_plots`. It runs under
# $PYTHON_EXE, whose klayout module renders the picture.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640

# layer, fill, frame, dither (0 solid, 2 and 5 hatched)
LAYERS = [
    ("1/0", "#40c060", "#208040", 0),      # Activ
    ("5/0", "#e05050", "#b02020", 0),      # GatPoly
    ("128/0", "#f0a0a0", "#c04040", 0),    # PolyRes
    ("8/0", "#5080e0", "#2050b0", 2),      # Metal1
    ("19/0", "#202020", "#202020", 0),     # Via1
    ("10/0", "#e0b020", "#a07000", 5),     # Metal2
]


def main(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"{gds}: expected one top cell")
    top = layout.top_cell()
    area = top.dbbox()
    if area.empty():
        raise SystemExit(f"{gds}: empty top cell")

    # title above the drawing, on a layer of its own
    size = area.width() / 30
    top.shapes(layout.layer(1023, 0)).insert(db.DText(top.name, db.DTrans(area.left, area.top + size)))

    view.clear_layers()
    for source, fill, frame, dither in LAYERS + [("1023/0", "#000000", "#000000", 0)]:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = int(fill[1:], 16)
        node.frame_color = int(frame[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    frame = area.enlarged(size * 0.3, size * 0.3) + db.DPoint(area.left, area.top + size * 2)
    height = int(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, frame, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
