#!/usr/bin/env python3
# Generates doc/CELL_layout.png from build/layout/CELL.gds for each drawn leaf

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["nevbuf_bias", "nevbuf_core", "nevbuf_pdsw"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1000

# implant, marker and fill layers hide the devices, so only these are drawn
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 13): "poly resistor",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
}


def plot(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"error: {gds} is missing, run make layout first")

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # show the chosen layers only
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
        layers.next()
    if shown == 0:
        sys.exit("error: none of the drawn layers is in the layer properties")

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    print(f"drawing {box.width():.1f} um by {box.height():.1f} um at {WIDTH} by {height} pixels")
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS, help="drawn leaves to plot")
    args = parser.parse_args()
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"error: {LAYER_PROPERTIES} is missing")
    for cell in args.cells:
        plot(cell)


if __name__ == "__main__":
    main()
