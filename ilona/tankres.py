"""Series resistance of the tank's current paths, from drawn geometry and the kit's sheet resistance."""

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass
import pathlib

# SG13G2 Process Specification, Rev. 1.2. Section 2.13: target sheet resistance (ohm/sq) and its
# temperature coefficient (1/K). Section 2.14: target resistance of one cut (ohm). Section 2.14
# gives the cuts no temperature coefficient, so they take the kit's Rparasitic default.
SHEET = {
    "Metal1": (0.110, 3400e-6),
    "Metal2": (0.088, 3500e-6),
    "Metal3": (0.088, 3500e-6),
    "Metal4": (0.088, 3500e-6),
    "Metal5": (0.088, 3500e-6),
    "TopMetal1": (0.018, 3700e-6),
    "TopMetal2": (0.011, 3800e-6),
}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
CUT_TC = 3.53e-3

# cap_cmim: kit's area capacitance at the bcs corner and its perimeter term
MIM_FF_UM2 = 1.35
MIM_FF_UM = 0.04

GDS = {
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
    "MIM": (36, 0),
}
BELOW = {"TopMetal2": ("TopMetal1", "TopVia2"), "TopMetal1": ("Metal5", "TopVia1")}
TOLERANCE_UM = 0.002


class ResistanceError(ValueError):
    pass


# ELEMENTS

def sheet(layers):
    """Sheet resistance and temperature coefficient of metal layers stacked in parallel."""
    if not layers:
        raise ResistanceError("no layer given")
    conductance, weighted = 0.0, 0.0
    for layer in layers:
        if layer not in SHEET:
            raise ResistanceError(f"'{layer}' is no metal of the kit ({', '.join(SHEET)})")
        ohms, tc = SHEET[layer]
        conductance += 1 / ohms
        weighted += tc / ohms
    return 1 / conductance, weighted / conductance


