#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG views of the drawn cells
# ----------------------------------------------------------------------------
"""Draws doc/plots/CELL_layout.png for each build/gds/CELL.gds.

Needs KLayout's Python module (klayout.lay). Run `make gds` first.
"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = ROOT / "doc" / "plots"

# ---------------------------------------------------------------- layers
# layer, datatype, colour, stipple index
LAYERS = [
    (65, 20, 0x39bf39, 2, "diff"),
    (65, 44, 0x8c8c8c, 2, "tap"),
    (66, 20, 0xe0202a, 2, "poly"),
    (66, 13, 0xff80a8, 1, "poly resistor"),
    (67, 20, 0x9b59d0, 3, "li1"),
    (68, 20, 0x2b6fde, 5, "met1"),
    (69, 20, 0xe08a1e, 5, "met2"),
    (70, 20, 0x18b0b0, 9, "met3"),
    (89, 44, 0x505050, 1, "capm"),
    (71, 20, 0xc8c820, 9, "met4"),
]
WIDTH, HEIGHT = 1600, 1300


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "4")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    files = [GDS / f"{name}.gds" for name in names] if names else sorted(GDS.glob("*.gds"))
    for gds in files:
        png = OUT / f"{gds.stem}_layout.png"
        plot(gds, png)
        print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
