#!/usr/bin/env python3
"""Draws a GDS into a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

# drawing layers worth seeing at this scale; implants, markers and cuts only add noise
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (128, 0), (36, 0),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()

    # keep only the chosen layers, drawn with a light fill so lower metals stay visible
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = shown
        if shown:
            node.dither_pattern = 2 if node.source_layer in (126, 67, 36) else 5
        view.set_layer_properties(iterator, node)
        iterator.next()

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(arguments.width * box.height() / box.width())
    view.resize(arguments.width, height)
    view.zoom_box(box)
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