def _positive(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ResistanceError(f"{what} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class Bar:
    """A strap of metal, or a field of cuts, on one tank node."""
    layers: tuple
    length_um: float = 0.0
    width_um: float = 0.0
    cuts: int = 0
    factor: float = 1.0   # a third for a strap that feeds a uniform row of fingers from one end

    def __post_init__(self):
        if not isinstance(self.layers, tuple) or not self.layers:
            raise ResistanceError(f"layers must be a non-empty tuple, not {self.layers!r}")
        _positive(self.factor, "factor")
        if self.is_cut:
            if len(self.layers) != 1 or self.length_um or self.width_um:
                raise ResistanceError(f"a field of {self.layers[0]} cuts has one layer and no length or width")
            if not isinstance(self.cuts, int) or self.cuts < 1:
                raise ResistanceError(f"a field of {self.layers[0]} cuts needs at least one cut, not {self.cuts!r}")
        else:
            if self.cuts:
                raise ResistanceError(f"{'+'.join(self.layers)} is metal and has no cuts")
            sheet(self.layers)
            _positive(self.length_um, "length")
            _positive(self.width_um, "width")

    @property
    def is_cut(self):
        return self.layers[0] in CUT

    @property
    def layer(self):
        return "+".join(self.layers)

    @property
    def squares(self):
        return None if self.is_cut else self.length_um / self.width_um

    @property
    def tc(self):
        return CUT_TC if self.is_cut else sheet(self.layers)[1]

    def ohms(self, temp_c=27.0):
        if self.is_cut:
            nominal = CUT[self.layers[0]] / self.cuts
        else:
            nominal = sheet(self.layers)[0] * self.squares
        return self.factor * nominal * (1 + self.tc * (temp_c - 27.0))


@dataclass(frozen=True)
class Path:
    """One current path of the tank, drawn on both nodes, and the share of the tank current in it."""
    name: str
    p: Bar
    n: Bar
    share: float
    planned: bool = False

    def __post_init__(self):
        if not isinstance(self.share, (int, float)) or not 0 <= self.share <= 1:
            raise ResistanceError(f"{self.name}: share {self.share!r} is not between 0 and 1")

    @property
    def ohms(self):
        return self.p.ohms() + self.n.ohms()

    @property
    def weighted(self):
        """Series resistance in the coil's loop that loses the same power."""
        return self.share ** 2 * self.ohms


def weighted_total(paths):
    return sum(path.weighted for path in paths)


def side_ohms(paths, share):
    """Resistance a side that, carrying the given share of the tank current, loses as much as the paths."""
    if not isinstance(share, (int, float)) or not 0 < share <= 1:
        raise ResistanceError(f"share {share!r} is not above 0 and at most 1")
    return weighted_total(paths) / (2 * share ** 2)


# BUS

def segments(port_um, taps):
    """Pieces of a bus fed at port_um, from the port outward, with the share of the tank current each carries.

    taps holds (name, position_um, share). Every tap draws its share where it sits, so a piece
    carries the shares of all taps beyond it.
    """
    _finite(port_um, "port position")
    seen = {}
    for name, position, share in taps:
        _finite(position, f"position of {name}")
        if not isinstance(share, (int, float)) or not 0 <= share <= 1:
            raise ResistanceError(f"{name}: share {share!r} is not between 0 and 1")
        if abs(position - port_um) < TOLERANCE_UM:
            raise ResistanceError(f"{name} sits on the port")
        for other, where in seen.items():
            if abs(position - where) < TOLERANCE_UM:
                raise ResistanceError(f"{name} and {other} sit at the same place, {position} um")
        seen[name] = position
    pieces = []
    for direction in (1, -1):
        chain = sorted((tap for tap in taps if (tap[1] - port_um) * direction > 0), key=lambda tap: abs(tap[1] - port_um))
        previous, at = "port", port_um
        for index, (name, position, _) in enumerate(chain):
            pieces.append((previous, name, abs(position - at), sum(tap[2] for tap in chain[index:])))
            previous, at = name, position
    return pieces


def _finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResistanceError(f"{what} must be a number, not {value!r}")


# DRAWN ARRAY

@dataclass
class Tap:
    name: str          # bit0 .. bit3, fixed0, fixed1
    y_um: float
    mim: dict          # side P or N: (width, height) of that MIM in um
    top_on: str = ""   # fixed pair: the side whose bus takes the top plate
    feed: dict = None  # side: Bars between the bus tap and the MIM


@dataclass
class Bus:
    side: str
    layers: tuple
    width_um: float
    port_um: float
    inner_um: float    # x of the edge that faces the axis


def mim_ff(width_um, height_um, density=MIM_FF_UM2):
    return density * width_um * height_um + MIM_FF_UM * 2 * (width_um + height_um)


def read_array(gds):
    """Buses and taps of the drawn array, measured on its GDS."""
    import klayout.db as db

    path = pathlib.Path(gds)
    if not path.is_file():
        raise ResistanceError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ResistanceError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    unit = layout.dbu

    def region(name):
        index = layout.find_layer(*GDS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    def box(x1, y1, x2, y2):
        return db.Box(round(min(x1, x2) / unit), round(min(y1, y2) / unit), round(max(x1, x2) / unit), round(max(y1, y2) / unit))

    labels = {}
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                info = layout.get_info(index)
                labels.setdefault(text.string, []).append((text.x * unit, text.y * unit, (info.layer, 0)))
            shapes.next()

    def label(name):
        found = labels.get(name, [])
        if len(found) != 1:
            raise ResistanceError(f"{path}: {len(found)} labels {name}, not one")
        return found[0]

    # buses
    buses = {}
    for side, port in (("P", "TANKP"), ("N", "TANKN")):
        x, y, layer = label(port)
        metal = next((name for name, number in GDS.items() if number == layer and name in SHEET), None)
        if metal is None:
            raise ResistanceError(f"{path}: {port} is labelled on layer {layer}, which is no metal read here")
        point = db.Point(round(x / unit), round(y / unit))
        bus = column(region(metal), point)
        if bus is None:
            raise ResistanceError(f"{path}: no {metal} column runs through {port}")
        if bus.height() <= bus.width():
            raise ResistanceError(f"{path}: the bus at {port} does not run along y")
        layers = (metal,)
        if metal in BELOW:
            lower, cut = BELOW[metal]
            covered = (region(lower) & db.Region(bus)).area() >= bus.area() * (1 - 1e-6)
            stitched = (region(cut) & db.Region(bus)).count() >= 2
            if covered and stitched:
                layers = (lower, metal)
        inner = bus.right if side == "P" else bus.left
        buses[side] = Bus(side, layers, bus.width() * unit, y, inner * unit)

    # MIMs and the bits they belong to
    mims = []
    for polygon in region("MIM").each():
        if not polygon.is_box():
            raise ResistanceError(f"{path}: a MIM that is no rectangle at {polygon.bbox()}")
        mims.append(polygon.bbox())
    taps, used = [], set()
    bits = sorted({int(match[1]) for name in labels if (match := re.fullmatch(r"sw[pn](\d+)", name))})
    for bit in bits:
        tap = Tap(f"bit{bit}", 0.0, {}, feed={})
        for side, net in (("P", f"swp{bit}"), ("N", f"swn{bit}")):
            x, y, _ = label(net)
            found = [index for index, mim in enumerate(mims)
                     if mim.bottom * unit <= y <= mim.top * unit and (mim.center().x < 0) == (side == "P")
                     and abs(mim.center().x * unit) > abs(x)]
            if len(found) != 1:
                raise ResistanceError(f"{path}: {len(found)} MIMs beside label {net}, not one")
            mim = mims[found[0]]
            used.add(found[0])
            tap.mim[side] = (mim.width() * unit, mim.height() * unit)
            tap.y_um = mim.center().y * unit
            tap.feed[side] = bit_feed(mim, side, region, box, unit, path, net)
        taps.append(tap)

    # the fixed pair: each MIM taps both buses through a strap at its own height
    top_metal = region("TopMetal1")
    fixed = sorted((mim for index, mim in enumerate(mims) if index not in used), key=lambda mim: mim.center().y)
    for number, mim in enumerate(fixed):
        tap = Tap(f"fixed{number}", mim.center().y * unit, {}, feed={})
        for side, bus in buses.items():
            tap.mim[side] = (mim.width() * unit, mim.height() * unit)
            tap.feed[side] = (fixed_strap(mim, bus, region, box, unit, path),)
            bus_point = db.Point(round((bus.inner_um + (-1 if side == "P" else 1)) / unit), round(bus.port_um / unit))
            net = next((polygon for polygon in top_metal.each() if polygon.inside(bus_point)), None)
            if net is not None and not (db.Region(net) & db.Region(mim)).is_empty():
                tap.top_on = side
        if not tap.top_on:
            raise ResistanceError(f"{path}: the fixed MIM at y = {tap.y_um:.2f} um has its top plate on neither bus")
        taps.append(tap)
    return buses, taps


def column(metal, point):
    """The rectangle of metal through point that keeps the width the metal has at point, as far as it runs in y."""
    import klayout.db as db

    shape = next((polygon for polygon in metal.each() if polygon.inside(point)), None)
    if shape is None:
        return None
    whole, outline = db.Region(shape), shape.bbox()
    line = whole & db.Region(db.Box(outline.left, point.y - 1, outline.right, point.y + 1))
    across = next((piece.bbox() for piece in line.each() if piece.bbox().left <= point.x <= piece.bbox().right), None)
    if across is None:
        return None
    strip = whole & db.Region(db.Box(across.left, outline.bottom, across.right, outline.top))
    levels = sorted({edge.p1.y for edge in strip.edges()} | {edge.p2.y for edge in strip.edges()})
    bands = list(zip(levels, levels[1:]))
    full = [(strip & db.Region(db.Box(across.left, bottom, across.right, top))).area() == across.width() * (top - bottom)
            for bottom, top in bands]
    start = next((index for index, (bottom, top) in enumerate(bands) if bottom <= point.y <= top and full[index]), None)
    if start is None:
        return None
    low = high = start
    while low > 0 and full[low - 1]:
        low -= 1
    while high < len(bands) - 1 and full[high + 1]:
        high += 1
    return db.Box(across.left, bands[low][0], across.right, bands[high][1])


def bit_feed(mim, side, region, box, unit, path, net):
    """TopMetal1 strap and cut fields from a bit's MIM to its switch node, counted between the MIM and the axis."""
    import klayout.db as db

    edge = (mim.right if side == "P" else mim.left) * unit
    y = mim.center().y * unit
    strap = next((polygon.bbox() for polygon in (region("TopMetal1") & db.Region(box(edge, mim.bottom * unit, 0, mim.top * unit))).each()
                  if abs((polygon.bbox().left if side == "P" else polygon.bbox().right) * unit - edge) < TOLERANCE_UM
                  and polygon.bbox().bottom * unit <= y <= polygon.bbox().top * unit), None)
    if strap is None:
        raise ResistanceError(f"{path}: no TopMetal1 strap from the MIM of {net} toward the axis")
    band = box(edge, strap.bottom * unit, 0, strap.top * unit)
    feed = []
    top_cuts = None
    for cut in ("TopVia1", "Via4", "Via3", "Via2"):
        found = region(cut) & db.Region(band)
        if cut == "TopVia1":
            found = found - region("MIM")
            top_cuts = found
        if found.is_empty():
            raise ResistanceError(f"{path}: no {cut} between the MIM of {net} and the axis")
        feed.append(Bar((cut,), cuts=found.count()))
    centre = top_cuts.bbox().center().x * unit
    feed.insert(0, Bar(("TopMetal1",), abs(edge - centre), strap.height() * unit))
    return tuple(feed)


def fixed_strap(mim, bus, region, box, unit, path):
    """The top-metal strap from a bus to a fixed MIM: as wide as it meets the bus, as long as it runs toward the MIM."""
    import klayout.db as db

    edge = (mim.left if bus.side == "P" else mim.right) * unit
    where = f"from bus {bus.side} to the fixed MIM at y = {mim.center().y * unit:.2f} um"
    metal = (region("TopMetal1") + region("TopMetal2")).merged() & db.Region(box(edge, mim.bottom * unit, bus.inner_um, mim.top * unit))
    step = 0.01 if bus.side == "P" else -0.01
    meeting = metal & db.Region(box(bus.inner_um, mim.bottom * unit, bus.inner_um + step, mim.top * unit))
    if meeting.count() != 1:
        raise ResistanceError(f"{path}: {meeting.count()} straps {where}, not one")
    low, high = meeting.bbox().bottom * unit, meeting.bbox().top * unit
    band = metal & db.Region(box(edge, low, bus.inner_um, high))
    strap = next(polygon.bbox() for polygon in band.each() if polygon.bbox().overlaps(meeting.bbox()) or polygon.bbox().touches(meeting.bbox()))
    layers = tuple(name for name in ("TopMetal1", "TopMetal2")
                   if (region(name) & db.Region(strap)).area() >= strap.area() * (1 - 1e-6))
    if not layers:
        raise ResistanceError(f"{path}: the strap {where} is on no single top metal")
    return Bar(layers, strap.width() * unit, strap.height() * unit)


def tap_ff(tap, density=MIM_FF_UM2):
    """Capacitance that a tap draws across the tank: both MIMs in series for a bit (switch on), one MIM for a fixed one."""
    if tap.name.startswith("fixed"):
        return mim_ff(*tap.mim["P"], density)
    plates = [mim_ff(*tap.mim[side], density) for side in ("P", "N")]
    return plates[0] * plates[1] / (plates[0] + plates[1])


# PATHS

GM_SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "ilona_gm.tcl"
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul}


def _tcl_expr(text, known, where):
    """Value of a Tcl expr body of numbers, $names, + - * / and parentheses."""
    names = re.findall(r"\$(\w+)", text)
    missing = [name for name in names if name not in known]
    if missing:
        raise ResistanceError(f"{where}: ${missing[0]} is not set before it is used")
    try:
        tree = ast.parse(re.sub(r"\$(\w+)", r"\1", text).strip(), mode="eval")
    except SyntaxError:
        raise ResistanceError(f"{where}: cannot read expr {{{text}}}") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return known[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
            left, right = value(node.left), value(node.right)
            if right == 0:
                raise ResistanceError(f"{where}: division by zero in expr {{{text}}}")
            # Tcl divides two integers to an integer
            return left // right if isinstance(left, int) and isinstance(right, int) else left / right
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ResistanceError(f"{where}: expr {{{text}}} holds more than numbers, $names and + - * /")

    return value(tree.body)


def read_script(path=GM_SCRIPT):
    """Numeric parameters that a layout script sets at its top level, as numbers or [expr {...}]."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResistanceError(f"{path}: no such layout script")
    known = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"set\s+(\w+)\s+(.*?)\s*(;#.*)?", line)
        if not match:
            continue
        name, text = match[1], match[2]
        where = f"{path}:{number}"
        if re.fullmatch(r"-?\d+", text):
            known[name] = int(text)
        elif re.fullmatch(r"-?(\d+\.\d*|\.\d+)([eE][-+]?\d+)?|-?\d+[eE][-+]?\d+", text):
            known[name] = float(text)
        elif text.startswith("[expr"):
            body = re.fullmatch(r"\[expr \{(.*)\}\]", text)
            if body is None:
                raise ResistanceError(f"{where}: cannot read {text}")
            known[name] = _tcl_expr(body[1], known, where)
        else:
            known.pop(name, None)
    return known


def _parameter(parameters, name):
    value = parameters.get(name)
    if value is None:
        raise ResistanceError(f"the gm cell's script sets no number {name}")
    return value


# The gm cell's tank node as layout/ilona_gm.tcl draws it, with its own parameters. The port
# label sits on a Metal5 strap from a TopVia1 field on the coupling capacitor's plate. A Via4
# and Via3 field under the label drops to Metal3, as wide as both nodes' columns down to the
# outer row's drain track, then the node's own column on to the inner row's. A Via2 field joins
# each row's drain track (Metal2) beside the column, and the two rows' tracks are in parallel.
def gm_paths(core_share, coupling_share, parameters):
    drain_share = core_share - coupling_share
    if drain_share < 0:
        raise ResistanceError("the coupling capacitors cannot carry more than the whole core")
    number = lambda name: _parameter(parameters, name)
    net_x = {"P": number("outp_x"), "N": number("outn_x")}
    column_x = {"P": number("outp_column"), "N": number("outn_column")}
    track_ends = (number("p_x0"), number("n_end"))

    def both(*arguments, **options):
        return Bar(*arguments, **options), Bar(*arguments, **options)

    def tracks(side):
        # Fed between its ends, a track splits into two arms that each load it evenly along
        # their length, which loses as much as a third of (a^3 + b^3) / (a + b)^2 end to end.
        first = column_x[side] - track_ends[0]
        second = track_ends[1] - column_x[side]
        if first <= 0 or second <= 0:
            raise ResistanceError(f"the {side} column at {column_x[side]} um is not between the track ends {track_ends}")
        return Bar(("Metal2",), (first ** 3 + second ** 3) / (first + second) ** 2, 2 * number("track_w"), factor=1 / 3)

    port_cuts = number("port_cuts") ** 2
    drain_cuts = 2 * number("drain_columns") * number("drain_rows")
    wide = number("gap_right") - number("gap_left")
    to_outer = number("tank_y") - number("row_y") - number("track_off")
    return [
        Path("gm cell, Metal5 strap to the coupling capacitor",
             *(Bar(("Metal5",), net_x[side] - number("plate_x"), number("strap_w")) for side in "PN"), coupling_share),
        Path("gm cell, TopVia1 on the coupling capacitor",
             *both(("TopVia1",), cuts=number("plate_columns") * number("plate_rows")), coupling_share),
        Path("gm cell, Via4 under the port", *both(("Via4",), cuts=port_cuts), drain_share),
        Path("gm cell, Via3 under the port", *both(("Via3",), cuts=port_cuts), drain_share),
        Path("gm cell, Metal3 down to the outer row", *both(("Metal3",), to_outer, wide), drain_share),
        Path("gm cell, Metal3 column on to the inner row", *both(("Metal3",), 2 * number("row_y"), number("column_w")),
             drain_share / 2),
        Path("gm cell, Via2 to both rows (in parallel)", *both(("Via2",), cuts=drain_cuts), drain_share),
        Path("gm cell, Metal2 drain tracks (both rows)", tracks("P"), tracks("N"), drain_share),
    ]


# Routes and leads not drawn yet, as planned for the macro: the core reaches the array's port
# end over 60 um of Metal5 (the top level's estimate), and the coil's TopMetal2 leads, as wide
# as its turns, land on the bus ends.
ROUTE = Bar(("Metal5",), 60.0, 10.0)
COIL_LEAD = Bar(("TopMetal2",), 20.0, 15.0)


def array_paths(buses, taps, tank_ff, density=MIM_FF_UM2):
    """Bus pieces, fixed-pair straps and bit feeds, each as a differential path with its share."""
    _positive(tank_ff, "tank capacitance")
    share = {tap.name: tap_ff(tap, density) / tank_ff for tap in taps}
    if sum(share.values()) > 1:
        raise ResistanceError(f"the array's taps draw {sum(share.values()) * tank_ff:.0f} fF, more than the tank's {tank_ff:.0f} fF")
    chains = {}
    for side, bus in buses.items():
        chains[side] = segments(bus.port_um, [(tap.name, tap.y_um, share[tap.name]) for tap in taps])
    if [piece[:2] for piece in chains["P"]] != [piece[:2] for piece in chains["N"]]:
        raise ResistanceError("the two buses feed their taps in different orders")
    paths = []
    for piece_p, piece_n in zip(chains["P"], chains["N"]):
        paths.append(Path(f"bus, {piece_p[0]} to {piece_p[1]}", Bar(buses["P"].layers, piece_p[2], buses["P"].width_um),
                          Bar(buses["N"].layers, piece_n[2], buses["N"].width_um), piece_p[3]))
    for tap in taps:
        for index, (bar_p, bar_n) in enumerate(zip(tap.feed["P"], tap.feed["N"])):
            what = "strap" if bar_p.layers[0] in SHEET else "cuts"
            paths.append(Path(f"{tap.name}, {bar_p.layer} {what}", bar_p, bar_n, share[tap.name]))
    return paths


def tank_paths(buses, taps, tank_ff, core_ff, coupling_ff, gm_parameters, density=MIM_FF_UM2):
    for value, what in ((core_ff, "core capacitance"), (coupling_ff, "coupling capacitance")):
        _positive(value, what)
    core = core_ff / tank_ff
    return [
        *array_paths(buses, taps, tank_ff, density),
        Path("route, core to the array's port end", ROUTE, ROUTE, core, planned=True),
        *gm_paths(core, coupling_ff / tank_ff, gm_parameters),
        Path("coil leads", COIL_LEAD, COIL_LEAD, 1.0, planned=True),
    ]


# TABLE

def table(paths):
    """The paths as an RST simple table, one line each, and the total."""
    heads = ("Path", "Layer", "Length (um)", "Width (um)", "Squares or cuts", "R, both (ohm)", "Share", "Weighted (ohm)")
    rows = []
    for path in paths:
        if path.p.is_cut:
            length = width = "-"
            count = f"{path.p.cuts} cut{'s' if path.p.cuts > 1 else ''}"
        else:
            lengths = sorted({round(path.p.length_um, 2), round(path.n.length_um, 2)})
            length = " / ".join(f"{value:.2f}" for value in lengths)
            width = f"{path.p.width_um:.2f}"
            count = f"{(path.p.squares + path.n.squares) / 2 * path.p.factor:.2f}"
        rows.append((path.name + (" (planned)" if path.planned else ""), path.p.layer, length, width, count,
                     f"{path.ohms:.3f}", f"{path.share:.4f}", f"{path.weighted:.4f}"))
    rows.append(("Total", "", "", "", "", "", "", f"{weighted_total(paths):.4f}"))
    widths = [max(len(row[column]) for row in rows + [heads]) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(heads), rule, *(line(row) for row in rows), rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Series resistance of the tank's current paths, weighted by the current each carries")
    parser.add_argument("gds", help="the drawn array, build/layout/ilona_array.gds")
    parser.add_argument("--tank-ff", type=float, default=2714, help="tank capacitance at start-up (default: 1.2 pF and full code, fast corner)")
    parser.add_argument("--core-ff", type=float, default=404, help="capacitance of the gm cell and tail across the tank")
    parser.add_argument("--coupling-ff", type=float, default=69, help="part of it that the coupling capacitors carry")
    parser.add_argument("--mim-ff-um2", type=float, default=MIM_FF_UM2, help="MIM area capacitance")
    parser.add_argument("--gm-script", default=str(GM_SCRIPT), help="the gm cell's layout script (default: layout/ilona_gm.tcl)")
    arguments = parser.parse_args(argv)
    try:
        buses, taps = read_array(arguments.gds)
        paths = tank_paths(buses, taps, arguments.tank_ff, arguments.core_ff, arguments.coupling_ff,
                           read_script(arguments.gm_script), arguments.mim_ff_um2)
    except ResistanceError as error:
        print(f"tankres: {error}", file=sys.stderr)
        sys.exit(2)
    print(table(paths))
    groups = {"array": [path for path in paths if not path.planned and not path.name.startswith("gm cell")],
              "gm": [path for path in paths if path.name.startswith("gm cell")],
              "planned": [path for path in paths if path.planned]}
    for group, members in groups.items():
        print(f"{group}_weighted_ohm = {weighted_total(members):.4g}")
    print(f"weighted_ohm = {weighted_total(paths):.4g}")
    # the gm cell's and the array's paths as one resistor a side in series with the whole core or
    # the whole array, for the top level
    print(f"gm_side_ohm = {side_ohms(groups['gm'], arguments.core_ff / arguments.tank_ff):.4g}")
    array_share = sum(tap_ff(tap, arguments.mim_ff_um2) for tap in taps) / arguments.tank_ff
    print(f"array_side_ohm = {side_ohms(groups['array'], array_share):.4g}")


if __name__ == "__main__":
    main()
