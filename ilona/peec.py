import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

MU0_4PI = 1e-4  # nH/um

# Gauss-Legendre points in each of the four panels of Neumann's outer integral
ORDER = 12

PARALLEL_TOLERANCE = 1e-9  # sine (or cosine) of the angle for parallel (or perpendicular) filaments
TOUCH_TOLERANCE = 1e-6  # um

# LAYERS AND STACK
# Target thicknesses from the SG13G2 Process Specification, section 2.16 (Layer Thickness
# Values), stacked as in section 1.1 (Fig. 1.1.1), from the top of Activ upward. Heights only set
# the spacing between the two top metals, because the sum is taken in free space.
TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2_LABEL = (134, 25)

STACK_UM = [  # layer, thickness
    ("ILD0", 0.64), ("Metal1", 0.42), ("ILD1", 0.54), ("Metal2", 0.49), ("ILD2", 0.54),
    ("Metal3", 0.49), ("ILD3", 0.54), ("Metal4", 0.49), ("ILD4", 0.54), ("Metal5", 0.49),
    ("ILDTM1", 0.85), ("TopMetal1", 2.00), ("ILTM2", 2.80), ("TopMetal2", 3.00),
]


def _stack():
    bottom = 0.0
    found = {}
    for name, thickness in STACK_UM:
        found[name] = (bottom, thickness)
        bottom += thickness
    return found


STACK = _stack()
METALS = {  # GDS layer: name, centre height, thickness (um)
    TOPMETAL2: ("TopMetal2", STACK["TopMetal2"][0] + STACK["TopMetal2"][1] / 2, STACK["TopMetal2"][1]),
    TOPMETAL1: ("TopMetal1", STACK["TopMetal1"][0] + STACK["TopMetal1"][1] / 2, STACK["TopMetal1"][1]),
}

# Ribbon recognition, in um. Diagonal edges on the 5 nm grid stray by a few nm.
STRAIGHT_TOLERANCE = 0.01
WIDTH_TOLERANCE = 0.02


class PeecError(ValueError):
    """Geometry or input that the sum cannot be taken over."""


# BARS

@dataclass(frozen=True)
class Bar:
    start: tuple  # (x, y, z) um
    end: tuple
    width: float
    thickness: float
    start_cut: float = 0.0  # axial shift of the start per um of offset to the left
    end_cut: float = 0.0

    def __post_init__(self):
        start = tuple(float(value) for value in self.start)
        end = tuple(float(value) for value in self.end)
        if len(start) != 3 or len(end) != 3:
            raise PeecError("a bar's start and end must be (x, y, z)")
        if not (self.width > 0 and self.thickness > 0):
            raise PeecError(f"bar from {start} has width {self.width} and thickness {self.thickness}")
        object.__setattr__(self, "start", start)
        object.__setattr__(self, "end", end)
        if self.length <= 0:
            raise PeecError(f"bar at {start} has zero length")

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        return tuple((b - a) / self.length for a, b in zip(self.start, self.end))


def turn_cuts(first, second):
    """End cut of the bar along first and start cut of the bar along second, for a mitred bend.

    An offset line at delta to the left ends delta tan(phi / 2) short on the inside of a left
    turn by phi, which puts every filament's corner on the bisector.
    """
    phi = math.atan2(first[0] * second[1] - first[1] * second[0], first[0] * second[0] + first[1] * second[1])
    half = math.tan(phi / 2)
    return -half, half


def polyline_bars(points, width, thickness, z=0.0, closed=False):
    """Bars along a planar centre line, mitred at every bend (and at the closing one if closed)."""
    points = [(float(x), float(y)) for x, y in points]
    if closed:
        points = points + [points[0]]
    if len(points) < 2:
        raise PeecError("a centre line needs two points")
    directions = []
    for a, b in zip(points, points[1:]):
        length = math.dist(a, b)
        if length <= 0:
            raise PeecError(f"zero-length segment at {a}")
        directions.append(((b[0] - a[0]) / length, (b[1] - a[1]) / length))
    count = len(directions)
    starts = [0.0] * count
    ends = [0.0] * count
    for k in range(count - 1 + closed):
        ends[k], starts[(k + 1) % count] = turn_cuts(directions[k], directions[(k + 1) % count])
    return [Bar((a[0], a[1], z), (b[0], b[1], z), width, thickness, starts[k], ends[k])
            for k, (a, b) in enumerate(zip(points, points[1:]))]


