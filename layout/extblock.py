#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extblock.py: EXTBlock over rppd bodies in Magic's GDS
# ----------------------------------------------------------------------------
# Magic leaves EXTBlock (111/0) out of rppd; the layer is drawn here as the
# kit's rule asks, over the whole resistor poly grown by 0.18 um. Gaps under
# the layer's 0.31 um spacing, as between the units of one generator row, are
# filled.
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
SPACE_UM = 0.31


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    if top is None:
        sys.exit(f"extblock: no top cell in {sys.argv[1]}")

    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    block = (poly.interacting(body) + body).merged().sized(round(GROW_UM / layout.dbu))
    close = round(SPACE_UM / 2 / layout.dbu)
    block = block.sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(sys.argv[2])
    print(f"extblock: {block.count()} EXTBlock area(s) over resistors in {sys.argv[2]}")


if __name__ == "__main__":
    main()
