"""Two of the kit's layout rules measured on a drawn cell: LU.b and the wide-metal spacings."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LUB_UM = 20.0
CIRCLE_POINTS = 128  # the grown ties stand short of a true circle by r (1 - cos(pi / 128)), 0.03%
PRECISION_UM = 0.005


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: tuple
    wider_um: float
    space_um: float
    run_um: float


# SG13G2 layout rules, sections 5.16 to 5.24 (Metal1 to TopMetal2)
METALS = [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]
SPACE_RULES = [
    SpaceRule("M1.e", (8, 0), 0.3, 0.22, 1.0),
    SpaceRule("M1.f", (8, 0), 10.0, 0.60, 10.0),
    *(rule for n, layer in METALS for rule in (SpaceRule(f"M{n}.e", layer, 0.39, 0.24, 1.0),
                                               SpaceRule(f"M{n}.f", layer, 10.0, 0.60, 10.0))),
    SpaceRule("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]


class RuleError(ValueError):
    """A layout that can't be measured: missing, unreadable, or without the shapes needed."""


# READING

def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


# LU.b

def substrate_ties(layout, cell):
    """pSD Activ outside NWell that holds a contact (SG13G2 layout rules, section 4: substrate tie)."""
    wells = region(layout, cell, NWELL)
    ties = (region(layout, cell, ACTIV) & region(layout, cell, PSD)) - wells
    return ties.interacting(region(layout, cell, CONT))


def nplus_outside_wells(layout, cell):
    return (region(layout, cell, ACTIV) - region(layout, cell, PSD)) - region(layout, cell, NWELL)


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest_from_ties(layout, nplus, ties):
    """The largest distance in um from any part of nplus to the nearest tie, by bisection on grown ties."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ lies outside every well, but the cell has no substrate tie")

    def covered(radius_um):
        grown = ties.minkowski_sum(circle(microns(layout, radius_um))) if radius_um > 0 else ties
        return (nplus - grown).is_empty()

    near, far = 0.0, 1.0
    while not covered(far):
        near, far = far, 2 * far
        if far > 1e5:
            raise RuleError("the N+ Activ lies farther than 100 mm from any tie")
    if covered(near):
        return 0.0
    while far - near > PRECISION_UM:
        middle = (near + far) / 2
        if covered(middle):
            far = middle
        else:
            near = middle
    return far


# WIDE-METAL SPACING

def wider_than(metal, layout, width_um):
    """The parts of metal wider than width_um, by opening with a square of that size plus one grid step."""
    half = microns(layout, width_um / 2) + 1
    return metal.sized(-half).sized(half) & metal


def space_violations(layout, cell, rule):
    """Pairs of facing edges closer than the rule's space over more than its run, one edge on a wide line."""
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return 0
    wide_edges = wider_than(metal, layout, rule.wider_um).edges()
    if wide_edges.is_empty():
        return 0
    pairs = metal.space_check(microns(layout, rule.space_um), False, db.Metrics.Projection, None,
                              microns(layout, rule.run_um) + 1)
    count = 0
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not db.Edges([edge]).interacting(wide_edges).is_empty():
                count += 1
                break
    return count


# FIGURES

def netlist_has(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    pattern = re.compile(rf"^\**\.subckt\s+{re.escape(name)}\b", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(path.read_text(errors="replace")):
        raise RuleError(f"{path}: no subcircuit {name}, the layout's top cell")


def measure(path, netlist=None):
    layout, cell = read_top(path)
    if netlist is not None:
        netlist_has(netlist, cell.name)
    nplus = nplus_outside_wells(layout, cell)
    ties = substrate_ties(layout, cell)
    by_rule = {rule.name: space_violations(layout, cell, rule) for rule in SPACE_RULES}
    return {
        "cell": cell.name,
        "lub_um": farthest_from_ties(layout, nplus, ties),
        "wide_space_violations": sum(by_rule.values()),
        "by_rule": by_rule,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilona.rules", description=__doc__)
    parser.add_argument("layout", help="GDS file of one drawn cell")
    parser.add_argument("--netlist", help="netlist that must hold the layout's top cell as a subcircuit")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.layout, arguments.netlist)
    except RuleError as error:
        print(f"ilona.rules: {error}", file=sys.stderr)
        return 2
    for name, count in figures["by_rule"].items():
        print(f"# {figures['cell']} {name}: {count}", file=sys.stderr)
    print(f"lub_um = {figures['lub_um']:.3f}")
    print(f"wide_space_violations = {figures['wide_space_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