def square_spiral(turns, d_out, width, space, thickness):
    """Bars of a square spiral, clockwise from the outer corner, without leads.

    The sides run a, a, a, a - p, a - p, a - 2p, ... with a = d_out - width on the centre line and
    p = width + space, one side per quarter turn.
    """
    sides = round(4 * turns)
    if sides < 1 or abs(sides - 4 * turns) > 1e-9:
        raise PeecError(f"turns must be a whole number of quarter turns, got {turns}")
    outer = d_out - width
    pitch = width + space
    lengths = [outer] + [outer - pitch * (k // 2) for k in range(sides - 1)]
    if lengths[-1] <= width:
        raise PeecError(f"{turns} turns of {width} um at {space} um do not fit in {d_out} um")
    headings = [(1, 0), (0, -1), (-1, 0), (0, 1)]
    points = [(-outer / 2, outer / 2)]
    for k, length in enumerate(lengths):
        dx, dy = headings[k % 4]
        points.append((points[-1][0] + dx * length, points[-1][1] + dy * length))
    return polyline_bars(points, width, thickness)


# CLOSED FORMS

def bar_self_nh(length, width, thickness):
    """Self partial inductance of a rectangular bar (Ruehli; Grover)."""
    length = np.asarray(length, dtype=float)
    perimeter = np.asarray(width, dtype=float) + np.asarray(thickness, dtype=float)
    return 2 * MU0_4PI * length * (np.log(2 * length / perimeter) + 0.50049 + perimeter / (3 * length))


def _double_antiderivative(u, distance):
    with np.errstate(divide="ignore", invalid="ignore"):
        touching = np.abs(u) * np.log(np.abs(u))
        spread = u * np.arcsinh(u / distance) - np.hypot(u, distance)
    touching = np.where(u == 0, 0.0, touching)
    return np.where(distance > 0, spread, touching)


def parallel_mutual_nh(length_a, length_b, offset, distance):
    """Mutual of parallel filaments, both running the same way (Grover).

    Filament a spans 0 to length_a along the axis, filament b spans offset to offset + length_b,
    and distance is taken across the axis. At distance 0 the filaments must not overlap, and the
    log terms of the four corners cancel, which leaves u ln|u|.
    """
    la, lb, s, d = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in
                                         (length_a, length_b, offset, distance)))
    d = np.where(d < 1e-9 * (la + lb), 0.0, d)
    terms = (_double_antiderivative(s + lb, d) - _double_antiderivative(s + lb - la, d)
             - _double_antiderivative(s, d) + _double_antiderivative(s - la, d))
    return MU0_4PI * terms


def meeting_mutual_nh(length_a, length_b, angle):
    """Mutual of two filaments that meet at a point (Grover).

    The angle is between the two filaments as both run away from the common point, and so do the
    currents. At 180 degrees this is the collinear pair end to end.
    """
    la = np.asarray(length_a, dtype=float)
    lb = np.asarray(length_b, dtype=float)
    cosine = np.cos(angle)
    return _meeting(la, lb, cosine)


def _meeting(la, lb, cosine):
    far = np.sqrt(np.maximum(la * la + lb * lb - 2 * la * lb * cosine, 0.0))
    with np.errstate(divide="ignore"):
        return 2 * MU0_4PI * cosine * (la * np.arctanh(lb / (la + far)) + lb * np.arctanh(la / (lb + far)))


def _log_moment(x, y):
    """A function whose second derivative in x and in y is ln sqrt(x^2 + y^2)."""
    square = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        log = np.where(square > 0, np.log(square), 0.0)
        first = np.where(x != 0, x ** 3 * y * np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        second = np.where(y != 0, x * y ** 3 * np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return -(x ** 4 - 6 * x * x * y * y + y ** 4) / 48 * log + (first + second) / 6 - 25 / 48 * x * x * y * y


def side_by_side_gmd(width, thickness, distance):
    """Geometric mean distance between two equal rectangles, centres distance apart across the width.

    At distance 0 this is a rectangle's own mean distance from itself (0.447 of a square's side).
    """
    return rectangle_gmd(width, thickness, distance, 0.0)


def rectangle_gmd(width, thickness, across_width, across_thickness):
    """Geometric mean distance between two equal, aligned rectangles whose centres are offset by
    across_width and across_thickness."""
    width, thickness, dx, dy = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in
                                                     (width, thickness, across_width, across_thickness)))
    total = np.zeros(width.shape)
    for x_shift, x_weight in ((width, 1.0), (0.0, -2.0), (-width, 1.0)):
        for y_shift, y_weight in ((thickness, 1.0), (0.0, -2.0), (-thickness, 1.0)):
            total = total + x_weight * y_weight * _log_moment(dx + x_shift, dy + y_shift)
    return np.exp(total / (width * thickness) ** 2)


# NEUMANN QUADRATURE
# The integral along b is taken in closed form, 2 atanh(lb / (R0 + R1)) from the distances to its
# ends, and the one along a by Gauss-Legendre. That inner integral peaks where a passes closest
# to b and changes slope where a passes b's ends, and it goes log-singular where the filaments
# touch. So a is cut into panels at those three points, and the nodes of each panel are packed
# toward both of its ends by the sigmoid u^2 / (u^2 + (1 - u)^2). With 12 points a panel the
# sum is within 1e-4 of the closed forms, touching filaments included.

def _closest_on_a(a0, va, b0, vb):
    """Fraction along a of the point closest to b, for segments that are not parallel."""
    r = a0 - b0
    aa = np.einsum("ij,ij->i", va, va)
    bb = np.einsum("ij,ij->i", vb, vb)
    ab = np.einsum("ij,ij->i", va, vb)
    ar = np.einsum("ij,ij->i", va, r)
    br = np.einsum("ij,ij->i", vb, r)
    denominator = aa * bb - ab * ab
    s = np.clip((ab * br - ar * bb) / denominator, 0.0, 1.0)
    t = (ab * s + br) / bb
    s = np.where(t < 0, np.clip(-ar / aa, 0.0, 1.0), s)
    s = np.where(t > 1, np.clip((ab - ar) / aa, 0.0, 1.0), s)
    return s


