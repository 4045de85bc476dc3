"""Draws the tank coil, an octagonal TopMetal2 spiral with a TopMetal1 underpass, into one GDS cell."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GEOMETRY (um)
TURNS = 3
D_OUT = 222.2        # across flats, outer edge of the outer turn
WIDTH = 15.0
SPACE = 5.0          # TM2.bR wants 5 um beside lines wider than 5 um over 50 um of run
MARKER_MARGIN = 30.0  # IND marker beyond the outer turn, as the kit's own inductors draw it
LEAD_GAP = 5.0       # N lead's via pad below the outer turn
LEAD_OUT = 3.0       # leads and labels beyond the marker, where the kit's deck joins them to TopMetal2

# TopVia2 array: 0.9 um cuts at 1.06 um, 0.5 um inside both metals (TV2.a, TV2.b, TV2.c, TV2.d)
VIA = 0.9
VIA_SPACE = 1.06
VIA_ENCLOSURE = 0.5

GRID = 0.005  # um; off-grid and angle checks want every vertex on 5 nm and every edge at 45 degrees

LAYERS = {
    "topmetal2": (134, 0), "topmetal2_pin": (134, 2), "topmetal2_label": (134, 25),
    "topmetal1": (126, 0), "topvia2": (133, 0),
    "ind": (27, 0), "ind_pin": (27, 2), "ind_text": (27, 25), "text": (63, 0),
    "pwell_block": (46, 21),
}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]


class CoilError(ValueError):
    """A geometry that can't be drawn as asked."""


def snap(value):
    return round(value / GRID) * GRID


# EDGE LINES
# A line is (a, b, c) with a x + b y = c and (a, b) one of (1, 0), (0, 1), (1, 1), (1, -1). Each
# edge line has c on the grid, so an edge line of one direction meets an axis-parallel one on the
# grid; a diagonal trace comes out up to 3.5 nm narrower or wider than WIDTH.

def line_through(point, direction):
    dx, dy = direction
    a, b = (dy, -dx) if dx * dy == 0 else (1, -1) if dx * dy > 0 else (1, 1)
    a, b = (abs(a), abs(b)) if a == 0 or b == 0 else (a, b)
    return a, b, a * point[0] + b * point[1]


def offset(line, direction, distance):
    """The line moved by distance to the left of direction, rounded toward the centre line so that
    a trace is never drawn wider than asked."""
    a, b, c = line
    dx, dy = direction
    left = (-dy, dx)
    norm = math.hypot(a, b)
    side = 1 if a * left[0] + b * left[1] > 0 else -1
    shift = math.floor(abs(distance) * norm / GRID + 1e-9) * GRID
    return a, b, snap(c + side * math.copysign(shift, distance))


def meet(first, second):
    a1, b1, c1 = first
    a2, b2, c2 = second
    det = a1 * b2 - a2 * b1
    if abs(det) < 1e-12:
        raise CoilError("two consecutive segments are parallel")
    return snap((c1 * b2 - c2 * b1) / det), snap((a1 * c2 - a2 * c1) / det)


