import csv
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from ilona import peec
from ilona.peec import Bar, PeecError

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "mohan_square_spirals.csv"

spec = importlib.util.spec_from_file_location("ilona_coil", ROOT / "layout" / "ilona_coil.py")
ilona_coil = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ilona_coil)

MU0_NH_PER_UM = 4e-4 * math.pi
Z_TOPMETAL2 = peec.METALS[peec.TOPMETAL2][1]
Z_TOPMETAL1 = peec.METALS[peec.TOPMETAL1][1]


# REFERENCE FORMULAS
# Written out here apart from the module, in Grover's own variables.

def bar_formula(length, width, thickness):
    return 2e-4 * length * (math.log(2 * length / (width + thickness)) + 0.50049
                            + (width + thickness) / (3 * length))


def grover_equal_parallel(length, distance):
    ratio = length / distance
    return 2e-4 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def grover_offset_parallel(l, m, delta, d):
    """Filaments l and m, the near end of m delta beyond the far end of l, d apart."""
    alpha, beta, gamma = l + m + delta, l + delta, m + delta

    def term(x):
        return x * math.asinh(x / d) - math.hypot(x, d)

    return 1e-4 * (term(alpha) - term(beta) - term(gamma) + term(delta))


def grover_collinear(l, m):
    return 1e-4 * ((l + m) * math.log(l + m) - l * math.log(l) - m * math.log(m))


def grover_meeting(l, m, angle):
    far = math.sqrt(l * l + m * m - 2 * l * m * math.cos(angle))
    return 2e-4 * math.cos(angle) * (l * math.atanh(m / (l + far)) + m * math.atanh(l / (m + far)))


def grover_square_loop(side, width, thickness):
    return 8e-4 * side * (math.log(side / (width + thickness)) + 0.2235 * (width + thickness) / side + 0.726)


def brute_neumann(a0, a1, b0, b1, points=400):
    nodes, weights = np.polynomial.legendre.leggauss(points)
    u = (nodes + 1) / 2
    a0, a1, b0, b1 = (np.array(value, dtype=float) for value in (a0, a1, b0, b1))
    pa = a0 + u[:, None] * (a1 - a0)
    pb = b0 + u[:, None] * (b1 - b0)
    distance = np.linalg.norm(pa[:, None, :] - pb[None, :, :], axis=2)
    integral = np.sum(np.outer(weights, weights) / 4 / distance)
    return 1e-4 * np.dot(a1 - a0, b1 - b0) * integral


# STRAIGHT BAR

def test_bar_self_term_matches_formula():
    assert peec.bar_self_nh(100.0, 15.0, 3.0) == pytest.approx(bar_formula(100.0, 15.0, 3.0), rel=1e-12)
    bar = Bar((0, 0, 0), (100, 0, 0), 15.0, 3.0)
    assert peec.inductance_nh([bar], filaments=1) == pytest.approx(bar_formula(100.0, 15.0, 3.0), rel=1e-12)


@pytest.mark.parametrize("count", [2, 4, 8, 16])
def test_bar_filament_sum_near_formula(count):
    bar = Bar((0, 0, 0), (0, 100, 0), 15.0, 3.0)
    assert peec.inductance_nh([bar], filaments=count) == pytest.approx(bar_formula(100.0, 15.0, 3.0), rel=0.01)


def test_rectangle_mean_distances():
    assert peec.side_by_side_gmd(1.0, 1.0, 0.0) == pytest.approx(0.447049, rel=1e-5)
    assert peec.side_by_side_gmd(10.0, 0.1, 0.0) == pytest.approx(0.2235 * 10.1, rel=0.005)
    # Two thin strips edge to edge: 4 w exp(-3/2)
    assert peec.side_by_side_gmd(1.0, 1e-3, 1.0) == pytest.approx(4 * math.exp(-1.5), rel=1e-3)
    assert peec.side_by_side_gmd(1.0, 1.0, 100.0) == pytest.approx(100.0, rel=1e-4)


# PARALLEL FILAMENTS

@pytest.mark.parametrize("length, distance", [(100.0, 5.0), (30.0, 20.0), (200.0, 0.5)])
def test_parallel_side_by_side(length, distance):
    expected = grover_equal_parallel(length, distance)
    assert peec.parallel_mutual_nh(length, length, 0.0, distance) == pytest.approx(expected, rel=1e-9)
    found = peec.filament_mutual_nh((0, 0, 0), (length, 0, 0), (0, distance, 0), (length, distance, 0))
    assert found == pytest.approx(expected, rel=1e-9)
    quadrature = peec.neumann_mutual_nh((0, 0, 0), (length, 0, 0), (0, distance, 0), (length, distance, 0))
    assert quadrature == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("l, m, delta, d", [(60.0, 25.0, 10.0, 4.0), (25.0, 60.0, 10.0, 4.0),
                                             (60.0, 25.0, -40.0, 3.0), (40.0, 40.0, 0.0, 1.0)])
def test_parallel_offset(l, m, delta, d):
    expected = grover_offset_parallel(l, m, delta, d)
    assert peec.parallel_mutual_nh(l, m, l + delta, d) == pytest.approx(expected, rel=1e-9)
    b0, b1 = (l + delta, d, 0), (l + delta + m, d, 0)
    assert peec.filament_mutual_nh((0, 0, 0), (l, 0, 0), b0, b1) == pytest.approx(expected, rel=1e-9)
    assert peec.neumann_mutual_nh((0, 0, 0), (l, 0, 0), b0, b1) == pytest.approx(expected, rel=1e-4)
    assert peec.filament_mutual_nh((0, 0, 0), (l, 0, 0), b1, b0) == pytest.approx(-expected, rel=1e-9)