def _panel_rule(order):
    nodes, weights = np.polynomial.legendre.leggauss(order)
    u = (nodes + 1) / 2
    square, rest = u * u, (1 - u) ** 2
    return square / (square + rest), weights * u * (1 - u) / (square + rest) ** 2


def _filament_rows(a_start, a_end, b_start, b_end):
    """Ends, vectors and lengths of each filament pair, one pair a row."""
    a0, a1, b0, b1 = (np.atleast_2d(np.asarray(value, dtype=float)) for value in (a_start, a_end, b_start, b_end))
    a0, a1, b0, b1 = (np.array(value) for value in np.broadcast_arrays(a0, a1, b0, b1))
    va = a1 - a0
    vb = b1 - b0
    return a0, a1, b0, b1, va, vb, np.linalg.norm(va, axis=1), np.linalg.norm(vb, axis=1)


def neumann_mutual_nh(a_start, a_end, b_start, b_end, order=ORDER):
    """Mutual of two straight filaments by Neumann's integral, for any arrangement but overlap."""
    a0, a1, b0, b1, va, vb, la, lb = _filament_rows(a_start, a_end, b_start, b_end)
    cosine = np.einsum("ij,ij->i", va, vb) / (la * lb)

    # Panel ends as fractions of a
    aa = la * la
    ends_b = [np.clip(np.einsum("ij,ij->i", end - a0, va) / aa, 0.0, 1.0) for end in (b0, b1)]
    sine = np.linalg.norm(np.cross(va, vb), axis=1) / (la * lb)
    closest = ends_b[0].copy()
    skew = sine > PARALLEL_TOLERANCE
    if skew.any():
        closest[skew] = _closest_on_a(a0[skew], va[skew], b0[skew], vb[skew])
    cuts = np.sort(np.stack([np.zeros(len(la)), closest, *ends_b, np.ones(len(la))], axis=1), axis=1)

    fractions, weights = _panel_rule(order)
    low = cuts[:, :-1, None]
    span = cuts[:, 1:, None] - low
    where = (low + span * fractions).reshape(len(la), -1)
    weight = (span * weights).reshape(len(la), -1)

    points = a0[:, None, :] + where[..., None] * va[:, None, :]
    r0 = np.linalg.norm(points - b0[:, None, :], axis=2)
    r1 = np.linalg.norm(points - b1[:, None, :], axis=2)
    with np.errstate(divide="ignore", invalid="ignore"):
        inner = 2 * np.arctanh(lb[:, None] / (r0 + r1))
        terms = np.where(weight > 0, weight * inner, 0.0)
    result = MU0_4PI * cosine * la * np.sum(terms, axis=1)
    return result if np.ndim(a_start) > 1 else result[0]


# FILAMENT PAIRS

