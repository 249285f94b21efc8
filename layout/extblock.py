"""Adds EXTBlock over every rppd of a GDS written by Magic, in place."""

import sys

import klayout.db as db

PSD = (14, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)


def add_ext_block(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    # The resistor's own pSD spans its body and both heads, as the kit's PCell draws EXTBlock.
    bodies = region(POLY_RES)
    blocks = region(PSD).interacting(bodies)
    if blocks.count() < bodies.count():
        sys.exit(f"{path}: {bodies.count()} rppd bodies but only {blocks.count()} pSD areas over them")

    top.shapes(layout.layer(*EXT_BLOCK)).insert(blocks)
    layout.write(path)
    return blocks.count()


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock over {add_ext_block(path)} rppd")
