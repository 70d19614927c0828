#!/usr/bin/env python3
"""Adds EXTBlock (111/0) to every rppd that Magic wrote, as the kit's own rppd has it."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18
SPACE_UM = 0.31


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS from Magic")
    parser.add_argument("target", help="GDS to write")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.source)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    growth = round(GROWTH_UM / layout.dbu)
    bridge = round(SPACE_UM / 2 / layout.dbu)

    # Each cell is done in its own coordinates, so every instance of it gets the layer.
    # Magic reads a p+ poly resistor only under EXTBlock. Strips at the generator's pitch
    # leave 0.12 um between their blocks, under EXTB.b, so such gaps are bridged and the
    # array shares one block. Each strip is still told apart by its PolyRes.
    resistors = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(body)
        outline = (body + heads).merged()
        block = outline.sized(growth).merged().sized(bridge).sized(-bridge)
        for polygon in block.each():
            cell.shapes(extblock).insert(polygon)
        resistors += body.merged().count()

    if resistors == 0:
        print("add_extblock: no rppd found", file=sys.stderr)
        return 1
    layout.write(arguments.target)
    print(f"add_extblock: EXTBlock on {resistors} rppd strips")
    return 0


if __name__ == "__main__":
    sys.exit(main())