def filament_mutual_nh(a_start, a_end, b_start, b_end, order=ORDER):
    """Mutual of straight filaments with currents from start to end, each case by its best form.

    Parallel pairs use the closed form, perpendicular ones are zero, pairs that share an end
    use the closed form for filaments meeting at a point, and the rest go to the quadrature.
    """
    a0, a1, b0, b1, va, vb, la, lb = _filament_rows(a_start, a_end, b_start, b_end)
    ua = va / la[:, None]
    ub = vb / lb[:, None]
    cosine = np.einsum("ij,ij->i", ua, ub)
    sine = np.linalg.norm(np.cross(ua, ub), axis=1)
    result = np.zeros(len(la))

    # Parallel
    parallel = sine <= PARALLEL_TOLERANCE
    if parallel.any():
        u = ua[parallel]
        p0 = np.einsum("ij,ij->i", b0[parallel] - a0[parallel], u)
        p1 = np.einsum("ij,ij->i", b1[parallel] - a0[parallel], u)
        across = (b0[parallel] - a0[parallel]) - p0[:, None] * u
        distance = np.linalg.norm(across, axis=1)
        low = np.minimum(p0, p1)
        high = np.maximum(p0, p1)
        overlap = np.minimum(high, la[parallel]) - np.maximum(low, 0.0)
        if np.any((distance < 1e-9 * (la[parallel] + lb[parallel])) & (overlap > TOUCH_TOLERANCE)):
            raise PeecError("two collinear filaments overlap")
        result[parallel] = np.sign(cosine[parallel]) * parallel_mutual_nh(la[parallel], lb[parallel], low, distance)

    # Meeting at a point
    inclined = ~parallel & (np.abs(cosine) > PARALLEL_TOLERANCE)
    ends_a = (a0, a1)
    ends_b = (b0, b1)
    gaps = np.stack([np.linalg.norm(ends_a[i] - ends_b[j], axis=1) for i in (0, 1) for j in (0, 1)], axis=1)
    nearest = np.argmin(gaps, axis=1)
    touching = inclined & (gaps[np.arange(len(la)), nearest] < TOUCH_TOLERANCE)
    if touching.any():
        from_a = np.where(nearest[touching] // 2 == 0, 1.0, -1.0)  # +1 where a leaves the point
        from_b = np.where(nearest[touching] % 2 == 0, 1.0, -1.0)
        away = cosine[touching] * from_a * from_b
        result[touching] = from_a * from_b * _meeting(la[touching], lb[touching], away)

    # Quadrature, in blocks to bound memory
    rest = np.flatnonzero(inclined & ~touching)
    for first in range(0, len(rest), 20000):
        block = rest[first:first + 20000]
        result[block] = neumann_mutual_nh(a0[block], a1[block], b0[block], b1[block], order)
    return result if np.ndim(a_start) > 1 else result[0]


@dataclass
class Filaments:
    starts: np.ndarray  # (x, y, z) um, one row a filament
    ends: np.ndarray
    normals: np.ndarray  # across the width
    binormals: np.ndarray  # across the thickness
    widths: np.ndarray
    thicknesses: np.ndarray
    owners: np.ndarray  # bar index

    @property
    def lengths(self):
        return np.linalg.norm(self.ends - self.starts, axis=1)


def is_via(bar):
    return math.hypot(*bar.direction[:2]) <= 1e-9


def mesh(bars, across=8, through=1):
    """Filaments of every bar, across by through over its section, with the mitres cut into them.

    A via bar is split across x only.
    """
    rows = {name: [] for name in ("starts", "ends", "normals", "binormals", "widths", "thicknesses", "owners")}
    for index, bar in enumerate(bars):
        u = np.array(bar.direction)
        if is_via(bar):
            normal = np.array([1.0, 0.0, 0.0])
            layers = 1
        else:
            normal = np.array([-u[1], u[0], 0.0]) / math.hypot(u[0], u[1])
            layers = through
        binormal = np.cross(u, normal)
        for j in range(layers):
            rise = ((j + 0.5) / layers - 0.5) * bar.thickness
            for k in range(across):
                offset = ((k + 0.5) / across - 0.5) * bar.width
                shift = offset * normal + rise * binormal
                rows["starts"].append(np.array(bar.start) + shift + offset * bar.start_cut * u)
                rows["ends"].append(np.array(bar.end) + shift + offset * bar.end_cut * u)
                rows["normals"].append(normal)
                rows["binormals"].append(binormal)
                rows["widths"].append(bar.width / across)
                rows["thicknesses"].append(bar.thickness / layers)
                rows["owners"].append(index)
    filaments = Filaments(**{name: np.array(values) for name, values in rows.items()})
    if np.any(filaments.lengths <= 0):
        raise PeecError("a filament has no length, because a bar is shorter than its mitres")
    return filaments


def split_filaments(bars, count):
    """Start, end, width direction, width, thickness and bar of every filament, count across each bar."""
    found = mesh(bars, count)
    return found.starts, found.ends, found.normals, found.widths, found.thicknesses, found.owners


def _check_count(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number) or number != int(number) or number < 1:
        raise PeecError(f"{name} must be a whole number from 1, got {value!r}")
    return int(number)


def _mutual_pairs(filaments, order):
    """Upper-triangle pairs of filaments and their mutuals.

    Parallel filaments of equal, aligned section are coupled at the geometric mean distance of
    their two rectangles instead of the distance between their centres. That holds for the
    filaments of one bar, beside each other or stacked, and for those of neighbouring turns. With
    the centre distance, filaments narrower than they are thick couple like thin tapes, and the
    sum grows with the filament count without settling (for the coil at the defaults, by 1.6% from
    4 to 16 filaments). The mean distance settles it.
    """
    starts, ends = filaments.starts, filaments.ends
    lengths = filaments.lengths
    first, second = np.triu_indices(len(starts), 1)
    mutual = filament_mutual_nh(starts[first], ends[first], starts[second], ends[second], order)

    # Equal sections side by side
    axis = (ends[first] - starts[first]) / lengths[first, None]
    cosine = np.einsum("ij,ij->i", axis, (ends[second] - starts[second]) / lengths[second, None])
    shift = starts[second] - starts[first]
    along = np.einsum("ij,ij->i", shift, axis)
    across = shift - along[:, None] * axis
    normals = filaments.normals
    widths, thicknesses = filaments.widths, filaments.thicknesses
    beside = ((np.abs(np.abs(cosine) - 1) < PARALLEL_TOLERANCE)
              & (np.abs(np.abs(np.einsum("ij,ij->i", normals[first], normals[second])) - 1) < PARALLEL_TOLERANCE)
              & np.isclose(widths[first], widths[second]) & np.isclose(thicknesses[first], thicknesses[second]))
    if beside.any():
        one, other = first[beside], second[beside]
        low = np.where(cosine[beside] > 0, along[beside], along[beside] - lengths[other])
        distance = rectangle_gmd(widths[one], thicknesses[one],
                                 np.einsum("ij,ij->i", across[beside], normals[one]),
                                 np.einsum("ij,ij->i", across[beside], filaments.binormals[one]))
        mutual[beside] = np.sign(cosine[beside]) * parallel_mutual_nh(lengths[one], lengths[other], low, distance)
    return first, second, mutual


def filament_matrix_nh(filaments, order=ORDER):
    """Partial inductance between every two filaments, signed by their current directions.

    Each filament's own term is the bar formula at its own section.
    """
    matrix = np.diag(bar_self_nh(filaments.lengths, filaments.widths, filaments.thicknesses))
    first, second, mutual = _mutual_pairs(filaments, order)
    matrix[first, second] = mutual
    matrix[second, first] = mutual
    return matrix


def partial_matrix_nh(bars, filaments=8, order=ORDER):
    """Partial inductance between every two bars, signed by their current directions, with each
    bar's current spread evenly over filaments across its width."""
    bars = list(bars)
    if not bars:
        raise PeecError("no bars")
    filaments = _check_count("filaments", filaments)
    found = mesh(bars, filaments)
    owners = found.owners
    matrix = np.zeros((len(bars), len(bars)))
    np.add.at(matrix, (owners, owners), bar_self_nh(found.lengths, found.widths, found.thicknesses))
    first, second, mutual = _mutual_pairs(found, order)
    np.add.at(matrix, (owners[first], owners[second]), mutual)
    np.add.at(matrix, (owners[second], owners[first]), mutual)
    return matrix / filaments ** 2


def inductance_nh(bars, filaments=8, order=ORDER):
    return float(partial_matrix_nh(bars, filaments, order).sum())


# IMPEDANCE
# SG13G2 Process Specification, section 2.13: sheet resistance (ohm/sq) and its temperature
# coefficient (1/K) about 27 C. Times the thickness of section 2.16, it gives the resistivity.
SHEET = {"TopMetal2": (0.011, 3800e-6), "TopMetal1": (0.018, 3700e-6)}
NOMINAL_C = 27.0


def resistivity_ohm_um(bar, temp_c=NOMINAL_C):
    """Resistivity of a planar bar's metal, told by its thickness."""
    for name, _, thickness in METALS.values():
        if abs(bar.thickness - thickness) < 1e-6:
            sheet, coefficient = SHEET[name]
            scale = 1 + coefficient * (temp_c - NOMINAL_C)
            if scale <= 0:
                raise PeecError(f"{temp_c:g} C is below the range of {name}'s temperature coefficient")
            return sheet * thickness * scale
    raise PeecError(f"bar from {bar.start} is {bar.thickness:g} um thick, the thickness of neither top metal")


def _check_number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PeecError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise PeecError(f"{name} must be a {'positive ' if positive else ''}finite number, got {value!r}")
    return number


class Network:
    """Filaments in parallel within each bar and the bars in series, each bar end one node.

    The filaments of a via bar keep the even spread and no resistance, because the resistance of
    the cuts, counted elsewhere, sets their current. Each via bar is therefore one element of the
    solve, and every other filament is its own element.

    Each bar stays one piece, with nodes only at the drawn bends and via junctions. A node plane
    lets the current cross the width at no cost. In a straight bar with square ends the filaments
    are all alike, so a plane changes nothing, but in a mitred bar the inner filaments are the
    shorter ones. A plane cut into such a bar lets the current move onto them next to the corner
    and back off in the middle, which the trace cannot do for free, and the inductance then falls
    without settling as the pieces get shorter.
    """

    def __init__(self, bars, temp_c=NOMINAL_C, width_filaments=8, thickness_filaments=2, order=ORDER):
        self.bars = list(bars)
        if not self.bars:
            raise PeecError("no bars")
        self.temp_c = _check_number("temperature", temp_c)
        self.width_filaments = _check_count("width filaments", width_filaments)
        self.thickness_filaments = _check_count("thickness filaments", thickness_filaments)
        self.filaments = found = mesh(self.bars, self.width_filaments, self.thickness_filaments)
        full = filament_matrix_nh(found, order)

        # Elements
        via = np.array([is_via(self.bars[owner]) for owner in found.owners])
        free = np.flatnonzero(~via)
        via_bars = sorted(set(found.owners[via].tolist()))
        groups = np.empty(len(found.owners), dtype=int)
        groups[free] = np.arange(len(free))
        weights = np.ones(len(found.owners))
        for number, bar in enumerate(via_bars):
            members = via & (found.owners == bar)
            groups[members] = len(free) + number
            weights[members] = 1 / members.sum()
        count = len(free) + len(via_bars)
        columns = np.zeros((count, len(found.owners)))
        np.add.at(columns, groups, full * weights[:, None])
        self.inductance_nh = np.zeros((count, count))
        np.add.at(self.inductance_nh.T, groups, columns.T * weights[:, None])
        self.groups, self.weights = groups, weights
        self.owners = np.concatenate([found.owners[free], np.array(via_bars, dtype=int)])

        # Resistance
        rho = np.array([resistivity_ohm_um(self.bars[owner], self.temp_c) for owner in found.owners[free]])
        self.resistance_ohm = np.zeros(count)
        self.resistance_ohm[:len(free)] = rho * found.lengths[free] / (found.widths[free] * found.thicknesses[free])

    def solve(self, freq_hz):
        """Impedance from the first bar's start to the last bar's end (ohm) and the current of
        every filament, with 1 A in every bar."""
        omega = 2 * math.pi * _check_number("frequency", freq_hz, positive=True)
        count, bars = len(self.owners), len(self.bars)
        incidence = np.zeros((count, bars))
        incidence[np.arange(count), self.owners] = 1.0
        system = np.zeros((count + bars, count + bars), dtype=complex)
        system[:count, :count] = 1j * omega * 1e-9 * self.inductance_nh
        system[np.arange(count), np.arange(count)] += self.resistance_ohm
        system[:count, count:] = -incidence
        system[count:, :count] = incidence.T
        right = np.concatenate([np.zeros(count), np.ones(bars)])
        solution = np.linalg.solve(system, right)
        currents = solution[:count][self.groups] * self.weights
        return complex(solution[count:].sum()), currents

    def impedance_ohm(self, freq_hz):
        return self.solve(freq_hz)[0]

    def dc_currents(self):
        """Current of every element with 1 A in every bar, shared as the conductances."""
        metal = self.resistance_ohm > 0
        conductance = np.where(metal, 1 / np.where(metal, self.resistance_ohm, 1.0), 0.0)
        total = np.bincount(self.owners, conductance, len(self.bars))
        return np.where(metal, conductance / np.where(total > 0, total, 1.0)[self.owners], 1.0)

    def dc(self):
        """Inductance (nH) and resistance (ohm) at DC.

        The shorter inner filaments of a mitred bar take more than their share of its current, so
        both come out under the uniform-current sum and the centre-line square count (for the
        drawn coil by 0.8% and 0.4%).
        """
        currents = self.dc_currents()
        resistance = float(np.sum(self.resistance_ohm * currents ** 2))
        return float(currents @ self.inductance_nh @ currents), resistance


def impedance_ohm(bars, freq_hz, temp_c=NOMINAL_C, width_filaments=8, thickness_filaments=2):
    return Network(bars, temp_c, width_filaments, thickness_filaments).impedance_ohm(freq_hz)


# RIBBONS

def _cross(a, b):
    return a[0] * b[1] - a[1] * b[0]


def _dot(a, b):
    return a[0] * b[0] + a[1] * b[1]


def _sub(a, b):
    return (a[0] - b[0], a[1] - b[1])


def _unit(vector):
    length = math.hypot(*vector)
    return (vector[0] / length, vector[1] / length) if length > 0 else None


@dataclass
class Ribbon:
    points: list  # centre line, (x, y) um
    width: float

    @property
    def length(self):
        return sum(math.dist(a, b) for a, b in zip(self.points, self.points[1:]))


def ribbon_pairings(vertices):
    """Every way of reading a polygon as a ribbon.

    A polygon of 2m vertices has m ways to choose two opposite edges for the end caps. A pairing
    is kept when both chains between the caps run in parallel, a constant width apart, and each
    pair of vertices sits symmetric about the centre line's vertex.
    """
    count = len(vertices)
    if count < 4 or count % 2:
        return []
    m = count // 2
    found = []
    for i in range(m):
        pairs = [(vertices[(i + 1 + j) % count], vertices[(i - j) % count]) for j in range(m)]
        ribbon = _pairing(pairs)
        if ribbon is not None:
            found.append(ribbon)
    return found


def _pairing(pairs):
    directions, widths, mids = [], [], []
    for (left, right), (next_left, next_right) in zip(pairs, pairs[1:]):
        side = _sub(next_left, left)
        other = _sub(next_right, right)
        u = _unit(side)
        if u is None or _unit(other) is None:
            return None
        if abs(_cross(u, other)) > STRAIGHT_TOLERANCE or _dot(u, other) <= 0:
            return None
        directions.append(u)
        widths.append(_cross(u, _sub(right, left)))
        mids.append(((left[0] + right[0]) / 2, (left[1] + right[1]) / 2))
    width = sum(widths) / len(widths)
    if width == 0 or any(abs(value - width) > WIDTH_TOLERANCE for value in widths):
        return None
    for cap, u in ((pairs[0], directions[0]), (pairs[-1], directions[-1])):
        if abs(_dot(_sub(cap[1], cap[0]), u)) > STRAIGHT_TOLERANCE:
            return None

    # Centre vertices where the mid lines of consecutive segments meet
    points = [_project(_middle(pairs[0]), mids[0], directions[0])]
    for k in range(1, len(directions)):
        det = _cross(directions[k - 1], directions[k])
        if abs(det) < 1e-9:
            return None
        offset = _sub(mids[k], mids[k - 1])
        along = _cross(offset, directions[k]) / det
        corner = (mids[k - 1][0] + along * directions[k - 1][0], mids[k - 1][1] + along * directions[k - 1][1])
        if math.dist(corner, _middle(pairs[k])) > WIDTH_TOLERANCE:
            return None
        points.append(corner)
    points.append(_project(_middle(pairs[-1]), mids[-1], directions[-1]))
    for a, b, u in zip(points, points[1:], directions):
        if _dot(_sub(b, a), u) <= 0:
            return None
    return Ribbon(points, abs(width))


def _middle(pair):
    return ((pair[0][0] + pair[1][0]) / 2, (pair[0][1] + pair[1][1]) / 2)


def _project(point, origin, direction):
    along = _dot(_sub(point, origin), direction)
    return (origin[0] + along * direction[0], origin[1] + along * direction[1])


# GDS READER

@dataclass
class Trace:
    layer: tuple
    vertices: list
    ribbon: Ribbon = None
    terminals: tuple = (None, None)  # at the first and last centre point


@dataclass
class Terminal:
    kind: str  # "label" or "via"
    name: str
    centre: tuple
    size: tuple = (0.0, 0.0)


def _where(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise PeecError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise PeecError(f"{path}: not a readable GDS ({reason})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise PeecError(f"{path}: no cell")
    if len(tops) > 1:
        raise PeecError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    return layout, tops[0]


def _shapes(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def _via_arrays(layout, cell):
    region = db.Region()
    for shape, trans in _shapes(layout, cell, TOPVIA2):
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            region.insert(shape.polygon.transformed(trans))
    # Cuts closer than 1.2 um belong to one array (TopVia2 space is 1.06 um)
    grow = round(0.6 / layout.dbu)
    arrays = []
    for blob in region.sized(grow).merged().each():
        box = blob.bbox().enlarged(-grow, -grow).to_dtype(layout.dbu)
        arrays.append(Terminal("via", f"TopVia2 array at {_where((box.center().x, box.center().y))}",
                               (box.center().x, box.center().y), (box.width(), box.height())))
    return arrays


def _labels(layout, cell):
    labels = {}
    for shape, trans in _shapes(layout, cell, TOPMETAL2_LABEL):
        if not shape.is_text():
            continue
        text = shape.text.transformed(trans)
        name = text.string.strip()
        if name not in ("P", "N"):
            continue
        position = (text.x * layout.dbu, text.y * layout.dbu)
        if name in labels:
            raise PeecError(f"label {name} appears twice, at {_where(labels[name].centre)} and {_where(position)}")
        labels[name] = Terminal("label", name, position)
    return labels


def _traces(layout, cell):
    traces = []
    for number in (TOPMETAL2, TOPMETAL1):
        for shape, trans in _shapes(layout, cell, number):
            if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                continue
            polygon = shape.polygon.transformed(trans).to_dtype(layout.dbu)
            vertices = [(point.x, point.y) for point in polygon.each_point_hull()]
            if polygon.holes():
                raise PeecError(f"{METALS[number][0]} polygon at {_where(vertices[0])} has a hole, so it is not a ribbon")
            traces.append(Trace(number, vertices))
    if not traces:
        raise PeecError("no TopMetal2 or TopMetal1 trace")
    return traces


def _touches(ribbon, end, terminal):
    """Lateral offset of a terminal that stands in the last width of the ribbon at end, or None."""
    points = ribbon.points if end == 0 else ribbon.points[::-1]
    u = _unit(_sub(points[1], points[0]))
    offset = _sub(terminal.centre, points[0])
    along = _dot(offset, u)
    across = abs(_cross(u, offset))
    reach = min(ribbon.width, ribbon.length / 2 - STRAIGHT_TOLERANCE, math.dist(points[0], points[1]))
    if -STRAIGHT_TOLERANCE <= along <= reach and across <= ribbon.width / 2 + STRAIGHT_TOLERANCE:
        return across
    return None


def _resolve(trace, terminals):
    """Pick the pairing with a terminal at both ends, the one with terminals closest to its axis."""
    pairings = ribbon_pairings(trace.vertices)
    name = METALS[trace.layer][0]
    if not pairings:
        raise PeecError(f"{name} polygon at {_where(trace.vertices[0])} is not a ribbon of constant width "
                        f"with square ends")
    best = None
    for ribbon in pairings:
        ends = []
        for end in (0, 1):
            near = [(_touches(ribbon, end, terminal), terminal) for terminal in terminals
                    if terminal.kind == "via" or trace.layer == TOPMETAL2]
            near = [(across, terminal) for across, terminal in near if across is not None]
            ends.append(min(near, key=lambda item: item[0]) if near else None)
        if None in ends:
            continue
        score = ends[0][0] + ends[1][0]
        if best is None or score < best[0]:
            best = (score, ribbon, (ends[0][1], ends[1][1]))
    if best is None:
        ribbon = pairings[0]
        loose = [point for end, point in ((0, ribbon.points[0]), (1, ribbon.points[-1]))
                 if all(_touches(ribbon, end, terminal) is None for terminal in terminals)]
        raise PeecError(f"{name} trace at {_where(ribbon.points[0])} leads nowhere: no label or via array "
                        f"at its end at {_where(loose[0] if loose else ribbon.points[-1])}")
    trace.ribbon = best[1]
    trace.terminals = best[2]


def _axis_point(point, points):
    """point projected onto the axis of the segment from points[0] to points[1]."""
    return _project(point, points[0], _unit(_sub(points[1], points[0])))


def read_coil(path):
    """Bars of the coil in a GDS, in current order from port P to port N.

    A TopVia2 array joins the two layers with a vertical bar at its centre from one metal's
    centre height to the other's, as wide as the array in x and y. Each trace's centre line ends
    at the array's centre projected onto its own last segment. A via bar is shorter than it is
    wide, where the bar formula is rough, but it adds under 1 pH and couples to no planar bar.
    """
    layout, cell = _load(path)
    labels = _labels(layout, cell)
    for name in ("P", "N"):
        if name not in labels:
            raise PeecError(f"no label {name} on TopMetal2 ({TOPMETAL2_LABEL[0]}/{TOPMETAL2_LABEL[1]})")
    terminals = list(labels.values()) + _via_arrays(layout, cell)
    traces = _traces(layout, cell)
    for trace in traces:
        _resolve(trace, terminals)

    def ends_at(terminal):
        return [(trace, end) for trace in traces for end in (0, 1) if trace.terminals[end] is terminal]

    starts = ends_at(labels["P"])
    if len(starts) != 1:
        raise PeecError(f"label P at {_where(labels['P'].centre)} stands on {len(starts)} trace ends, expected one")

    # Walk from P through the via arrays to N
    bars = []
    trace, end = starts[0]
    used = set()
    previous_z = None
    arrival = None
    while True:
        if id(trace) in used:
            raise PeecError(f"the path from P returns to the trace at {_where(trace.ribbon.points[0])}")
        used.add(id(trace))
        points = list(trace.ribbon.points) if end == 0 else trace.ribbon.points[::-1]
        first, last = trace.terminals[end], trace.terminals[1 - end]
        _, height, thickness = METALS[trace.layer]
        if arrival is not None:
            bars.append(Bar((*arrival.centre, previous_z), (*arrival.centre, height),
                            arrival.size[0], arrival.size[1]))
        points[0] = _axis_point(first.centre, points[:2])
        points[-1] = _axis_point(last.centre, points[:-3:-1])
        try:
            bars += polyline_bars(points, trace.ribbon.width, thickness, height)
        except PeecError:
            raise PeecError(f"{first.name} and {last.name} leave no trace between them "
                            f"at {_where(points[0])}") from None
        if last is labels["N"]:
            break
        if last.kind != "via":
            raise PeecError(f"the path from P ends at label {last.name} instead of N")
        others = [(other, other_end) for other, other_end in ends_at(last) if other is not trace]
        if len(others) != 1:
            raise PeecError(f"{last.name} joins {len(others) + 1} trace ends, expected two")
        if others[0][0].layer == trace.layer:
            raise PeecError(f"{last.name} joins two {METALS[trace.layer][0]} traces")
        arrival = last
        previous_z = height
        trace, end = others[0]

    loose = [trace for trace in traces if id(trace) not in used]
    if loose:
        raise PeecError(f"{METALS[loose[0].layer][0]} trace at {_where(loose[0].ribbon.points[0])} is not on "
                        f"the path from P to N")
    return bars


def coil_inductance_nh(path, filaments=8):
    return inductance_nh(read_coil(path), filaments)


def coil_impedance(path, freq_hz, temp_c=NOMINAL_C, width_filaments=8, thickness_filaments=2):
    """Inductance (nH) and series resistance (ohm) of the coil in a GDS at freq_hz."""
    frequency = _check_number("frequency", freq_hz, positive=True)
    impedance = impedance_ohm(read_coil(path), frequency, temp_c, width_filaments, thickness_filaments)
    return impedance.imag / (2 * math.pi * frequency) * 1e9, impedance.real


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilona.peec",
                                     description="Partial-inductance sum and impedance of the coil in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--filaments", default="8", help="filaments across each bar's width")
    parser.add_argument("--thickness-filaments", default="2", help="filaments through each bar's thickness")
    parser.add_argument("--freq-ghz", default="2.4", help="frequency of the impedance")
    parser.add_argument("--temp-c", default=str(NOMINAL_C), help="metal temperature")
    arguments = parser.parse_args(argv)
    try:
        filaments = _check_count("filaments", arguments.filaments)
        frequency = _check_number("frequency", arguments.freq_ghz, positive=True)
        bars = read_coil(arguments.gds)
        inductance = inductance_nh(bars, filaments)
        network = Network(bars, arguments.temp_c, filaments, arguments.thickness_filaments)
        impedance = network.impedance_ohm(frequency * 1e9)
        l_dc, r_dc = network.dc()
    except PeecError as error:
        print(f"peec: {error}", file=sys.stderr)
        return 2
    print(f"l_drawn_nh = {inductance:.4f}")
    print(f"bars = {len(bars)}")
    print(f"filaments = {filaments}")
    print(f"length_um = {sum(bar.length for bar in bars):.3f}")
    print(f"thickness_filaments = {network.thickness_filaments}")
    print(f"temp_c = {network.temp_c:g}")
    print(f"freq_ghz = {frequency:g}")
    print(f"l_dc_nh = {l_dc:.4f}")
    print(f"r_dc_ohm = {r_dc:.4f}")
    print(f"l_ac_nh = {impedance.imag / (2 * math.pi * frequency):.4f}")
    print(f"r_ac_ohm = {impedance.real:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
