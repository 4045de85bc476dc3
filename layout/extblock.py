"""Add EXTBlock over every rppd body in a GDS written by Magic, in place."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic leaves EXTBlock out of its rppd. The kit's own PCell draws it 0.2 um beyond the
# body on the sides (as far as the salicide block) and 0.61 um beyond it at the contact heads.
# Magic draws GatPoly only at the heads, so the body and its heads together, sized by 0.2 um,
# match that within 20 nm.
MARGIN_UM = 0.2

# EXTB.b: blocks closer than 0.31 um are merged, as for resistor segments side by side
SPACE_UM = 0.31


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if gatpoly is None or polyres is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    closing = int(round(SPACE_UM / 2 / layout.dbu)) + 1
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (heads + bodies).merged().sized(margin)
        block = block.sized(closing).sized(-closing)
        block = (block - db.Region(cell.shapes(extblock))).merged()
        cell.shapes(extblock).insert(block)
        count += bodies.count()
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    print(f"{sys.argv[1]}: EXTBlock over {add_extblock(sys.argv[1])} rppd bodies")
