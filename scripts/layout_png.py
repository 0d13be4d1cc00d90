#!/usr/bin/env python3
"""PNG of a drawn cell from its GDS, for the datasheet. Run with the KLayout Python ($PYTHON_EXE)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # GDS layer: fill colour, in drawing order
    (31, 0): 0x9fd4a3,   # NWell
    (1, 0): 0x4d9e4d,    # Activ
    (5, 0): 0xd94c4c,    # GatPoly
    (128, 0): 0xc08040,  # PolyRes
    (8, 0): 0x4d6fd9,    # Metal1
    (10, 0): 0xc94dd9,   # Metal2
    (30, 0): 0xd9a84d,   # Metal3
    (36, 0): 0x808080,   # MIM
    (126, 0): 0xb0b0b0,  # TopMetal1
}


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"layout_png: no GDS {gds}; run make gds first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer in (31, 126) else 2
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    view.save_image(png, 900, 700)
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    print(f"{png}: {cell.name}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