@pytest.mark.parametrize("l, m", [(50.0, 50.0), (80.0, 20.0), (20.0, 80.0)])
def test_collinear_end_to_end(l, m):
    expected = grover_collinear(l, m)
    assert peec.parallel_mutual_nh(l, m, l, 0.0) == pytest.approx(expected, rel=1e-9)
    assert peec.filament_mutual_nh((0, 0, 0), (l, 0, 0), (l, 0, 0), (l + m, 0, 0)) == pytest.approx(expected, rel=1e-9)
    assert peec.meeting_mutual_nh(l, m, math.pi) == pytest.approx(-expected, rel=1e-9)
    quadrature = peec.neumann_mutual_nh((0, 0, 0), (l, 0, 0), (l + 1e-9, 0, 0), (l + m, 0, 0))
    assert quadrature == pytest.approx(expected, rel=1e-4)


def test_collinear_overlap_is_refused():
    with pytest.raises(PeecError, match="overlap"):
        peec.filament_mutual_nh((0, 0, 0), (10, 0, 0), (5, 0, 0), (15, 0, 0))


# FILAMENTS AT AN ANGLE

@pytest.mark.parametrize("degrees", [45.0, 135.0])
@pytest.mark.parametrize("l, m", [(50.0, 30.0), (30.0, 50.0)])
def test_filaments_meeting_at_a_point(degrees, l, m):
    angle = math.radians(degrees)
    expected = grover_meeting(l, m, angle)
    far = (m * math.cos(angle), m * math.sin(angle), 0.0)
    assert peec.meeting_mutual_nh(l, m, angle) == pytest.approx(expected, rel=1e-12)
    assert peec.filament_mutual_nh((0, 0, 0), (l, 0, 0), (0, 0, 0), far) == pytest.approx(expected, rel=1e-12)
    assert peec.neumann_mutual_nh((0, 0, 0), (l, 0, 0), (0, 0, 0), far) == pytest.approx(expected, rel=1e-4)

    # One current reversed, then both: head to tail as in a trace bending by 180 - degrees
    assert peec.filament_mutual_nh((0, 0, 0), (l, 0, 0), far, (0, 0, 0)) == pytest.approx(-expected, rel=1e-12)
    assert peec.filament_mutual_nh((l, 0, 0), (0, 0, 0), (0, 0, 0), far) == pytest.approx(-expected, rel=1e-12)
    assert peec.neumann_mutual_nh((l, 0, 0), (0, 0, 0), (0, 0, 0), far) == pytest.approx(-expected, rel=1e-4)
    assert peec.filament_mutual_nh((l, 0, 0), (0, 0, 0), far, (0, 0, 0)) == pytest.approx(expected, rel=1e-12)


def test_meeting_signs():
    # Currents away from the corner at 45 degrees run nearly together, at 135 nearly against
    assert grover_meeting(50.0, 30.0, math.radians(45)) > 0
    assert grover_meeting(50.0, 30.0, math.radians(135)) < 0


@pytest.mark.parametrize("b0, b1", [((0, 0, 0), (0, 10, 0)), ((3, 2, 0), (3, 12, 0)), ((5, 3, 2), (5, 3, 12))])
def test_perpendicular_filaments_are_exactly_zero(b0, b1):
    assert peec.filament_mutual_nh((0, 0, 0), (10, 0, 0), b0, b1) == 0.0


def test_skew_filaments_against_brute_force():
    a0, a1 = (0.0, 0.0, 0.0), (40.0, 0.0, 0.0)
    b0 = (10.0, 5.0, 3.0)
    b1 = (10.0 + 20 * math.cos(math.radians(60)), 5.0 + 20 * math.sin(math.radians(60)), 8.0)
    expected = brute_neumann(a0, a1, b0, b1)
    assert peec.filament_mutual_nh(a0, a1, b0, b1) == pytest.approx(expected, rel=1e-6)
    assert peec.filament_mutual_nh(a1, a0, b0, b1) == pytest.approx(-expected, rel=1e-6)


def test_partial_matrix_is_symmetric():
    bars = peec.square_spiral(2.5, 200.0, 10.0, 5.0, 1.0)
    matrix = peec.partial_matrix_nh(bars, filaments=4)
    assert np.allclose(matrix, matrix.T, rtol=0, atol=1e-15)
    assert np.all(np.diag(matrix) > 0)


def test_filaments_meet_on_the_mitre():
    # A left turn at (100, 0): the inner filament is short by its offset, the outer one long
    bars = peec.polyline_bars([(0, 0), (100, 0), (100, 50)], 10.0, 3.0)
    starts, ends, *_ = peec.split_filaments(bars, 2)
    assert ends[0] == pytest.approx((102.5, -2.5, 0))
    assert ends[1] == pytest.approx((97.5, 2.5, 0))
    assert starts[2] == pytest.approx((102.5, -2.5, 0))
    assert starts[3] == pytest.approx((97.5, 2.5, 0))


# LOOPS

@pytest.mark.parametrize("count", [1, 8])
@pytest.mark.parametrize("side, width, thickness", [(200.0, 10.0, 2.0), (100.0, 2.0, 2.0)])
def test_square_loop(count, side, width, thickness):
    bars = peec.polyline_bars([(0, 0), (side, 0), (side, side), (0, side)], width, thickness, closed=True)
    expected = grover_square_loop(side, width, thickness)
    assert peec.inductance_nh(bars, filaments=count) == pytest.approx(expected, rel=0.005)


