"""Writes the small GDS cases of tests/test_rules.py into this folder (they are not committed)."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def new(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, left, bottom):
    box(layout, cell, ACTIV, left, bottom, left + 1, bottom + 1)
    box(layout, cell, PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
    box(layout, cell, CONT, left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56)


def nplus(layout, cell, left, bottom):
    box(layout, cell, ACTIV, left, bottom, left + 1, bottom + 1)


def write(folder, name, layout):
    layout.write(str(folder / f"{name}.gds"))


def lub_cases(folder):
    # the tie's near edge at 19 and 21 um from the N+ area's far edge
    for gap in (19, 21):
        layout, cell = new(f"tie_{gap}um")
        nplus(layout, cell, 0, 0)
        tie(layout, cell, gap, 0)
        write(folder, f"tie_{gap}um", layout)

    # two N+ areas, 12 and 17 um from their ties, drawn in both orders
    for order in ("near_first", "far_first"):
        layout, cell = new(f"tie_pair_{order}")
        pairs = [(0, 12), (100, 17)] if order == "near_first" else [(100, 17), (0, 12)]
        for left, gap in pairs:
            nplus(layout, cell, left, 0)
            tie(layout, cell, left + gap, 0)
        write(folder, f"tie_pair_{order}", layout)

    # N+ inside an NWell is no part of LU.b; a pSD area without a contact is no tie
    layout, cell = new("tie_well_and_uncontacted")
    nplus(layout, cell, 0, 0)
    tie(layout, cell, 10, 0)
    nplus(layout, cell, 60, 0)
    box(layout, cell, NWELL, 58, -2, 63, 3)
    box(layout, cell, ACTIV, 4, 0, 5, 1)
    box(layout, cell, PSD, 3.8, -0.2, 5.2, 1.2)
    write(folder, "tie_well_and_uncontacted", layout)

    layout, cell = new("tie_missing")
    nplus(layout, cell, 0, 0)
    write(folder, "tie_missing", layout)


def space_cases(folder):
    # a wide line beside a narrow one over a long run, at a legal and a short space
    rules = [("metal1", METAL1, 0.5, 0.16, 0.25, 0.20, 5.0),
             ("metal2", METAL2, 0.5, 0.20, 0.26, 0.22, 5.0),
             ("topmetal2", TOPMETAL2, 6.0, 2.0, 5.5, 4.0, 60.0)]
    for name, layer, wide, narrow, legal, short, run in rules:
        for kind, space in (("legal", legal), ("short", short)):
            for order in ("wide_first", "narrow_first"):
                layout, cell = new(f"{name}_{kind}_{order}")
                lines = [(0, wide), (wide + space, narrow)]
                if order == "narrow_first":
                    lines.reverse()
                for left, width in lines:
                    box(layout, cell, layer, left, 0, left + width, run)
                write(folder, f"{name}_{kind}_{order}", layout)

    # the same short space beside a wide line, but over a run of only 0.8 um
    layout, cell = new("metal1_short_run")
    box(layout, cell, METAL1, 0, 0, 0.5, 5)
    box(layout, cell, METAL1, 0.7, 2, 0.86, 2.8)
    write(folder, "metal1_short_run", layout)

    # two narrow lines at 0.20 um: legal, since neither is wide
    layout, cell = new("metal1_narrow_pair")
    box(layout, cell, METAL1, 0, 0, 0.2, 5)
    box(layout, cell, METAL1, 0.4, 0, 0.6, 5)
    write(folder, "metal1_narrow_pair", layout)


def garbled(folder):
    (folder / "garbled.gds").write_bytes(b"not a stream file\n" * 8)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    lub_cases(target)
    space_cases(target)
    garbled(target)
