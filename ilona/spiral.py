"""Planar spiral inductance, TopMetal2 loss and tank coil sizing for ILONA-Tank.

Inductance follows S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple
accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits,
vol. 34, no. 10, pp. 1419-1424, Oct. 1999, with the coefficient tables given there for the
modified Wheeler, current-sheet and monomial expressions. Lengths are in um and L in nH.
"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass

MU0 = 4e-7 * math.pi  # H/m

SHAPES = ("square", "hexagonal", "octagonal", "circular")
EXPRESSIONS = ("wheeler", "current_sheet", "monomial")

# MOHAN ET AL. COEFFICIENTS
WHEELER = {  # K1, K2
    "square": (2.34, 2.75),
    "hexagonal": (2.33, 3.82),
    "octagonal": (2.25, 3.55),
}
CURRENT_SHEET = {  # c1, c2, c3, c4
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagonal": (1.09, 2.23, 0.00, 0.17),
    "octagonal": (1.07, 2.29, 0.00, 0.19),
    "circular": (1.00, 2.46, 0.00, 0.20),
}
# The hexagonal w exponent is -0.174. Some reprints of the table show -0.147, which does not
# give the ratio beta a3 a4 / (a1 a2 a5) of 529.3 that they print for the same shape.
MONOMIAL = {  # beta, d_out, w, d_avg, n, s exponents
    "square": (1.62e-3, -1.21, -0.147, 2.40, 1.78, -0.030),
    "hexagonal": (1.28e-3, -1.24, -0.174, 2.47, 1.77, -0.049),
    "octagonal": (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049),
}

# Perimeter over diameter, with d taken across flats
PERIMETER_RATIO = {
    "square": 4.0,
    "hexagonal": 6.0 * math.tan(math.pi / 6.0),
    "octagonal": 8.0 * math.tan(math.pi / 8.0),
    "circular": math.pi,
}

D_IN_TOLERANCE_UM = 0.5
ABSOLUTE_ZERO_C = -273.15

# The expressions are quasi-static and the loss model is for RF, so a frequency outside this range
# is taken for a slip of units (Hz given as GHz, or the reverse) and rejected.
FREQUENCY_RANGE_HZ = (1e6, 1e12)


class SpiralError(ValueError):
    """Geometry, shape or option that the calculator cannot evaluate."""


def _number(name, value):
    if value is None:
        raise SpiralError(f"{name} is missing")
    if isinstance(value, bool):
        raise SpiralError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpiralError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise SpiralError(f"{name} must be finite, got {value}")
    return value


def positive(name, value):
    value = _number(name, value)
    if value <= 0.0:
        raise SpiralError(f"{name} must be above zero, got {value:g}")
    return value


def frequency(value):
    value = _number("frequency", value)
    low, high = FREQUENCY_RANGE_HZ
    if not low <= value <= high:
        raise SpiralError(f"frequency must lie between 1 MHz and 1 THz, got {value:g} Hz")
    return value


def temperature(value):
    value = _number("temperature", value)
    if value < ABSOLUTE_ZERO_C:
        raise SpiralError(f"temperature {value:g} C is below absolute zero")
    return value


# Huge but finite input (n = 1e150 turns, say) can overflow a figure to inf or raise
# OverflowError deep in a power, so every figure is checked on the way out.
def figure(name):
    def wrap(function):
        @functools.wraps(function)
        def checked(*args, **kwargs):
            try:
                value = function(*args, **kwargs)
            except OverflowError:
                value = math.inf
            if not math.isfinite(value):
                raise SpiralError(f"{name} overflows for this input")
            return value
        return checked
    return wrap


def check_shape(shape):
    if shape is None:
        raise SpiralError("shape is missing")
    name = str(shape).strip().lower()
    if name not in SHAPES:
        raise SpiralError(f"unknown shape {shape!r}, expected one of {', '.join(SHAPES)}")
    return name


# GEOMETRY

@dataclass(frozen=True)
class Spiral:
    shape: str
    n: float
    d_out: float
    w: float
    s: float

    def __post_init__(self):
        object.__setattr__(self, "shape", check_shape(self.shape))
        for name in ("n", "d_out", "w", "s"):
            object.__setattr__(self, name, positive(name, getattr(self, name)))
        if self.n < 1.0:
            raise SpiralError(f"n must be at least 1 turn, got {self.n:g}")
        if self.d_in < 0.0:
            raise SpiralError(
                f"d_in = {self.d_in:g} um is negative: {self.n:g} turns of w = {self.w:g} um "
                f"and s = {self.s:g} um do not fit in d_out = {self.d_out:g} um")
        if not self.d_in < self.d_out:
            raise SpiralError(f"d_out = {self.d_out:g} um is out of range for w and s")

    # Every turn adds 2w and every gap between turns adds 2s, so n turns have n - 1 gaps.
    # This is the form that reproduces the published errors of the measured square spirals.
    @property
    def d_in(self):
        return self.d_out - 2.0 * self.n * self.w - 2.0 * (self.n - 1.0) * self.s

    @property
    def d_avg(self):
        return 0.5 * (self.d_out + self.d_in)

    @property
    def fill_ratio(self):
        return (self.d_out - self.d_in) / (self.d_out + self.d_in)

    # Length is n turns at the perimeter of the mean diameter, which is 8 tan(pi/8) d_avg
    # (3.314 d_avg) for an octagon measured across flats. Leads and the underpass are left out.
    @property
    def length(self):
        return self.n * PERIMETER_RATIO[self.shape] * self.d_avg


def make_spiral(shape, n, d_out, w, s, d_in=None):
    """Build a Spiral and, when d_in is given, check it against the other four figures."""
    spiral = Spiral(shape, n, d_out, w, s)
    if d_in is not None:
        given = _number("d_in", d_in)
        if given < 0.0:
            raise SpiralError(f"d_in must not be negative, got {given:g}")
        if given >= spiral.d_out:
            raise SpiralError(f"d_in = {given:g} um is not below d_out = {spiral.d_out:g} um")
        if abs(given - spiral.d_in) > D_IN_TOLERANCE_UM:
            raise SpiralError(
                f"d_in = {given:g} um disagrees with n, w, s and d_out, which give "
                f"{spiral.d_in:g} um")
    return spiral


# INDUCTANCE

@figure("L by the modified Wheeler expression")
def wheeler_nh(spiral):
    if spiral.shape not in WHEELER:
        raise SpiralError(f"the modified Wheeler expression has no coefficients for a "
                          f"{spiral.shape} spiral")
    k1, k2 = WHEELER[spiral.shape]
    henry = k1 * MU0 * spiral.n ** 2 * spiral.d_avg * 1e-6 / (1.0 + k2 * spiral.fill_ratio)
    return henry * 1e9


@figure("L by the current-sheet expression")
def current_sheet_nh(spiral):
    c1, c2, c3, c4 = CURRENT_SHEET[spiral.shape]
    rho = spiral.fill_ratio
    shape_term = math.log(c2 / rho) + c3 * rho + c4 * rho ** 2
    henry = MU0 * spiral.n ** 2 * spiral.d_avg * 1e-6 * c1 / 2.0 * shape_term
    return henry * 1e9


@figure("L by the monomial fit")
def monomial_nh(spiral):
    if spiral.shape not in MONOMIAL:
        raise SpiralError(f"the monomial fit has no coefficients for a {spiral.shape} spiral")
    beta, a_out, a_w, a_avg, a_n, a_s = MONOMIAL[spiral.shape]
    return (beta * spiral.d_out ** a_out * spiral.w ** a_w * spiral.d_avg ** a_avg
            * spiral.n ** a_n * spiral.s ** a_s)


EXPRESSION_FUNCTIONS = {
    "wheeler": wheeler_nh,
    "current_sheet": current_sheet_nh,
    "monomial": monomial_nh,
}


def inductance_nh(spiral, expression):
    key = str(expression).strip().lower().replace("-", "_")
    if key not in EXPRESSION_FUNCTIONS:
        raise SpiralError(f"unknown expression {expression!r}, expected one of "
                          f"{', '.join(EXPRESSIONS)}")
    return EXPRESSION_FUNCTIONS[key](spiral)


def inductances_nh(spiral):
    """L by every expression that has coefficients for the shape."""
    found = {"current_sheet": current_sheet_nh(spiral)}
    if spiral.shape in WHEELER:
        found["wheeler"] = wheeler_nh(spiral)
    if spiral.shape in MONOMIAL:
        found["monomial"] = monomial_nh(spiral)
    return {name: found[name] for name in EXPRESSIONS if name in found}


# TOPMETAL2 LOSS

@dataclass(frozen=True)
class Metal:
    sheet_mohm: float = 11.0  # SG13G2 Process Specification, section 2.13
    thickness_um: float = 3.0
    tc_ppm: float = 3800.0
    reference_c: float = 27.0

    def __post_init__(self):
        object.__setattr__(self, "sheet_mohm", positive("sheet resistance", self.sheet_mohm))
        object.__setattr__(self, "thickness_um", positive("metal thickness", self.thickness_um))
        object.__setattr__(self, "tc_ppm", _number("temperature coefficient", self.tc_ppm))
        object.__setattr__(self, "reference_c", temperature(self.reference_c))


TOP_METAL2 = Metal()
TOP_METAL2_SHEET_RANGE_MOHM = (7.5, 14.5)


def temperature_factor(temp_c, tc_ppm=TOP_METAL2.tc_ppm, reference_c=TOP_METAL2.reference_c):
    temp_c = temperature(temp_c)
    factor = 1.0 + tc_ppm * 1e-6 * (temp_c - reference_c)
    if factor <= 0.0:
        raise SpiralError(f"at {temp_c:g} C a TC of {tc_ppm:g} ppm/K from {reference_c:g} C "
                          f"makes the resistivity non-positive")
    return factor


def resistivity(metal=TOP_METAL2, temp_c=27.0):
    """Ohm m, from sheet resistance times thickness."""
    factor = temperature_factor(temp_c, metal.tc_ppm, metal.reference_c)
    return metal.sheet_mohm * 1e-3 * metal.thickness_um * 1e-6 * factor


@figure("skin depth")
def skin_depth_um(freq_hz, metal=TOP_METAL2, temp_c=27.0):
    freq_hz = frequency(freq_hz)
    return math.sqrt(resistivity(metal, temp_c) / (math.pi * freq_hz * MU0)) * 1e6


# Current crowds to one face, so the trace acts as delta (1 - exp(-t/delta)) thick
# (C. P. Yue and S. S. Wong, "Physical modeling of spiral inductors on silicon", IEEE
# Transactions on Electron Devices, vol. 47, no. 3, 2000).
def effective_thickness_um(freq_hz, metal=TOP_METAL2, temp_c=27.0):
    delta = skin_depth_um(freq_hz, metal, temp_c)
    return delta * (1.0 - math.exp(-metal.thickness_um / delta))


@figure("DC resistance")
def dc_resistance(spiral, metal=TOP_METAL2, temp_c=27.0):
    return resistivity(metal, temp_c) * spiral.length / (spiral.w * metal.thickness_um * 1e-6)


@figure("AC resistance")
def ac_resistance(spiral, freq_hz, metal=TOP_METAL2, temp_c=27.0):
    thickness = effective_thickness_um(freq_hz, metal, temp_c)
    return resistivity(metal, temp_c) * spiral.length / (spiral.w * thickness * 1e-6)


@figure("metal Q")
def metal_q(spiral, freq_hz, metal=TOP_METAL2, temp_c=27.0, expression="current_sheet"):
    """Q from metal loss alone. Substrate, via and radiation loss are left out."""
    omega = 2.0 * math.pi * frequency(freq_hz)
    return omega * inductance_nh(spiral, expression) * 1e-9 / ac_resistance(
        spiral, freq_hz, metal, temp_c)


@figure("series R for the design Q")
def series_r_for_q(l_nh, q, freq_hz):
    l_nh = positive("inductance", l_nh)
    q = positive("Q", q)
    omega = 2.0 * math.pi * frequency(freq_hz)
    return omega * l_nh * 1e-9 / q


# OCTAGON SIZING

DESIGN_FREQ_HZ = 2.4e9
DESIGN_Q = 10.0
SIZING_TOLERANCE = 0.01
SIZING_TURNS = (1.5, 2.0, 2.5, 3.0)
SIZING_WIDTHS_UM = tuple(float(width) for width in range(8, 16))
SIZING_SPACINGS_UM = (5.0,)  # wide TopMetal2 turns want 5 um beside them over long runs (TM2.bR)
SIZING_GRID_UM = 0.5
SIZING_MAX_D_OUT_UM = 400.0


@dataclass(frozen=True)
class Sizing:
    spiral: Spiral
    target_nh: float
    freq_hz: float
    design_q: float


def _solve_d_out(target_nh, n, w, s):
    """Continuous d_out at which the current-sheet octagon reaches target_nh, or None."""
    def excess(d_out):
        return current_sheet_nh(Spiral("octagonal", n, d_out, w, s)) - target_nh

    low = 2.0 * n * w + 2.0 * (n - 1.0) * s + SIZING_GRID_UM
    high = SIZING_MAX_D_OUT_UM
    if excess(low) > 0.0 or excess(high) < 0.0:
        return None
    for _ in range(80):
        middle = 0.5 * (low + high)
        if excess(middle) < 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def size_octagon(target_nh=1.8, freq_hz=DESIGN_FREQ_HZ, design_q=DESIGN_Q, metal=TOP_METAL2,
                 spacings=SIZING_SPACINGS_UM):
    """Octagon on the drawing grid within 1% of target_nh (current sheet), best metal Q."""
    target_nh = positive("target inductance", target_nh)
    freq_hz = frequency(freq_hz)
    design_q = positive("design Q", design_q)
    spacings = [positive("spacing", s) for s in spacings]
    if not spacings:
        raise SpiralError("no spacing to size with")

    best = None
    for n in SIZING_TURNS:
        for w in SIZING_WIDTHS_UM:
            for s in spacings:
                d_out = _solve_d_out(target_nh, n, w, s)
                if d_out is None:
                    continue
                snapped = round(d_out / SIZING_GRID_UM) * SIZING_GRID_UM
                spiral = Spiral("octagonal", n, snapped, w, s)
                error = abs(current_sheet_nh(spiral) / target_nh - 1.0)
                if error > SIZING_TOLERANCE:
                    continue
                # Ties go to the smaller coil
                key = (round(metal_q(spiral, freq_hz, metal), 6), -spiral.d_out)
                if best is None or key > best[0]:
                    best = (key, spiral)

    if best is None:
        raise SpiralError(f"no octagon within {SIZING_TOLERANCE:.0%} of {target_nh:g} nH "
                          f"with n {SIZING_TURNS[0]:g} to {SIZING_TURNS[-1]:g}, w "
                          f"{SIZING_WIDTHS_UM[0]:g} to {SIZING_WIDTHS_UM[-1]:g} um and d_out "
                          f"up to {SIZING_MAX_D_OUT_UM:g} um")
    return Sizing(best[1], target_nh, freq_hz, design_q)


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    # One line on stderr and exit code 2, as for every other rejected input
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def _line(name, value):
    if isinstance(value, float):
        value = f"{value:.5g}"
    print(f"{name} = {value}")


def _print_geometry(spiral):
    _line("shape", spiral.shape)
    _line("n", spiral.n)
    _line("d_out_um", spiral.d_out)
    _line("w_um", spiral.w)
    _line("s_um", spiral.s)
    _line("d_in_um", spiral.d_in)
    _line("d_avg_um", spiral.d_avg)
    _line("rho", spiral.fill_ratio)


def _run_inductance(args):
    spiral = make_spiral(args.shape, args.n, args.d_out, args.w, args.s, args.d_in)
    if args.expression == "all":
        values = inductances_nh(spiral)
    else:
        key = args.expression.replace("-", "_")
        values = {key: inductance_nh(spiral, key)}

    _print_geometry(spiral)
    for name, value in values.items():
        _line(f"l_{name}_nh", value)
    if spiral.s > 3.0 * spiral.w:
        _line("note", "s above 3w, outside the range where the current sheet is within 8%")


def _run_size(args):
    freq_hz = frequency(_number("frequency", args.freq_ghz) * 1e9)
    spacings = SIZING_SPACINGS_UM if args.space is None else (args.space,)
    sizing = size_octagon(args.target_nh, freq_hz, args.q, spacings=spacings)
    spiral = sizing.spiral
    coil_r = series_r_for_q(sizing.target_nh, sizing.design_q, freq_hz)
    low, high = TOP_METAL2_SHEET_RANGE_MOHM

    _print_geometry(spiral)
    _line("length_um", spiral.length)
    for name, value in inductances_nh(spiral).items():
        _line(f"l_{name}_nh", value)

    _line("freq_ghz", freq_hz / 1e9)
    _line("sheet_mohm", TOP_METAL2.sheet_mohm)
    _line("thickness_um", TOP_METAL2.thickness_um)
    _line("skin_depth_um", skin_depth_um(freq_hz))
    _line("r_dc_ohm", dc_resistance(spiral))
    _line("r_ac_ohm", ac_resistance(spiral, freq_hz))
    _line("q_metal", metal_q(spiral, freq_hz))
    _line("sheet_range_mohm", f"{low:g} to {high:g}")
    _line("q_metal_min", metal_q(spiral, freq_hz, Metal(sheet_mohm=high)))
    _line("q_metal_max", metal_q(spiral, freq_hz, Metal(sheet_mohm=low)))
    _line("loss_model", "TopMetal2 only, no substrate, via or radiation loss")

    # The tank model takes the design Q because the metal-only Q leaves out substrate loss
    _line("coil_l_nh", sizing.target_nh)
    _line("coil_q", sizing.design_q)
    _line("coil_r_ohm", coil_r)
    _line("coil_tc_ppm", f"{TOP_METAL2.tc_ppm:g}")
    _line("coil_r_m40c_ohm", coil_r * temperature_factor(-40.0))
    _line("coil_r_85c_ohm", coil_r * temperature_factor(85.0))


def build_parser():
    parser = _Parser(prog="spiral", description="Planar spiral inductance and tank coil sizing.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True

    inductance = commands.add_parser("inductance", help="L of a given spiral")
    inductance.add_argument("--shape", help=", ".join(SHAPES))
    inductance.add_argument("--n", help="turns")
    inductance.add_argument("--d-out", help="outer diameter, um")
    inductance.add_argument("--w", help="trace width, um")
    inductance.add_argument("--s", help="spacing, um")
    inductance.add_argument("--d-in", help="inner diameter, um (checked, not used)")
    inductance.add_argument("--expression", default="all",
                            help="wheeler, current-sheet, monomial or all")
    inductance.set_defaults(run=_run_inductance)

    size = commands.add_parser("size", help="octagonal TopMetal2 coil for a target L")
    size.add_argument("--target-nh", default="1.8")
    size.add_argument("--freq-ghz", default="2.4")
    size.add_argument("--q", default=str(DESIGN_Q), help="design Q for the coil's series R")
    size.add_argument("--space", help="turn spacing, um (default 5)")
    size.set_defaults(run=_run_size)
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SpiralError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 2
    except OverflowError:
        print(f"{parser.prog}: error: a figure is too large to evaluate", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
