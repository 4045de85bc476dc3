"""The drawn tank coil: its geometry, resistance, and capacitance along the spiral in a ladder model."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ilona import peec, rules, spiral

# The specification's coil: 1.8 nH and the series R that gives Q = 10 at 2.4 GHz, with TopMetal2's
# 3800 ppm/K (SG13G2 Process Specification, section 2.13)
HENRY = 1.8e-9
OHMS = 2.714
TC1 = 3.8e-3
SECTIONS = 16

# KIT'S EXTRACTION COEFFICIENTS
# From the kit's Magic extraction rules (style ngspice, nominal): area and fringe to substrate in
# aF/um2 and aF/um, sidewall to a neighbour on the same layer as k / (gap + offset) aF/um, and
# TopMetal2 over TopMetal1 as area and fringe in either direction.
AREA = {"TopMetal2": 3.233, "TopMetal1": 5.649}
FRINGE = {"TopMetal2": 31.175, "TopMetal1": 37.383}
SIDEWALL = {"TopMetal2": (227.323, 1.893), "TopMetal1": (162.172, 0.343)}
OVERLAP = 12.965
OVERLAP_FRINGE_UPPER = 44.735  # TopMetal2 edge over TopMetal1
OVERLAP_FRINGE_LOWER = 33.071  # TopMetal1 edge under TopMetal2

# A turn shields the one beyond it, so only traces closer than this couple sideways
NEIGHBOUR_GAP_UM = 10.0
PIECE_UM = 2.0


class CoilError(ValueError):
    """A coil that can't be modelled or measured: no bars, a bad section count or share, a missing tool or file."""


@dataclass
class Capacitor:
    first: int       # ladder node, 0 at P
    second: object   # ladder node, or "sub"
    farads: float
    kind: str        # substrate, turns or crossing


def layer_of(bar):
    return "TopMetal2" if bar.thickness > 2.5 else "TopMetal1"


# PATH COORDINATE

def vector(bar):
    return tuple(b - a for a, b in zip(bar.start, bar.end))


def length(bar):
    return math.hypot(*vector(bar))


@dataclass
class Position:
    """Where a point of a bar lies along the coil, as a fraction of the coil's inductance from P."""
    starts: list
    scales: list
    total: float
    sections: int

    def node(self, index, distance):
        position = self.starts[index] + self.scales[index] * distance
        return min(self.sections, max(0, round(position / self.total * self.sections)))


def path_along(bars, sections, shares=None):
    """The coil's voltage falls along it in proportion to inductance, so each bar takes its share of
    the partial-inductance matrix (its row sum), spread evenly over its length."""
    if shares is None:
        shares = peec.partial_matrix_nh(bars).sum(axis=1)
    if len(shares) != len(bars) or any(not share > 0 for share in shares):
        raise CoilError("every bar needs a share of the inductance above zero")
    starts, total = [], 0.0
    for share in shares:
        starts.append(total)
        total += float(share)
    return Position(starts, [float(share) / length(bar) for share, bar in zip(shares, bars)], total, sections)


def planar(bar):
    """A trace, not one of the vertical bars that stand for a via junction."""
    (x0, y0, _), (x1, y1, _) = bar.start, bar.end
    return math.hypot(x1 - x0, y1 - y0) > 1e-6


# SUBSTRATE

def footprint(bar):
    """The bar's rectangle in the plane, as a klayout polygon in um."""
    (x0, y0, _), (x1, y1, _) = bar.start, bar.end
    run = length(bar)
    ux, uy = (x1 - x0) / run, (y1 - y0) / run
    nx, ny = -uy * bar.width / 2, ux * bar.width / 2
    return db.DPolygon([db.DPoint(x0 + nx, y0 + ny), db.DPoint(x1 + nx, y1 + ny),
                        db.DPoint(x1 - nx, y1 - ny), db.DPoint(x0 - nx, y0 - ny)])


def overlap(upper, lower):
    """Where two bars' footprints overlap, in nm."""
    return db.Region(footprint(upper).to_itype(0.001)) & db.Region(footprint(lower).to_itype(0.001))


def crossing_area(upper, lower):
    return overlap(upper, lower).area() * 1e-6


