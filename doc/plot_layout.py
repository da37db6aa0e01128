#!/usr/bin/env python3
# Generates doc/nevbuf_core_layout.png from build/layout/nevbuf_core.gds

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "nevbuf_core.gds"
PNG = ROOT / "doc" / "nevbuf_core_layout.png"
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


def main():
    if not GDS.is_file():
        sys.exit(f"error: {GDS} is missing, run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"error: {LAYER_PROPERTIES} is missing")

    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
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

    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    print(f"drawing {box.width():.1f} um by {box.height():.1f} um at {WIDTH} by {height} pixels")
    view.save_image(str(PNG), WIDTH, height)
    print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