def unit(start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = math.hypot(dx, dy)
    if length <= 0:
        raise CoilError(f"zero-length segment at {start}")
    dx, dy = dx / length, dy / length
    if min(abs(dx), abs(dy)) > 1e-9 and abs(abs(dx) - abs(dy)) > 1e-9:
        raise CoilError(f"segment {start} to {end} is not at a multiple of 45 degrees")
    return round(dx, 12), round(dy, 12)


def ribbon(points, width):
    """The outline of a trace of width along points, mitred at every bend and square at both ends."""
    directions = [unit(a, b) for a, b in zip(points, points[1:])]
    centres = [line_through(a, d) for a, d in zip(points, directions)]
    lefts = [offset(line, d, width / 2) for line, d in zip(centres, directions)]
    rights = [offset(line, d, -width / 2) for line, d in zip(centres, directions)]
    start_cap = line_through(points[0], (-directions[0][1], directions[0][0]))
    end_cap = line_through(points[-1], (-directions[-1][1], directions[-1][0]))

    left = [meet(start_cap, lefts[0])] + [meet(a, b) for a, b in zip(lefts, lefts[1:])] + [meet(lefts[-1], end_cap)]
    right = [meet(start_cap, rights[0])] + [meet(a, b) for a, b in zip(rights, rights[1:])] + [meet(rights[-1], end_cap)]
    return left + right[::-1]


# SPIRAL

def octagon_corners(radius, diagonal=None):
    """Corners of an octagon whose flats lie at radius and whose diagonals lie at x + y = diagonal,
    counter-clockwise from the bottom side's right end."""
    side = snap((snap(radius * math.sqrt(2)) if diagonal is None else diagonal) - radius)
    return [(side, -radius), (radius, -side), (radius, side), (side, radius),
            (-side, radius), (-radius, side), (-radius, -side), (-side, -radius)]


def centre_line(turns, d_out, width, space, lead_bottom):
    """Port P's lead, then every turn counter-clockwise, each stepping inward on the bottom side."""
    pitch = width + space
    mitre = width / 2 * math.tan(math.pi / 8)
    outer = snap(d_out / 2 - width / 2)
    radii = [snap(outer - k * pitch) for k in range(turns)]
    # Diagonal turns step in by pitch sqrt 2 rounded up to the grid, so no gap comes out under space
    diagonal_step = math.ceil(pitch * math.sqrt(2) / GRID - 1e-9) * GRID
    diagonals = [snap(snap(radii[0] * math.sqrt(2)) - k * diagonal_step) for k in range(turns)]
    sides = [octagon_corners(radius, diagonal)[0][0] for radius, diagonal in zip(radii, diagonals)]

    # Each step inward is a diagonal beside the one before it, a pitch apart, so each inner step
    # lies pitch (sqrt 2 - 1) further left. The first step sits between port P's lead on its right
    # and, on its left, the room that the inner end's via pad needs.
    step = pitch * (math.sqrt(2) - 1) + 0.5
    lead_offset = width * (1 + 1 / math.sqrt(2)) + space * math.sqrt(2) + 0.5
    end_offset = -(turns - 2) * step + pitch - width / math.sqrt(2) - width / 2 - space * math.sqrt(2) - 0.5
    lowest = -sides[-1] - mitre + width + 0.5 - end_offset
    highest = min(sides[0] + mitre - 0.5 - width / 2 - lead_offset,
                  sides[1] - 2 * mitre - 0.5 - pitch)
    if lowest > highest:
        raise CoilError(f"{turns} turns of {width:g} um at {space:g} um leave no room for the leads "
                        f"and steps on the bottom side of a {d_out:g} um spiral")
    first_jog = snap((lowest + highest) / 2)
    jogs = [snap(first_jog - k * step) for k in range(turns - 1)]
    lead_x = snap(first_jog + lead_offset)
    end_x = snap(first_jog + end_offset)

    points = [(lead_x, lead_bottom), (lead_x, -radii[0])]
    for k, radius in enumerate(radii):
        points += octagon_corners(radius, diagonals[k])
        if k + 1 < turns:
            points += [(jogs[k], -radius), (snap(jogs[k] + pitch), -radii[k + 1])]
    points.append((end_x, -radii[-1]))
    return points, radii, lead_x, end_x


def via_array(cell, layer, box):
    """TopVia2 cuts, centred in box, VIA_ENCLOSURE inside it."""
    inner = box.enlarged(-VIA_ENCLOSURE, -VIA_ENCLOSURE)
    count_x = int((inner.width() + VIA_SPACE) // (VIA + VIA_SPACE))
    count_y = int((inner.height() + VIA_SPACE) // (VIA + VIA_SPACE))
    span_x = count_x * VIA + (count_x - 1) * VIA_SPACE
    span_y = count_y * VIA + (count_y - 1) * VIA_SPACE
    x0 = snap(inner.left + (inner.width() - span_x) / 2)
    y0 = snap(inner.bottom + (inner.height() - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = snap(x0 + i * (VIA + VIA_SPACE))
            y = snap(y0 + j * (VIA + VIA_SPACE))
            cell.shapes(layer).insert(db.DBox(x, y, x + VIA, y + VIA))
    return count_x * count_y


def marker(across):
    corners = octagon_corners(across / 2)
    return db.DPolygon([db.DPoint(*point) for point in corners])


def draw(turns=TURNS, d_out=D_OUT, width=WIDTH, space=SPACE):
    if int(turns) != turns or turns < 2:
        raise CoilError(f"turns must be a whole number from 2, got {turns}")
    if min(d_out, width, space) <= 0:
        raise CoilError("d_out, width and space must be above zero")
    turns = int(turns)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ilona_coil")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    marker_across = snap(d_out + 2 * MARKER_MARGIN)
    bottom = -marker_across / 2
    points, radii, lead_x, end_x = centre_line(turns, d_out, width, space, bottom - LEAD_OUT)
    spiral = db.DPolygon([db.DPoint(*point) for point in ribbon(points, width)])
    cell.shapes(layer["topmetal2"]).insert(spiral)

    # UNDERPASS AND PORT N
    # The inner end's last width of trace lands on the underpass, which runs straight down under
    # every turn to a pad below the outer one, where port N's lead comes up.
    under_x = snap(end_x - width / 2)
    inner_pad = db.DBox(under_x - width / 2, -radii[-1] - width / 2, under_x + width / 2, -radii[-1] + width / 2)
    outer_top = snap(-radii[0] - width / 2 - LEAD_GAP)
    outer_pad = db.DBox(under_x - width / 2, outer_top - width, under_x + width / 2, outer_top)
    if not outer_pad.bottom >= bottom + width / 2:
        raise CoilError("port N's lead leaves no room below its via pad")
    if not lead_x - width / 2 - (under_x + width / 2) >= space:
        raise CoilError("the two leads are closer than the spacing")
    cell.shapes(layer["topmetal1"]).insert(db.DBox(inner_pad.left, outer_pad.bottom, inner_pad.right, inner_pad.top))
    cell.shapes(layer["topmetal2"]).insert(db.DBox(outer_pad.left, bottom - LEAD_OUT, outer_pad.right, outer_pad.top))
    cuts = via_array(cell, layer["topvia2"], inner_pad) + via_array(cell, layer["topvia2"], outer_pad)

    # MARKERS
    # IND with the device name and a pin at each lead's end on the marker's edge is how the kit's
    # LVS deck finds an inductor2; inside it the deck waives TM2.bR and the fill is blocked.
    outline = marker(marker_across)
    for name in ("ind", "pwell_block"):
        cell.shapes(layer[name]).insert(outline)
    for number in NOFILL:
        cell.shapes(layout.layer(*number)).insert(outline)
    cell.shapes(layer["text"]).insert(db.DText("inductor2", 0, 0))

    # PORTS
    # The deck takes the metal inside IND for the device, so the ports are labelled on the leads
    # just outside it, and each IND pin straddles the marker's edge.
    for name, x, deck_name in (("P", lead_x, "LA"), ("N", under_x, "LB")):
        cell.shapes(layer["ind_pin"]).insert(db.DBox(x - width / 2, bottom - 1, x + width / 2, bottom + 1))
        cell.shapes(layer["ind_text"]).insert(db.DText(deck_name, x, bottom))
        cell.shapes(layer["topmetal2_pin"]).insert(db.DBox(x - width / 2, bottom - LEAD_OUT, x + width / 2, bottom - 1))
        cell.shapes(layer["topmetal2_label"]).insert(db.DText(name, x, bottom - 2))
    return layout, {"turns": turns, "d_out_um": d_out, "w_um": width, "s_um": space,
                    "marker_um": marker_across, "cuts": cuts}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/ilona_coil.py", description=__doc__)
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--turns", type=float, default=TURNS)
    parser.add_argument("--d-out", type=float, default=D_OUT, help="outer diameter across flats, um")
    parser.add_argument("--width", type=float, default=WIDTH)
    parser.add_argument("--space", type=float, default=SPACE)
    arguments = parser.parse_args(argv)
    try:
        layout, figures = draw(arguments.turns, arguments.d_out, arguments.width, arguments.space)
    except CoilError as error:
        print(f"ilona_coil: {error}", file=sys.stderr)
        return 2
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.gds)
    print(" ".join(f"{key}={value:g}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