def substrate_capacitors(bars, path):
    found = []
    for index, bar in enumerate(bars):
        if not planar(bar):
            continue
        layer = layer_of(bar)
        run = length(bar)
        per_um = (AREA[layer] * bar.width + 2 * FRINGE[layer]) * 1e-18
        # TopMetal1 shields the TopMetal2 above it from the substrate
        shielded = 0.0
        if layer == "TopMetal2":
            shielded = sum(crossing_area(bar, other) for other in bars if planar(other) and layer_of(other) == "TopMetal1")
        pieces = max(1, math.ceil(run / PIECE_UM))
        for k in range(pieces):
            farads = per_um * run / pieces - AREA[layer] * 1e-18 * shielded / pieces
            found.append(Capacitor(path.node(index, (k + 0.5) * run / pieces), "sub", farads, "substrate"))
    return found


# BETWEEN TRACES

def parallel(first, second):
    (ax, ay, _), (bx, by, _) = vector(first), vector(second)
    return abs(ax * by - ay * bx) < 1e-6 * length(first) * length(second)


def sidewall_capacitors(bars, path):
    """Facing edges of parallel traces on one layer, cut in pieces, each joined to its nearest nodes."""
    found = []
    for i, first in enumerate(bars):
        for j in range(i + 1, len(bars)):
            second = bars[j]
            if not (planar(first) and planar(second)) or layer_of(first) != layer_of(second) or not parallel(first, second):
                continue
            run = length(first)
            ux, uy, _ = (v / run for v in vector(first))
            (x0, y0, _), (x1, y1, _) = first.start, second.start
            lateral = abs((x1 - x0) * -uy + (y1 - y0) * ux)
            gap = lateral - (first.width + second.width) / 2
            if not 0 < gap <= NEIGHBOUR_GAP_UM:
                continue
            along = [(x - x0) * ux + (y - y0) * uy for x, y, _ in (second.start, second.end)]
            low, high = max(0.0, min(along)), min(run, max(along))
            if high <= low:
                continue
            k, offset = SIDEWALL[layer_of(first)]
            per_um = k / (gap + offset) * 1e-18
            pieces = max(1, math.ceil((high - low) / PIECE_UM))
            second_run = length(second)
            for piece in range(pieces):
                here = low + (piece + 0.5) * (high - low) / pieces
                there = (here - along[0]) / (along[1] - along[0]) * second_run
                a = path.node(i, here)
                b = path.node(j, there)
                if a != b:
                    found.append(Capacitor(a, b, per_um * (high - low) / pieces, "turns"))
    return found


def junction_pads(bars):
    """The squares where a via junction joins TopMetal2 to TopMetal1, which are one node."""
    pads = db.Region()
    for bar in bars:
        if not planar(bar):
            half = bar.width / 2 + 1.0
            x, y, _ = bar.start
            pads.insert(db.DBox(x - half, y - half, x + half, y + half).to_itype(0.001))
    return pads


def crossing_capacitors(bars, path):
    """TopMetal1 under TopMetal2 where the underpass passes beneath the turns, but not where the
    two are joined through a via junction."""
    found = []
    pads = junction_pads(bars)
    for i, upper in enumerate(bars):
        for j, lower in enumerate(bars):
            if not (planar(upper) and planar(lower)) or layer_of(upper) != "TopMetal2" or layer_of(lower) != "TopMetal1":
                continue
            if parallel(upper, lower):
                continue
            shared = overlap(upper, lower)
            if shared.is_empty() or not shared.interacting(pads).is_empty():
                continue
            area = shared.area() * 1e-6
            (ux, uy, _), (lx, ly, _) = vector(upper), vector(lower)
            sine = abs(ux * ly - uy * lx) / (length(upper) * length(lower))
            fringe = 2 * lower.width / sine * OVERLAP_FRINGE_UPPER + 2 * upper.width / sine * OVERLAP_FRINGE_LOWER
            farads = (OVERLAP * area + fringe) * 1e-18

            # where the centre lines cross, along each bar
            (x0, y0, _), (x1, y1, _) = upper.start, lower.start
            det = ux * -ly + lx * uy
            t = ((x1 - x0) * -ly + lx * (y1 - y0)) / det
            u = (ux * (y1 - y0) - uy * (x1 - x0)) / det
            a = path.node(i, t * length(upper))
            b = path.node(j, u * length(lower))
            if a != b:
                found.append(Capacitor(a, b, farads, "crossing"))
    return found


