#!/usr/bin/env python3
"""Draws the routed logic from the flow's GDS, metals M1 to M6 on black.
Runs under $PYTHON_EXE, whose klayout module it needs:

    $PYTHON_EXE doc/plots/logic_layout.py RUN/orfs/results/asap7/goujon_logic/base/6_final.gds doc/logic_layout.png
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# ASAP7 drawing layers and their colours
METALS = {
    (19, 0): 0x3050ff,
    (20, 0): 0xff3030,
    (30, 0): 0x30c030,
    (40, 0): 0xffd020,
    (50, 0): 0xc050ff,
    (60, 0): 0x30e0e0,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"logic_layout.py: no file {arguments.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()

    shown = 0
    for (layer, datatype), colour in METALS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        node.width = 1
        view.insert_layer(view.end_layers(), node)
        shown += 1
    if shown == 0:
        sys.exit(f"logic_layout.py: {arguments.gds} has none of the metal layers")

    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.size, arguments.size)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {shown} layers drawn into {arguments.png}")


if __name__ == "__main__":
    main()