# The circular loop of round wire with uniform current is L = mu0 R (ln(8R/a) - 7/4). The 2 um by
# 2 um section enters as the round wire of the same geometric mean distance, 0.2235 (w + t) =
# a exp(-1/4). R is the polygon's corner radius, which differs from the radius of equal area by
# 0.1% at 64 sides.
@pytest.mark.parametrize("count, tolerance", [(1, 0.01), (8, 0.005)])
def test_polygon_against_circular_loop(count, tolerance):
    radius, width, thickness, sides = 500.0, 2.0, 2.0, 64
    points = [(radius * math.cos(2 * math.pi * k / sides), radius * math.sin(2 * math.pi * k / sides))
              for k in range(sides)]
    bars = peec.polyline_bars(points, width, thickness, closed=True)
    wire = 0.2235 * (width + thickness) * math.exp(0.25)
    expected = MU0_NH_PER_UM * radius * (math.log(8 * radius / wire) - 1.75)
    assert peec.inductance_nh(bars, filaments=count) == pytest.approx(expected, rel=tolerance)


def test_square_spiral_geometry():
    bars = peec.square_spiral(2.75, 300.0, 20.0, 2.0, 1.0)
    assert len(bars) == 11
    outer, pitch = 280.0, 22.0
    lengths = [outer, outer, outer, outer - pitch, outer - pitch, outer - 2 * pitch, outer - 2 * pitch,
               outer - 3 * pitch, outer - 3 * pitch, outer - 4 * pitch, outer - 4 * pitch]
    assert [bar.length for bar in bars] == pytest.approx(lengths)
    assert bars[0].direction == pytest.approx((1, 0, 0))
    assert bars[1].direction == pytest.approx((0, -1, 0))
    with pytest.raises(PeecError):
        peec.square_spiral(2.6, 300.0, 20.0, 2.0, 1.0)


# GDS CASES