# DRAWN GEOMETRY

TOPVIA2_OHM = 1.1  # a cut, SG13G2 Process Specification, section 2.14


def spiral_bars(bars):
    """The TopMetal2 bars from port P to the first underpass."""
    found = []
    for bar in bars:
        if layer_of(bar) != "TopMetal2":
            break
        found.append(bar)
    if len(found) < 8:
        raise CoilError(f"the coil has {len(found)} TopMetal2 bars before its underpass, too few for a turn")
    return found


def extent(bars):
    boxes = [footprint(bar).bbox() for bar in bars]
    return (min(box.left for box in boxes), min(box.bottom for box in boxes),
            max(box.right for box in boxes), max(box.top for box in boxes))


def smallest_gap(bars):
    gaps = []
    for i, first in enumerate(bars):
        for second in bars[i + 1:]:
            if not parallel(first, second):
                continue
            run = length(first)
            ux, uy, _ = (v / run for v in vector(first))
            (x0, y0, _), (x1, y1, _) = first.start, second.start
            gap = abs((x1 - x0) * -uy + (y1 - y0) * ux) - (first.width + second.width) / 2
            along = sorted((x - x0) * ux + (y - y0) * uy for x, y, _ in (second.start, second.end))
            if gap > 0 and min(run, along[1]) - max(0.0, along[0]) > 0:
                gaps.append(gap)
    if not gaps:
        raise CoilError("no two turns run side by side")
    return min(gaps)


def turns(bars):
    """Turns swept about the spiral's centre from the end of port P's lead, to a quarter turn."""
    left, _, right, top = extent(bars)
    centre = ((left + right) / 2, top - (right - left) / 2)
    angles = [math.atan2(bar.end[1] - centre[1], bar.end[0] - centre[0]) for bar in bars]
    sweep = 0.0
    for before, after in zip(angles, angles[1:]):
        step = after - before
        sweep += step - 2 * math.pi * round(step / (2 * math.pi))
    return round(abs(sweep) / (math.pi / 2)) / 4