def write_case(path, traces=(), boxes=(), vias=(), labels=(), reverse=False):
    """traces: (layer, centre line, width); boxes: (layer, x1, y1, x2, y2); vias: pad boxes; labels: (text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, points, width in traces:
        outline = ilona_coil.ribbon(points, width)
        outline = outline[::-1] if reverse else outline
        cell.shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(*point) for point in outline]))
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for corners in vias:
        ilona_coil.via_array(cell, layout.layer(*peec.TOPVIA2), db.DBox(*corners))
    for text, x, y in labels:
        cell.shapes(layout.layer(*peec.TOPMETAL2_LABEL)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


U_TRACE = [(0.0, 0.0), (0.0, 100.0), (60.0, 100.0), (60.0, 0.0)]


@pytest.mark.parametrize("reverse", [False, True])
def test_u_trace_between_labels(tmp_path, reverse):
    path = write_case(tmp_path / "u.gds", traces=[(peec.TOPMETAL2, U_TRACE, 10.0)],
                      labels=[("P", 0.0, 1.0), ("N", 60.0, 1.0)], reverse=reverse)
    bars = peec.read_coil(path)
    assert len(bars) == 3
    assert [bar.direction for bar in bars] == [pytest.approx(d) for d in ((0, 1, 0), (1, 0, 0), (0, -1, 0))]
    assert [bar.length for bar in bars] == pytest.approx([99.0, 60.0, 99.0], abs=1e-6)
    assert bars[0].start == pytest.approx((0.0, 1.0, Z_TOPMETAL2))
    assert bars[-1].end == pytest.approx((60.0, 1.0, Z_TOPMETAL2))
    assert all(bar.width == pytest.approx(10.0) and bar.thickness == 3.0 for bar in bars)


def test_u_trace_labels_swapped(tmp_path):
    # Unequal arms so that the order shows in the lengths
    trace = [(0.0, 0.0), (0.0, 100.0), (60.0, 100.0), (60.0, 40.0)]
    path = write_case(tmp_path / "u.gds", traces=[(peec.TOPMETAL2, trace, 10.0)],
                      labels=[("N", 0.0, 2.0), ("P", 60.0, 41.0)])
    bars = peec.read_coil(path)
    assert [bar.direction for bar in bars] == [pytest.approx(d) for d in ((0, 1, 0), (-1, 0, 0), (0, -1, 0))]
    assert [bar.length for bar in bars] == pytest.approx([59.0, 60.0, 98.0], abs=1e-6)


# TopMetal2 from P around three sides, down onto TopMetal1 at (65, 40), which runs up under the
# top side to (65, 125), then back up to TopMetal2 for N's lead.
CROSSING_TRACE = [(0.0, 0.0), (0.0, 100.0), (100.0, 100.0), (100.0, 40.0), (60.0, 40.0)]
CROSSING_BOXES = [(peec.TOPMETAL1, 60.0, 35.0, 70.0, 130.0), (peec.TOPMETAL2, 60.0, 120.0, 70.0, 160.0)]
CROSSING_VIAS = [(60.0, 35.0, 70.0, 45.0), (60.0, 120.0, 70.0, 130.0)]


def crossing_case(path, p_at=(0.0, 1.0), n_at=(65.0, 159.0)):
    return write_case(path, traces=[(peec.TOPMETAL2, CROSSING_TRACE, 10.0)], boxes=CROSSING_BOXES,
                      vias=CROSSING_VIAS, labels=[("P", *p_at), ("N", *n_at)])


def test_underpass_with_via_arrays(tmp_path):
    bars = peec.read_coil(crossing_case(tmp_path / "cross.gds"))
    rise = Z_TOPMETAL2 - Z_TOPMETAL1
    assert rise == pytest.approx(5.3)
    assert len(bars) == 8
    directions = [(0, 1, 0), (1, 0, 0), (0, -1, 0), (-1, 0, 0), (0, 0, -1), (0, 1, 0), (0, 0, 1), (0, 1, 0)]
    assert [bar.direction for bar in bars] == [pytest.approx(d) for d in directions]
    assert [bar.length for bar in bars] == pytest.approx([99.0, 100.0, 60.0, 35.0, rise, 85.0, rise, 34.0], abs=1e-6)
    assert bars[3].end == pytest.approx((65.0, 40.0, Z_TOPMETAL2))
    assert bars[5].start == pytest.approx((65.0, 40.0, Z_TOPMETAL1))
    assert bars[5].thickness == 2.0 and bars[5].width == pytest.approx(10.0)
    # Five cuts of 0.9 um at 1.96 um pitch fit in each 10 um pad
    assert bars[4].width == pytest.approx(8.74) and bars[4].thickness == pytest.approx(8.74)


def test_underpass_walked_from_the_other_end(tmp_path):
    path = crossing_case(tmp_path / "cross.gds", p_at=(65.0, 159.0), n_at=(0.0, 1.0))
    bars = peec.read_coil(path)
    rise = Z_TOPMETAL2 - Z_TOPMETAL1
    directions = [(0, -1, 0), (0, 0, -1), (0, -1, 0), (0, 0, 1), (1, 0, 0), (0, 1, 0), (-1, 0, 0), (0, -1, 0)]
    assert [bar.direction for bar in bars] == [pytest.approx(d) for d in directions]
    assert [bar.length for bar in bars] == pytest.approx([34.0, rise, 85.0, rise, 35.0, 60.0, 100.0, 99.0], abs=1e-6)
    forward = peec.read_coil(crossing_case(tmp_path / "forward.gds"))
    assert peec.inductance_nh(bars, 4) == pytest.approx(peec.inductance_nh(forward, 4), rel=1e-12)


# THE DRAWN COIL

@pytest.fixture(scope="module")
def drawn_coil(tmp_path_factory):
    layout, _ = ilona_coil.draw()
    path = tmp_path_factory.mktemp("coil") / "ilona_coil.gds"
    layout.write(str(path))
    return path


def drawn_centre_line():
    width = ilona_coil.WIDTH
    bottom = -ilona_coil.snap(ilona_coil.D_OUT + 2 * ilona_coil.MARKER_MARGIN) / 2
    points, radii, lead_x, end_x = ilona_coil.centre_line(ilona_coil.TURNS, ilona_coil.D_OUT, width,
                                                          ilona_coil.SPACE, bottom - ilona_coil.LEAD_OUT)
    under_x = ilona_coil.snap(end_x - width / 2)
    outer_pad_y = ilona_coil.snap(-radii[0] - width / 2 - ilona_coil.LEAD_GAP) - width / 2
    label_y = bottom - 2
    return points, radii, under_x, outer_pad_y, label_y


def test_drawn_coil_geometry(drawn_coil):
    bars = peec.read_coil(drawn_coil)
    points, radii, under_x, outer_pad_y, label_y = drawn_centre_line()
    assert len(bars) == len(points) - 1 + 4

    # Spiral from P's label to the inner via array's centre
    spiral = [(points[0][0], label_y)] + points[1:-1] + [(under_x, points[-1][1])]
    for bar, start, end in zip(bars, spiral, spiral[1:]):
        assert bar.start == pytest.approx((*start, Z_TOPMETAL2), abs=0.01)
        assert bar.end == pytest.approx((*end, Z_TOPMETAL2), abs=0.01)

    # Down, under the turns, up, and out to N
    rise = Z_TOPMETAL2 - Z_TOPMETAL1
    tail = bars[len(points) - 1:]
    assert tail[0].start == pytest.approx((under_x, -radii[-1], Z_TOPMETAL2), abs=0.01)
    assert tail[1].start == pytest.approx((under_x, -radii[-1], Z_TOPMETAL1), abs=0.01)
    assert tail[1].end == pytest.approx((under_x, outer_pad_y, Z_TOPMETAL1), abs=0.01)
    assert tail[3].end == pytest.approx((under_x, label_y, Z_TOPMETAL2), abs=0.01)

    drawn = sum(math.dist(a, b) for a, b in zip(spiral, spiral[1:]))
    drawn += (-radii[-1] - outer_pad_y) + (outer_pad_y - label_y) + 2 * rise
    assert sum(bar.length for bar in bars) == pytest.approx(drawn, abs=0.05)


def test_drawn_coil_inductance(drawn_coil):
    inductance = peec.coil_inductance_nh(drawn_coil)
    assert math.isfinite(inductance)
    assert 1.0 < inductance < 3.0
    # The sum settles with the filament count
    assert peec.coil_inductance_nh(drawn_coil, filaments=16) == pytest.approx(inductance, rel=0.002)


def test_command_line(drawn_coil):
    result = subprocess.run([sys.executable, "-m", "ilona.peec", str(drawn_coil), "--filaments", "4"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert {"l_drawn_nh", "bars", "filaments", "length_um"} <= set(found)
    assert int(found["bars"]) == 34 and int(found["filaments"]) == 4
    assert 1.0 < float(found["l_drawn_nh"]) < 3.0


# IMPEDANCE

RHO_TOPMETAL2 = 0.011 * 3.0  # ohm um
RHO_TOPMETAL1 = 0.018 * 2.0
MU0_H_PER_M = 4e-7 * math.pi


def top2_bar(start, end, width=15.0, thickness=3.0):
    return Bar((*start, Z_TOPMETAL2), (*end, Z_TOPMETAL2), width, thickness)


def inductance_and_resistance(impedance, freq_hz):
    return impedance.imag / (2 * math.pi * freq_hz) * 1e9, impedance.real


def skin_frequency_hz(rho_ohm_um, depth_um):
    return rho_ohm_um * 1e-6 / (math.pi * MU0_H_PER_M * (depth_um * 1e-6) ** 2)


def reversed_bars(bars):
    return [Bar(bar.end, bar.start, bar.width, bar.thickness, bar.end_cut, bar.start_cut) for bar in reversed(bars)]


def cut_into_pieces(bars, pieces):
    found = []
    for bar in bars:
        start, end = np.array(bar.start), np.array(bar.end)
        points = [tuple(start + (end - start) * k / pieces) for k in range(pieces + 1)]
        for k in range(pieces):
            found.append(Bar(points[k], points[k + 1], bar.width, bar.thickness,
                             bar.start_cut if k == 0 else 0.0, bar.end_cut if k == pieces - 1 else 0.0))
    return found


def test_rectangle_mean_distance_in_both_directions():
    nodes, weights = np.polynomial.legendre.leggauss(40)

    def brute(width, thickness, dx, dy):
        x, y = np.meshgrid((nodes + 1) / 2 * width, (nodes + 1) / 2 * thickness, indexing="ij")
        weight = np.outer(weights, weights).ravel() / 4
        x, y = x.ravel(), y.ravel()
        distance = np.hypot(x[:, None] - x[None, :] - dx, y[:, None] - y[None, :] - dy)
        return math.exp(np.sum(weight[:, None] * weight[None, :] * np.log(distance)))

    # The quadrature reaches 1e-5 where the rectangles share an edge
    for dx, dy in ((1.875, 1.5), (0.0, 1.5), (5.0, -3.0)):
        assert peec.rectangle_gmd(1.875, 1.5, dx, dy) == pytest.approx(brute(1.875, 1.5, dx, dy), rel=1e-5)
    assert peec.rectangle_gmd(2.0, 1.0, 3.0, 0.0) == pytest.approx(peec.side_by_side_gmd(2.0, 1.0, 3.0), rel=1e-12)


def test_resistivity_by_layer_and_temperature():
    top2, top1 = top2_bar((0, 0), (100, 0)), Bar((0, 0, Z_TOPMETAL1), (100, 0, Z_TOPMETAL1), 15.0, 2.0)
    assert peec.resistivity_ohm_um(top2) == pytest.approx(RHO_TOPMETAL2, rel=1e-12)
    assert peec.resistivity_ohm_um(top1) == pytest.approx(RHO_TOPMETAL1, rel=1e-12)
    assert peec.resistivity_ohm_um(top2, 85.0) == pytest.approx(RHO_TOPMETAL2 * (1 + 3800e-6 * 58), rel=1e-12)
    assert peec.resistivity_ohm_um(top1, -40.0) == pytest.approx(RHO_TOPMETAL1 * (1 - 3700e-6 * 67), rel=1e-12)
    hot = peec.impedance_ohm([top2], 1e3, temp_c=85.0).real
    assert hot == pytest.approx(RHO_TOPMETAL2 * (1 + 3800e-6 * 58) * 100 / 45, rel=1e-6)


# LOW FREQUENCY
# At 1 kHz the solve must give the DC network: each bar's filaments share its current as their
# conductances. In a straight bar that is the even spread, so the solve gives the uniform-current
# sum and rho l / (w t). A mitred end makes the inner filaments shorter, which pulls current
# inward by an amount in (w / l)^2, under 0.1% for arms of 13 widths.

L_SHAPE = [(0.0, 0.0), (200.0, 0.0), (200.0, 200.0)]
DC_MISSES = {
    "coil": "At DC the current leans toward the short inner filaments of the coil's mitred bars, most "
            "of all along the inner turn and in the two 5.8 um bars at the ends of the spiral, which "
            "puts L 0.8% under the uniform sum and R 0.4% under the square count.",
}


def centre_line_ohm(bars):
    return sum(peec.resistivity_ohm_um(bar) * bar.length / (bar.width * bar.thickness)
               for bar in bars if not peec.is_via(bar))


def low_frequency_case(name, request):
    if name == "straight bar":
        return [top2_bar((0, 0), (200, 0))]
    if name == "mitred bend":
        return peec.polyline_bars(L_SHAPE, 15.0, 3.0, Z_TOPMETAL2)
    return peec.read_coil(request.getfixturevalue("drawn_coil"))


@pytest.mark.parametrize("name", ["straight bar", "mitred bend",
                                  pytest.param("coil", marks=pytest.mark.xfail(strict=True, reason=DC_MISSES["coil"]))])
def test_low_frequency_gives_uniform_sum(name, request):
    bars = low_frequency_case(name, request)
    inductance, resistance = inductance_and_resistance(peec.impedance_ohm(bars, 1e3), 1e3)
    assert inductance == pytest.approx(peec.inductance_nh(bars, 8), rel=1e-3)
    assert resistance == pytest.approx(centre_line_ohm(bars), rel=1e-3)


@pytest.mark.parametrize("name", ["straight bar", "mitred bend", "coil"])
def test_low_frequency_gives_dc_network(name, request):
    bars = low_frequency_case(name, request)
    network = peec.Network(bars)
    inductance, resistance = inductance_and_resistance(network.impedance_ohm(1e3), 1e3)
    l_dc, r_dc = network.dc()
    assert inductance == pytest.approx(l_dc, rel=1e-4)
    assert resistance == pytest.approx(r_dc, rel=1e-4)
    # Within 1.5% of the uniform sum and 1% of the square count even for the coil
    assert inductance == pytest.approx(peec.inductance_nh(bars, 8), rel=0.015)
    assert resistance == pytest.approx(centre_line_ohm(bars), rel=0.01)


def test_mitred_arms_against_fan_resistance():
    # With a 90 degree mitre at one end, an arm's filaments run l + y for y across the width, so
    # in parallel they give rho / (t ln((l + w/2) / (l - w/2))).
    arm, width = 100.0, 15.0
    bars = peec.polyline_bars([(0, 0), (arm, 0), (arm, arm)], width, 3.0, Z_TOPMETAL2)
    fan = 2 * RHO_TOPMETAL2 / (3.0 * math.log((arm + width / 2) / (arm - width / 2)))
    resistance = peec.impedance_ohm(bars, 1e3).real
    assert resistance == pytest.approx(fan, rel=1e-3)
    assert resistance < 0.999 * centre_line_ohm(bars)


def test_ring_against_annulus():
    # A 64-sided ring's mitred bars give every filament a length in proportion to its radius,
    # as in an annulus, 2 pi rho / (t ln(r2 / r1)), times n tan(pi / n) / pi for the polygon.
    apothem, width, sides = 50.0, 15.0, 64
    corner = apothem / math.cos(math.pi / sides)
    points = [(corner * math.cos(2 * math.pi * k / sides), corner * math.sin(2 * math.pi * k / sides))
              for k in range(sides)]
    bars = peec.polyline_bars(points, width, 3.0, Z_TOPMETAL2, closed=True)
    annulus = 2 * math.pi * RHO_TOPMETAL2 / (3.0 * math.log((apothem + width / 2) / (apothem - width / 2)))
    expected = annulus * sides * math.tan(math.pi / sides) / math.pi
    assert peec.impedance_ohm(bars, 1e3, thickness_filaments=1).real == pytest.approx(expected, rel=1e-3)


# SKIN EFFECT
# A long 3 um square TopMetal2 bar. Once the skin depth delta is far under the side a, the
# current follows the surface charge of the bar held at one potential. The DC section's own mean
# distance is 0.447 a and that of the surface current is the square's logarithmic capacity,
# Gamma(1/4)^2 a / (4 pi^1.5) = 0.590 a, so the inductance falls by 2 l ln(0.590 / 0.447) in
# 1e-4 nH/um. The skin layer keeps an inductance of R / omega, because a good conductor's
# surface impedance has equal real and imaginary parts. For a round wire the same steps give
# mu0 l / (8 pi), 11% less than for the square.

SQUARE_SIDE_UM = 3.0
SQUARE_LENGTH_UM = 300.0


@pytest.fixture(scope="module")
def square_bar():
    bar = top2_bar((0, 0), (SQUARE_LENGTH_UM, 0), SQUARE_SIDE_UM, SQUARE_SIDE_UM)
    return peec.Network([bar], width_filaments=24, thickness_filaments=24)


def test_square_bar_rises_and_falls_with_frequency():
    bar = top2_bar((0, 0), (SQUARE_LENGTH_UM, 0), SQUARE_SIDE_UM, SQUARE_SIDE_UM)
    network = peec.Network([bar], width_filaments=8, thickness_filaments=8)
    frequencies = [1e3, 1e8, 1e9, 2.4e9, 1e10, 3e10, 1e11]
    found = [inductance_and_resistance(network.impedance_ohm(f), f) for f in frequencies]
    inductances, resistances = zip(*found)
    assert all(b < a for a, b in zip(inductances, inductances[1:]))
    assert all(b > a for a, b in zip(resistances, resistances[1:]))


def test_square_bar_skin_resistance(square_bar):
    # The skin layer around the perimeter, with the corners counted once, is 4 delta (a - delta)
    # in area. The square's current crowds into its corners, which puts the solve above that.
    side, depth = SQUARE_SIDE_UM, SQUARE_SIDE_UM / 12
    frequency = skin_frequency_hz(RHO_TOPMETAL2, depth)
    _, r_dc = square_bar.dc()
    ratio = square_bar.impedance_ohm(frequency).real / r_dc
    estimate = side * side / (4 * depth * (side - depth))
    assert estimate < ratio < 1.25 * estimate


def test_square_bar_internal_inductance(square_bar):
    side, depth = SQUARE_SIDE_UM, SQUARE_SIDE_UM / 12
    frequency = skin_frequency_hz(RHO_TOPMETAL2, depth)
    l_dc, _ = square_bar.dc()
    impedance = square_bar.impedance_ohm(frequency)
    l_ac, r_ac = inductance_and_resistance(impedance, frequency)
    fall = l_dc - (l_ac - r_ac / (2 * math.pi * frequency) * 1e9)
    capacity = math.gamma(0.25) ** 2 / (4 * math.pi ** 1.5) * side
    own = peec.side_by_side_gmd(side, side, 0.0)
    assert fall == pytest.approx(2e-4 * SQUARE_LENGTH_UM * math.log(capacity / own), rel=0.03)
    assert fall == pytest.approx(MU0_NH_PER_UM * SQUARE_LENGTH_UM / (8 * math.pi), rel=0.15)


# PROXIMITY

def test_hairpin_crowds_to_facing_edges():
    bars = [top2_bar((0, 0), (200, 0)), top2_bar((200, 20), (0, 20))]
    network = peec.Network(bars)
    impedance, currents = network.solve(2.4e9)
    l_ac, r_ac = inductance_and_resistance(impedance, 2.4e9)
    l_dc, r_dc = network.dc()
    assert l_ac < 0.95 * l_dc
    assert r_ac > 1.2 * r_dc

    filaments = network.filaments
    across = (filaments.starts[:, 1] + filaments.ends[:, 1]) / 2
    for bar, other_y in ((0, 20.0), (1, 0.0)):
        mine = filaments.owners == bar
        y, current = across[mine], currents[mine]
        centre = np.mean(y)
        toward = np.sign(other_y - centre)
        assert np.sum(current) == pytest.approx(1.0, abs=1e-9)
        assert toward * (np.sum(y * current.real) - centre) > 0.5
        near = np.abs(current[y == (np.max(y) if toward > 0 else np.min(y))]).sum()
        far = np.abs(current[y == (np.min(y) if toward > 0 else np.max(y))]).sum()
        assert near > 1.5 * far


# PIECES

@pytest.mark.parametrize("pieces", [2, 3])
def test_node_planes_in_straight_bars_change_nothing(pieces):
    for bars in ([top2_bar((0, 0), (200, 0))], [top2_bar((0, 0), (200, 0)), top2_bar((200, 20), (0, 20))]):
        whole = peec.impedance_ohm(bars, 2.4e9)
        cut = peec.impedance_ohm(cut_into_pieces(bars, pieces), 2.4e9)
        assert cut.imag == pytest.approx(whole.imag, rel=1e-3)
        assert cut.real == pytest.approx(whole.real, rel=1e-3)


def test_node_planes_in_mitred_bars_lower_the_inductance():
    # Halves of a regular octagon's side are mirror images, so a plane at the middle moves no
    # current. Quarters are not, and the current crosses to the short inner filaments for free.
    radius = 90.0
    points = [(radius * math.cos(math.pi / 8 + k * math.pi / 4), radius * math.sin(math.pi / 8 + k * math.pi / 4))
              for k in range(8)]
    bars = peec.polyline_bars(points, 15.0, 3.0, Z_TOPMETAL2, closed=True)
    whole = peec.impedance_ohm(bars, 2.4e9).imag
    assert peec.impedance_ohm(cut_into_pieces(bars, 2), 2.4e9).imag == pytest.approx(whole, rel=1e-3)
    assert peec.impedance_ohm(cut_into_pieces(bars, 4), 2.4e9).imag < 0.995 * whole


# THE DRAWN COIL AT 2.4 GHZ

@pytest.fixture(scope="module")
def drawn_network(drawn_coil):
    return peec.Network(peec.read_coil(drawn_coil))


def test_drawn_coil_impedance(drawn_coil, drawn_network):
    l_ac, r_ac = peec.coil_impedance(drawn_coil, 2.4e9)
    assert (l_ac, r_ac) == pytest.approx(inductance_and_resistance(drawn_network.impedance_ohm(2.4e9), 2.4e9),
                                         rel=1e-9)
    l_drawn = peec.coil_inductance_nh(drawn_coil)
    assert 0.90 * l_drawn < l_ac < 0.99 * l_drawn
    _, r_dc = drawn_network.dc()
    assert r_ac > 1.2 * r_dc


def test_drawn_coil_either_way_and_mirrored(drawn_coil, drawn_network, tmp_path):
    expected = drawn_network.impedance_ohm(2.4e9)
    assert peec.impedance_ohm(reversed_bars(drawn_network.bars), 2.4e9) == pytest.approx(expected, rel=1e-6)

    layout = db.Layout()
    layout.read(str(drawn_coil))
    layout.top_cell().transform(db.DTrans(db.DTrans.M90))
    mirrored = tmp_path / "mirrored.gds"
    layout.write(str(mirrored))
    assert peec.impedance_ohm(peec.read_coil(mirrored), 2.4e9) == pytest.approx(expected, rel=1e-6)


def test_drawn_coil_filament_counts_settle(drawn_network):
    # The defaults against 16 by 3
    l_default, _ = inductance_and_resistance(drawn_network.impedance_ohm(2.4e9), 2.4e9)
    fine = peec.Network(drawn_network.bars, width_filaments=16, thickness_filaments=3)
    l_fine, _ = inductance_and_resistance(fine.impedance_ohm(2.4e9), 2.4e9)
    assert l_default == pytest.approx(l_fine, rel=0.003)


def test_impedance_command_line(drawn_coil):
    result = subprocess.run([sys.executable, "-m", "ilona.peec", str(drawn_coil), "--freq-ghz", "2.2"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["freq_ghz"]) == 2.2 and int(found["filaments"]) == 8
    assert 0.9 < float(found["l_ac_nh"]) / float(found["l_drawn_nh"]) < 0.99
    assert float(found["r_ac_ohm"]) > float(found["r_dc_ohm"]) > 0


# BROKEN INPUT

def test_missing_file(tmp_path):
    with pytest.raises(PeecError, match="no such file"):
        peec.read_coil(tmp_path / "missing.gds")


def test_file_that_is_not_gds(tmp_path):
    path = tmp_path / "coil.gds"
    path.write_text("this is not a stream file\n")
    with pytest.raises(PeecError, match="not a readable GDS"):
        peec.read_coil(path)


def test_layout_without_cell(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    with pytest.raises(PeecError, match="no cell"):
        peec.read_coil(path)


def test_no_p_label(tmp_path):
    path = write_case(tmp_path / "u.gds", traces=[(peec.TOPMETAL2, U_TRACE, 10.0)], labels=[("N", 60.0, 1.0)])
    with pytest.raises(PeecError, match="no label P"):
        peec.read_coil(path)


def test_polygon_that_is_no_ribbon(tmp_path):
    path = tmp_path / "bad.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    # An L whose arms are 10 and 14 um wide
    outline = [(0, 0), (10, 0), (10, 86), (60, 86), (60, 100), (0, 100)]
    cell.shapes(layout.layer(*peec.TOPMETAL2)).insert(db.DPolygon([db.DPoint(*p) for p in outline]))
    for text, x, y in (("P", 5.0, 1.0), ("N", 59.0, 93.0)):
        cell.shapes(layout.layer(*peec.TOPMETAL2_LABEL)).insert(db.DText(text, x, y))
    layout.write(str(path))
    with pytest.raises(PeecError, match="not a ribbon"):
        peec.read_coil(path)


def test_trace_that_leads_nowhere(tmp_path):
    path = write_case(tmp_path / "u.gds", traces=[(peec.TOPMETAL2, U_TRACE, 10.0)],
                      boxes=[(peec.TOPMETAL2, 200.0, 0.0, 210.0, 50.0)],
                      labels=[("P", 0.0, 1.0), ("N", 205.0, 1.0)])
    with pytest.raises(PeecError, match="leads nowhere"):
        peec.read_coil(path)


def test_command_line_error(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ilona.peec", str(tmp_path / "missing.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "no such file" in result.stderr


# MEASURED SQUARE SPIRALS
# The table gives no metal thickness, so 1 um is taken. The sum leaves out the leads and pads
# that the measurements include.

MEASURED_BOUND_PCT = 10.0
MEASURED_THICKNESS_UM = 1.0
EXPECTED_MISSES = {
    9: "The row as read (2.90 nH) is 26% under the sum, and the closed-form expressions in "
       "ilona.spiral miss it by the same amount, so the row itself is taken for misread.",
}


def read_spirals():
    with open(FIXTURE, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


SPIRALS = read_spirals()


def spiral_error_pct(row):
    bars = peec.square_spiral(float(row["n"]), float(row["d_out_um"]), float(row["w_um"]), float(row["s_um"]),
                              MEASURED_THICKNESS_UM)
    measured = float(row["l_meas_nh"])
    return 100 * (measured - peec.inductance_nh(bars, 8)) / measured


def spiral_cases():
    cases = []
    for row in SPIRALS:
        number = int(row["inductor"])
        marks = ([pytest.mark.xfail(strict=True, reason=EXPECTED_MISSES[number])]
                 if number in EXPECTED_MISSES else [])
        cases.append(pytest.param(row, id=f"inductor{number}", marks=marks))
    return cases


@pytest.mark.parametrize("row", spiral_cases())
def test_measured_spiral(row):
    assert abs(spiral_error_pct(row)) <= MEASURED_BOUND_PCT


def test_measured_spread():
    errors = {int(row["inductor"]): spiral_error_pct(row) for row in SPIRALS}
    print()
    for number, error in errors.items():
        print(f"inductor {number:2d}: {error:+6.2f}%")
    values = np.array(list(errors.values()))
    print(f"mean {values.mean():+.2f}%, mean absolute {np.abs(values).mean():.2f}%, "
          f"largest absolute {np.abs(values).max():.2f}%")
    assert len(errors) == 15
    assert sum(abs(value) <= MEASURED_BOUND_PCT for value in values) >= 12


@pytest.mark.parametrize("frequency", [0.0, -2.4e9, math.nan, math.inf, "abc", None])
def test_impedance_refuses_bad_frequency(frequency):
    with pytest.raises(PeecError, match="frequency"):
        peec.impedance_ohm([top2_bar((0, 0), (100, 0))], frequency)


@pytest.mark.parametrize("counts", [(0, 2), (8, 0), (1.5, 2), ("x", 2), (8, -1)])
def test_impedance_refuses_bad_filament_counts(counts):
    with pytest.raises(PeecError, match="filaments"):
        peec.impedance_ohm([top2_bar((0, 0), (100, 0))], 2.4e9, width_filaments=counts[0],
                           thickness_filaments=counts[1])


def test_impedance_refuses_unknown_metal_and_temperature():
    with pytest.raises(PeecError, match="neither top metal"):
        peec.impedance_ohm([top2_bar((0, 0), (100, 0), thickness=1.0)], 2.4e9)
    with pytest.raises(PeecError, match="temperature"):
        peec.impedance_ohm([top2_bar((0, 0), (100, 0))], 2.4e9, temp_c="warm")


@pytest.mark.parametrize("arguments", [["--freq-ghz", "abc"], ["--freq-ghz", "0"], ["--freq-ghz", "-1"],
                                       ["--freq-ghz", "nan"], ["--filaments", "0"],
                                       ["--thickness-filaments", "0"], ["--filaments", "2.5"]])
def test_impedance_command_line_errors(drawn_coil, arguments):
    result = subprocess.run([sys.executable, "-m", "ilona.peec", str(drawn_coil), *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("peec: ")