def drawn_spiral(bars):
    """The calculator's octagon for the drawn spiral: n, d_out across flats, w and s."""
    body = spiral_bars(bars)
    left, _, right, _ = extent(body)
    widths = sorted(bar.width for bar in body)
    return spiral.Spiral("octagonal", turns(body), right - left, widths[len(widths) // 2], smallest_gap(body))


def via_ohms(bars, cuts):
    """The TopVia2 cuts of every junction of TopMetal1 and TopMetal2, each junction's cuts in parallel."""
    junctions = 2 * sum(1 for bar in bars if planar(bar) and layer_of(bar) == "TopMetal1")
    if not junctions:
        return 0.0
    if cuts < junctions:
        raise CoilError(f"{cuts} TopVia2 cuts for {junctions} junctions of TopMetal1 and TopMetal2")
    return junctions * TOPVIA2_OHM / (cuts / junctions)


def resistance(bars, cuts, temp_c=27.0):
    """DC resistance of the drawn metal, by its squares, and of its TopVia2 cuts."""
    ohms = sum(peec.resistivity_ohm_um(bar, temp_c) * length(bar) / (bar.width * bar.thickness)
               for bar in bars if planar(bar))
    return ohms + via_ohms(bars, cuts)


def count_cuts(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(133, 0)
    if index is None:
        return 0
    return sum(db.Region(top.begin_shapes_rec(index)).merged().count() for top in layout.top_cells())


# THE COIL'S OWN EXTRACTION

def port_capacitances(text, cell="ilona_coil"):
    """Capacitance of P and N to ground and between them in the coil's extracted netlist, fF."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not body:
        raise CoilError(f"the netlist has no .subckt {cell} with two ports")
    first, second, lines = body.group(1).lower(), body.group(2).lower(), body.group(3).splitlines()
    if not any("inductor2" in line.lower().split()[1:] for line in lines):
        raise CoilError(f"the {cell} in the netlist holds no inductor2")
    found = {"c_p_sub_ff": 0.0, "c_n_sub_ff": 0.0, "c_pn_ff": 0.0}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CoilError(f"cannot read the capacitor '{line.strip()}'")
        value = spice_number(words[3])
        nodes = {words[1].lower(), words[2].lower()}
        if nodes == {first, "0"}:
            found["c_p_sub_ff"] += value * 1e15
        elif nodes == {second, "0"}:
            found["c_n_sub_ff"] += value * 1e15
        elif nodes == {first, second}:
            found["c_pn_ff"] += value * 1e15
    return found


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "": 1.0}


def spice_number(word):
    match = re.fullmatch(r"(?i)c?=?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnau]?)f?", word)
    if not match:
        raise CoilError(f"cannot read the value {word!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# MAGIC'S OWN FIGURE

FILL_BLOCK_DATATYPE = 23
MAGIC_RC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def magic_substrate_ff(path, folder, pdk_root=None):
    """The coil's capacitance to substrate as Magic extracts it, from a copy without the fill
    blocks. Magic reads the kit's fill-block layers as obstructions that shield the traces' fringe,
    so with them in place it finds the area term alone."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    rc = pdk_root / MAGIC_RC
    if not rc.is_file():
        raise CoilError(f"no Magic start-up file at {rc}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        layout, top = rules.read_top(path)
    except rules.RuleError as error:
        raise CoilError(str(error)) from None
    for index in list(layout.layer_indexes()):
        if layout.get_info(index).datatype == FILL_BLOCK_DATATYPE:
            layout.delete_layer(index)
    layout.write(str(folder / "coil.gds"))
    script = "\n".join([
        "gds read coil.gds", f"load {top.name}", "select top cell", "extract do local",
        "extract no resistance", "extract all", "ext2spice cthresh 0", "ext2spice -o coil.spice",
        "quit -noprompt"]) + "\n"
    (folder / "extract.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    netlist = folder / "coil.spice"
    if done.returncode or not netlist.is_file():
        raise CoilError(f"Magic did not extract the coil (exit {done.returncode}); see {folder}")
    values = [spice_number(words[3]) for words in map(str.split, netlist.read_text().splitlines())
              if len(words) > 3 and words[0][:1] in "Cc"]
    if not values:
        raise CoilError(f"Magic found no capacitance in {netlist}")
    return sum(values) * 1e15


# LADDER

def ladder(bars, sections=SECTIONS, shares=None):
    if not bars:
        raise CoilError("the coil has no bars")
    if int(sections) != sections or sections < 2:
        raise CoilError(f"sections must be a whole number from 2, got {sections}")
    sections = int(sections)
    path = path_along(bars, sections, shares)
    return (substrate_capacitors(bars, path)
            + sidewall_capacitors(bars, path)
            + crossing_capacitors(bars, path)), sections


def merged(capacitors):
    """One capacitor for each pair of nodes."""
    found = {}
    for capacitor in capacitors:
        key = (capacitor.first, capacitor.second) if capacitor.second == "sub" else tuple(sorted((capacitor.first, capacitor.second)))
        found[key] = found.get(key, 0.0) + capacitor.farads
    return found


def voltage(node, sections):
    """Node voltage for 1 V across the coil, its middle at the substrate's potential."""
    return 0.0 if node == "sub" else 0.5 - node / sections


def port_share(node, sections):
    """How much of a node's capacitance to substrate counts at port P in the coil's own pi."""
    return 1.0 if 2 * node < sections else 0.5 if 2 * node == sections else 0.0


def figures(capacitors, sections):
    """Totals, each port's half of the substrate capacitance, and the differential capacitance
    that the tank sees, from the energy stored with the coil's voltage falling evenly along it."""
    totals = {"substrate": 0.0, "turns": 0.0, "crossing": 0.0}
    differential = port_p = 0.0
    for capacitor in capacitors:
        totals[capacitor.kind] += capacitor.farads
        differential += capacitor.farads * (voltage(capacitor.first, sections) - voltage(capacitor.second, sections)) ** 2
        if capacitor.kind == "substrate":
            port_p += capacitor.farads * port_share(capacitor.first, sections)
    return {
        "c_sub_ff": totals["substrate"] * 1e15,
        "c_turns_ff": totals["turns"] * 1e15,
        "c_crossing_ff": totals["crossing"] * 1e15,
        "c_p_sub_ff": port_p * 1e15,
        "c_n_sub_ff": (totals["substrate"] - port_p) * 1e15,
        "c_diff_ff": differential * 1e15,
    }


def model_text(capacitors, sections, source):
    """The ladder as the project's model of the kit's inductor2, whose sizes it takes but ignores."""
    middle = sections // 2
    lines = [
        "* ILONA-Tank tank coil: the drawn spiral as a ladder along its length",
        f"* Generated by python3 -m ilona.coil {source} from the drawn coil and the kit's",
        "* extraction coefficients; not written by hand. The specification's L and R are split over",
        f"* {sections} sections, with the series R at the electrical middle, and each piece of trace's",
        "* capacitance joins the nearest node: to the substrate, to the turn beside it, and where the",
        "* underpass crosses beneath the turns. The capacitors are the kit's cparasitic, so they follow",
        "* its capacitance corners as the other wiring does. The noise bench reads the coil's L from",
        "* ilona_coil_henry.",
        f".param ilona_coil_henry={HENRY:.6g} ilona_coil_ohm={OHMS} ilona_coil_tc1={TC1}",
        ".subckt inductor2 p n sub w=0 s=0 d=0 nr_r=0",
    ]
    for k in range(sections):
        left = "p" if k == 0 else f"n{k}"
        right = "n" if k == sections - 1 else f"n{k + 1}"
        if k == middle:
            lines.append(f"lcoil{k} {left} mid {{ilona_coil_henry/{sections}}}")
            lines.append(f"rcoil mid {right} {{ilona_coil_ohm}} tc1={{ilona_coil_tc1}}")
        else:
            lines.append(f"lcoil{k} {left} {right} {{ilona_coil_henry/{sections}}}")
    for number, (key, farads) in enumerate(sorted(merged(capacitors).items(), key=lambda item: (item[0][0], str(item[0][1]).zfill(3)))):
        nodes = ["p" if node == 0 else "n" if node == sections else node if node == "sub" else f"n{node}" for node in key]
        lines.append(f"xc{number} {nodes[0]} {nodes[1]} cparasitic c={farads:.4g}")
    lines.append(".ends inductor2")
    return "\n".join(lines) + "\n"


def device_sizes(text, cell="ilona_coil"):
    """The sizes of the inductor2 in the coil's schematic, as the kit's LVS deck reads them."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)
    lines = [line.split() for line in body.group(1).splitlines()] if body else []
    found = [words[words.index("inductor2") + 1:] for words in lines if "inductor2" in words[1:]]
    if len(found) != 1 or not found[0]:
        raise CoilError(f"the schematic needs one inductor2 with its sizes in .subckt {cell}")
    return " ".join(found[0])


def extracted_text(capacitors, sections, parameters):
    """The coil's own extraction for its sign-off: the kit's device and the spiral's capacitance to
    substrate lumped at the nearer port. No whole-circuit bench simulates it, since a pi puts
    about twice the differential capacitance of the ladder across the tank."""
    found = figures(capacitors, sections)
    return "\n".join([
        "* ilona_coil, extracted by the project (python3 -m ilona.coil)",
        ".subckt ilona_coil P N",
        f"XL1 P N 0 inductor2 {parameters}",
        f"Cp P 0 {found['c_p_sub_ff']:.4g}f",
        f"Cn N 0 {found['c_n_sub_ff']:.4g}f",
        ".ends ilona_coil",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilona.coil", description=__doc__)
    parser.add_argument("gds", help="the drawn coil")
    parser.add_argument("--sections", type=int, default=SECTIONS)
    parser.add_argument("--model", help="write the ladder model here")
    parser.add_argument("--extracted", help="write the coil's own extraction here")
    parser.add_argument("--schematic", default="spice/ilona_coil.spice",
                        help="the coil's schematic, whose inductor2 sizes the extraction repeats")
    arguments = parser.parse_args(argv)
    try:
        bars = peec.read_coil(arguments.gds)
        capacitors, sections = ladder(bars, arguments.sections)
        if arguments.model:
            Path(arguments.model).write_text(model_text(capacitors, sections, arguments.gds))
        if arguments.extracted:
            sizes = device_sizes(Path(arguments.schematic).read_text())
            Path(arguments.extracted).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.extracted).write_text(extracted_text(capacitors, sections, sizes))
    except (peec.PeecError, CoilError, OSError) as error:
        print(f"ilona.coil: {error}", file=sys.stderr)
        return 2
    for name, value in figures(capacitors, sections).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
