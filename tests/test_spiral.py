import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ilona import spiral
from ilona.spiral import Spiral, SpiralError, make_spiral

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "mohan_square_spirals.csv"
KNOWN_MISSES = ROOT / "tests" / "cases" / "spiral_known_misses.csv"

# Mohan et al. bound the current sheet at 8% for s <= 3w and give typical errors of 2 to 3%
# for all three expressions, so all three are held to 8% on the measured spirals.
MEASURED_BOUND_PCT = 8.0

# Rows that read cleanly reproduce the published errors within 0.25 point (Wheeler runs about
# 0.2 point high throughout). A swapped w and s moves the Wheeler error by 3 to 34 points on
# every row except inductor 7, where w and s are nearly equal.
PUBLISHED_BOUND_POINTS = 0.5


# TABLE AND KNOWN MISSES

def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


SPIRALS = read_csv(FIXTURE)
MISSES = {(int(row["inductor"]), row["check"], row["expression"]): row
          for row in read_csv(KNOWN_MISSES)}


def fixture_spiral(row):
    return Spiral("square", row["n"], row["d_out_um"], row["w_um"], row["s_um"])


def held_to_bound(row):
    return float(row["s_um"]) <= 3.0 * float(row["w_um"])


def error_pct(row, expression):
    measured = float(row["l_meas_nh"])
    return 100.0 * (measured - spiral.inductance_nh(fixture_spiral(row), expression)) / measured


def failure(row, check, expression):
    """Message when the row misses the check, else None."""
    found = error_pct(row, expression)
    if check == "measured":
        if abs(found) > MEASURED_BOUND_PCT:
            return f"error {found:+.2f}% beyond {MEASURED_BOUND_PCT}%"
        return None
    published = float(row[f"err_{expression}_pct"])
    if abs(found - published) > PUBLISHED_BOUND_POINTS:
        return f"error {found:+.2f}% against published {published:+.1f}%"
    return None


def cases(check):
    params = []
    for row in SPIRALS:
        if check == "measured" and not held_to_bound(row):
            continue
        for expression in spiral.EXPRESSIONS:
            key = (int(row["inductor"]), check, expression)
            marks = []
            if key in MISSES:
                marks.append(pytest.mark.xfail(strict=True, reason=MISSES[key]["reason"]))
            params.append(pytest.param(row, check, expression, marks=marks,
                                       id=f"inductor{key[0]:02d}-{expression}"))
    return params


def test_fixture_is_complete():
    assert len(SPIRALS) == 15
    assert [int(row["inductor"]) for row in SPIRALS] == list(range(1, 16))


@pytest.mark.parametrize("row, check, expression", cases("measured"))
def test_measured_spiral_within_bound(row, check, expression):
    message = failure(row, check, expression)
    assert message is None, message


@pytest.mark.parametrize("row, check, expression", cases("published"))
def test_published_error_reproduced(row, check, expression):
    message = failure(row, check, expression)
    assert message is None, message


def test_known_misses_are_current():
    rows = {int(row["inductor"]): row for row in SPIRALS}
    for (inductor, check, expression), miss in MISSES.items():
        row = rows[inductor]
        assert check in ("measured", "published")
        assert failure(row, check, expression), f"inductor {inductor} {expression} now passes"
        assert error_pct(row, expression) == pytest.approx(float(miss["found_pct"]), abs=0.05)


def test_print_table(capsys):
    lines = ["", "inductor  n     d_out  w     s     L_nh   " + "  ".join(
        f"{name:>13}" for name in spiral.EXPRESSIONS) + "  held"]
    for row in SPIRALS:
        errors = "  ".join(f"{error_pct(row, name):+6.2f} ({float(row[f'err_{name}_pct']):+5.1f})"
                           for name in spiral.EXPRESSIONS)
        lines.append(f"{row['inductor']:>8}  {row['n']:<5} {row['d_out_um']:<6} "
                     f"{row['w_um']:<5} {row['s_um']:<5} {row['l_meas_nh']:<6} {errors}  "
                     f"{'8%' if held_to_bound(row) else 'no, s > 3w'}")
    lines.append("known misses (found, published in parentheses above):")
    for (inductor, check, expression), miss in MISSES.items():
        lines.append(f"  inductor {inductor} {check} {expression} {miss['found_pct']}%: "
                     f"{miss['reason']}")
    with capsys.disabled():
        print("\n".join(lines))


# KNOWN ANSWERS

MOHAN_EXAMPLE = dict(n=6.5, d_out=217, w=5.4, s=1.9)  # 12.5 nH measured


def test_derived_geometry():
    coil = Spiral("square", **MOHAN_EXAMPLE)
    assert coil.d_in == pytest.approx(125.9)
    assert coil.d_avg == pytest.approx(171.45)
    assert coil.fill_ratio == pytest.approx(91.1 / 342.9)


def test_square_known_values():
    coil = Spiral("square", **MOHAN_EXAMPLE)

    # 2.34 mu0 42.25 171.45 um / (1 + 2.75 * 0.26568)
    assert spiral.wheeler_nh(coil) == pytest.approx(12.308, rel=1e-4)
    assert spiral.current_sheet_nh(coil) == pytest.approx(12.197, rel=1e-4)
    assert spiral.monomial_nh(coil) == pytest.approx(11.893, rel=1e-4)


def test_other_shape_known_values():
    hexagon = Spiral("hexagonal", **MOHAN_EXAMPLE)
    octagon = Spiral("octagonal", **MOHAN_EXAMPLE)
    circle = Spiral("circular", **MOHAN_EXAMPLE)

    assert spiral.wheeler_nh(hexagon) == pytest.approx(10.526, rel=1e-4)
    assert spiral.current_sheet_nh(hexagon) == pytest.approx(10.614, rel=1e-4)
    assert spiral.monomial_nh(hexagon) == pytest.approx(10.619, rel=1e-4)
    assert spiral.monomial_nh(octagon) == pytest.approx(10.357, rel=1e-4)
    assert spiral.current_sheet_nh(circle) == pytest.approx(10.194, rel=1e-4)


def test_shape_ratios():
    square = Spiral("square", **MOHAN_EXAMPLE)
    octagon = Spiral("octagonal", **MOHAN_EXAMPLE)
    circle = Spiral("circular", **MOHAN_EXAMPLE)

    # 2.34 (1 + 3.55 rho) / (2.25 (1 + 2.75 rho)) at rho = 0.26568
    assert spiral.wheeler_nh(square) / spiral.wheeler_nh(octagon) == pytest.approx(1.1677, rel=1e-4)
    assert (spiral.current_sheet_nh(square) / spiral.current_sheet_nh(octagon)
            == pytest.approx(1.1555, rel=1e-4))
    assert (spiral.current_sheet_nh(octagon) / spiral.current_sheet_nh(circle)
            == pytest.approx(1.0355, rel=1e-4))


def test_swapped_width_and_spacing():
    drawn = Spiral("square", **MOHAN_EXAMPLE)
    swapped = Spiral("square", n=6.5, d_out=217, w=1.9, s=5.4)

    # Narrow trace with wide gaps leaves a larger hole, so L rises
    assert swapped.d_in == pytest.approx(132.9)
    assert spiral.wheeler_nh(swapped) / spiral.wheeler_nh(drawn) == pytest.approx(1.0632, rel=1e-4)
    assert (spiral.current_sheet_nh(swapped) / spiral.current_sheet_nh(drawn)
            == pytest.approx(1.0658, rel=1e-4))
    assert spiral.monomial_nh(swapped) / spiral.monomial_nh(drawn) == pytest.approx(1.1861, rel=1e-4)


def test_inductance_command():
    result = run_cli("inductance", "--shape", "square", "--n", "6.5", "--d-out", "217",
                     "--w", "5.4", "--s", "1.9")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert float(values["d_in_um"]) == pytest.approx(125.9)
    assert float(values["rho"]) == pytest.approx(0.26568, rel=1e-4)
    assert float(values["l_wheeler_nh"]) == pytest.approx(12.308, rel=1e-4)
    assert float(values["l_current_sheet_nh"]) == pytest.approx(12.197, rel=1e-4)
    assert float(values["l_monomial_nh"]) == pytest.approx(11.893, rel=1e-4)


def test_circular_command_prints_current_sheet_only():
    result = run_cli("inductance", "--shape", "circular", "--n", "6.5", "--d-out", "217",
                     "--w", "5.4", "--s", "1.9")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert float(values["l_current_sheet_nh"]) == pytest.approx(10.194, rel=1e-4)
    assert "l_wheeler_nh" not in values
    assert "l_monomial_nh" not in values


# TOPMETAL2 LOSS

OCTAGON = dict(n=2, d_out=200, w=10, s=2)  # d_avg 178 um


def test_skin_depth():
    # sqrt(11 mohm * 3 um / (pi 2.4 GHz mu0))
    assert spiral.skin_depth_um(2.4e9) == pytest.approx(1.8663, rel=1e-4)


def test_dc_resistance_known_value():
    coil = Spiral("octagonal", **OCTAGON)

    # 2 turns of 8 tan(pi/8) 178 um at 11 mohm/sq and 10 um wide
    assert coil.length == pytest.approx(1179.68, rel=1e-5)
    assert spiral.dc_resistance(coil) == pytest.approx(1.2976, rel=1e-4)


def test_skin_effect_raises_resistance():
    coil = Spiral("octagonal", **OCTAGON)
    ratio = spiral.ac_resistance(coil, 2.4e9) / spiral.dc_resistance(coil)

    # 3 um / (delta (1 - exp(-3 um / delta)))
    assert ratio == pytest.approx(2.0103, rel=1e-4)
    assert spiral.ac_resistance(coil, 100e6) < spiral.ac_resistance(coil, 2.4e9)


@pytest.mark.parametrize("temp_c", [85.0, -40.0])
def test_resistance_temperature_coefficient(temp_c):
    coil = Spiral("octagonal", **OCTAGON)
    ratio = spiral.dc_resistance(coil, temp_c=temp_c) / spiral.dc_resistance(coil)
    assert ratio == pytest.approx(1.0 + 3800e-6 * (temp_c - 27.0), rel=1e-3)


def test_q_from_design_r():
    assert spiral.series_r_for_q(1.8, 10.0, 2.4e9) == pytest.approx(2.71, rel=0.01)
    assert spiral.series_r_for_q(1.8, 5.0, 2.4e9) == pytest.approx(5.4287, rel=1e-4)


# SIZING

def test_sizing_meets_target():
    sizing = spiral.size_octagon(1.8)
    coil = sizing.spiral

    assert coil.shape == "octagonal"
    assert spiral.current_sheet_nh(coil) == pytest.approx(1.8, rel=0.01)
    assert 1.5 <= coil.n <= 3.0
    assert 8.0 <= coil.w <= 15.0
    assert coil.s >= 2.0
    assert spiral.ac_resistance(coil, 2.4e9) > spiral.dc_resistance(coil)


def test_sizing_keeps_wide_line_spacing():
    assert spiral.size_octagon(1.8).spiral.s == 5.0
    assert spiral.size_octagon(1.8, spacings=(2.0,)).spiral.s == 2.0
    assert spiral.size_octagon(1.8, spacings=(2.0,)).spiral.d_out < spiral.size_octagon(1.8).spiral.d_out


def test_size_command():
    result = run_cli("size", "--target-nh", "1.8")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)

    assert values["shape"] == "octagonal"
    assert float(values["l_current_sheet_nh"]) == pytest.approx(1.8, rel=0.01)
    assert float(values["r_ac_ohm"]) > float(values["r_dc_ohm"])
    assert float(values["q_metal"]) > 0.0
    assert "no substrate" in values["loss_model"]
    assert float(values["coil_l_nh"]) == pytest.approx(1.8)
    assert float(values["coil_r_ohm"]) == pytest.approx(2.71, rel=0.01)
    assert values["coil_tc_ppm"] == "3800"
    assert (float(values["coil_r_85c_ohm"]) / float(values["coil_r_ohm"])
            == pytest.approx(1.0 + 3800e-6 * 58.0, rel=1e-3))


# GARBLED INPUT

def test_error_is_value_error():
    assert issubclass(SpiralError, ValueError)


@pytest.mark.parametrize("arguments, message", [
    (dict(shape="square", n=20, d_out=217, w=5.4, s=1.9), "negative"),
    (dict(shape="octagonal", n=3, d_out=50, w=10, s=2), "negative"),
    (dict(shape="square", n=0, d_out=217, w=5.4, s=1.9), "n must be above zero"),
    (dict(shape="square", n=-6.5, d_out=217, w=5.4, s=1.9), "n must be above zero"),
    (dict(shape="square", n=6.5, d_out=217, w=0, s=1.9), "w must be above zero"),
    (dict(shape="square", n=6.5, d_out=217, w=5.4, s=-1.9), "s must be above zero"),
    (dict(shape="square", n=6.5, d_out=None, w=5.4, s=1.9), "d_out is missing"),
    (dict(shape=None, n=6.5, d_out=217, w=5.4, s=1.9), "shape is missing"),
    (dict(shape="square", n=math.nan, d_out=217, w=5.4, s=1.9), "n must be finite"),
    (dict(shape="square", n=6.5, d_out=math.inf, w=5.4, s=1.9), "d_out must be finite"),
    (dict(shape="square", n=6.5, d_out="21O", w=5.4, s=1.9), "d_out must be a number"),
    (dict(shape="square", n=6.5, d_out=217, w=True, s=1.9), "w must be a number"),
    (dict(shape="pentagram", n=6.5, d_out=217, w=5.4, s=1.9), "unknown shape"),
    (dict(shape="square", n=6.5, d_out=217, w=5.4, s=1.9, d_in=300), "not below d_out"),
    (dict(shape="square", n=6.5, d_out=217, w=5.4, s=1.9, d_in=-5), "negative"),
    (dict(shape="square", n=6.5, d_out=217, w=5.4, s=1.9, d_in=120), "disagrees"),
    (dict(shape="square", n=6.5, d_out=217, w=5.4, s=1.9, d_in="nan"), "d_in must be finite"),
], ids=lambda value: None if isinstance(value, dict) else value.replace(" ", "_"))
def test_garbled_geometry_rejected(arguments, message):
    with pytest.raises(SpiralError, match=message):
        make_spiral(**arguments)


def test_expression_without_coefficients_rejected():
    circle = Spiral("circular", **MOHAN_EXAMPLE)
    with pytest.raises(SpiralError, match="Wheeler expression has no coefficients for a circular"):
        spiral.wheeler_nh(circle)
    with pytest.raises(SpiralError, match="monomial fit has no coefficients for a circular"):
        spiral.monomial_nh(circle)
    with pytest.raises(SpiralError, match="unknown expression"):
        spiral.inductance_nh(circle, "greenhouse")


def test_unreachable_target_rejected():
    with pytest.raises(SpiralError, match="no octagon within 1% of 100 nH"):
        spiral.size_octagon(100.0)
    with pytest.raises(SpiralError, match="target inductance must be above zero"):
        spiral.size_octagon(-1.8)


@pytest.mark.parametrize("call, message", [
    (lambda coil: spiral.ac_resistance(coil, 1e-291), "between 1 MHz and 1 THz, got 1e-291 Hz"),
    (lambda coil: spiral.skin_depth_um(0.5), "between 1 MHz and 1 THz"),
    (lambda coil: spiral.metal_q(coil, 2.4e18), "between 1 MHz and 1 THz, got 2.4e\\+18 Hz"),
    (lambda coil: spiral.series_r_for_q(1.8, 10.0, 2.4), "between 1 MHz and 1 THz"),
    (lambda coil: spiral.size_octagon(1.8, freq_hz=-2.4e9), "between 1 MHz and 1 THz"),
    (lambda coil: spiral.size_octagon(1.8, freq_hz=math.inf), "frequency must be finite"),
], ids=["ac_resistance", "skin_depth", "metal_q", "series_r", "negative", "infinite"])
def test_absurd_frequency_rejected(call, message):
    with pytest.raises(SpiralError, match=message):
        call(Spiral("octagonal", **OCTAGON))


def test_frequency_range_ends_are_accepted():
    coil = Spiral("octagonal", **OCTAGON)

    # delta = 1.8663 um sqrt(2400) = 91.43 um, so the skin effect adds 1.65% at 1 MHz
    ratio = spiral.ac_resistance(coil, 1e6) / spiral.dc_resistance(coil)
    assert ratio == pytest.approx(1.0165, rel=1e-4)
    assert spiral.metal_q(coil, 1e12) > spiral.metal_q(coil, 2.4e9)


@pytest.mark.parametrize("temp_c, message", [
    (-400.0, "-400 C is below absolute zero"),
    (-273.16, "below absolute zero"),
    (-250.0, "at -250 C a TC of 3800 ppm/K from 27 C makes the resistivity non-positive"),
    (math.nan, "temperature must be finite"),
])
def test_impossible_temperature_rejected(temp_c, message):
    coil = Spiral("octagonal", **OCTAGON)
    with pytest.raises(SpiralError, match=message):
        spiral.dc_resistance(coil, temp_c=temp_c)
    with pytest.raises(SpiralError, match=message):
        spiral.ac_resistance(coil, 2.4e9, temp_c=temp_c)


def test_coldest_temperature_with_positive_resistivity_is_accepted():
    # 1 + 3800 ppm/K (T - 27 C) reaches zero at -236.2 C
    coil = Spiral("octagonal", **OCTAGON)
    ratio = spiral.dc_resistance(coil, temp_c=-236.0) / spiral.dc_resistance(coil)
    assert ratio == pytest.approx(1.0 - 3800e-6 * 263.0, rel=1e-6)


@pytest.mark.parametrize("metal, message", [
    (dict(sheet_mohm=-11.0), "sheet resistance must be above zero"),
    (dict(thickness_um=0.0), "metal thickness must be above zero"),
    (dict(tc_ppm="fast"), "temperature coefficient must be a number"),
    (dict(reference_c=-300.0), "below absolute zero"),
])
def test_impossible_metal_rejected(metal, message):
    with pytest.raises(SpiralError, match=message):
        spiral.Metal(**metal)


def test_negative_tc_that_cancels_the_resistivity_rejected():
    coil = Spiral("octagonal", **OCTAGON)
    with pytest.raises(SpiralError, match="non-positive"):
        spiral.dc_resistance(coil, spiral.Metal(tc_ppm=-1e5), temp_c=100.0)


# n = 1e150 with d_out = 1e300 um fits (d_in 6e299 um) but every figure leaves the float range
HUGE = dict(n=1e150, d_out=1e300, w=1e149, s=1e149)


@pytest.mark.parametrize("name, message", [
    ("current_sheet_nh", "current-sheet expression overflows"),
    ("wheeler_nh", "modified Wheeler expression overflows"),
    ("monomial_nh", "monomial fit overflows"),
    ("dc_resistance", "DC resistance overflows"),
])
def test_huge_spiral_rejected(name, message):
    with pytest.raises(SpiralError, match=message):
        getattr(spiral, name)(Spiral("square", **HUGE))


def test_tiny_spiral_rejected():
    # d_out ** -1.21 overflows in the monomial fit
    with pytest.raises(SpiralError, match="monomial fit overflows"):
        spiral.inductances_nh(Spiral("square", n=1, d_out=1e-300, w=1e-301, s=1e-301))


@pytest.mark.parametrize("arguments", [(1e308, 10.0, 2.4e9), (1.8, 1e-310, 2.4e9)],
                         ids=["huge_inductance", "tiny_q"])
def test_series_r_that_overflows_rejected(arguments):
    with pytest.raises(SpiralError, match="series R for the design Q overflows"):
        spiral.series_r_for_q(*arguments)


GEOMETRY = ["--n", "6.5", "--d-out", "217", "--w", "5.4", "--s", "1.9"]


@pytest.mark.parametrize("arguments, message", [
    (["inductance", "--shape", "square", "--n", "20", "--d-out", "217", "--w", "5.4",
      "--s", "1.9"], "negative"),
    (["inductance", "--shape", "square", *GEOMETRY, "--d-in", "300"], "not below d_out"),
    (["inductance", "--shape", "square", *GEOMETRY, "--d-in", "120"], "disagrees"),
    (["inductance", "--shape", "square", "--n", "0", "--d-out", "217", "--w", "5.4",
      "--s", "1.9"], "n must be above zero"),
    (["inductance", "--shape", "square", "--n", "6.5", "--d-out", "217", "--w", "-5.4",
      "--s", "1.9"], "w must be above zero"),
    (["inductance", "--shape", "square", "--n", "6.5", "--d-out", "217", "--s", "1.9"],
     "w is missing"),
    (["inductance", "--shape", "square", "--n", "nan", "--d-out", "217", "--w", "5.4",
      "--s", "1.9"], "n must be finite"),
    (["inductance", "--shape", "square", "--n", "6.5", "--d-out", "21O", "--w", "5.4",
      "--s", "1.9"], "d_out must be a number"),
    (["inductance", "--shape", "pentagram", *GEOMETRY], "unknown shape"),
    (["inductance", "--shape", "circular", *GEOMETRY, "--expression", "wheeler"],
     "no coefficients for a circular"),
    (["inductance", "--shape", "square", *GEOMETRY, "--bogus", "1"], "unrecognized arguments"),
    (["size", "--target-nh", "abc"], "target inductance must be a number"),
    (["size", "--target-nh", "0"], "target inductance must be above zero"),
    (["size", "--target-nh", "100"], "no octagon"),
    (["size", "--freq-ghz", "1e-300"], "frequency must lie between 1 MHz and 1 THz"),
    (["size", "--freq-ghz", "2.4e9"], "frequency must lie between 1 MHz and 1 THz"),
    (["size", "--freq-ghz", "1e300"], "frequency must be finite"),
    (["size", "--q", "1e-310"], "series R for the design Q overflows"),
    (["size", "--space", "wide"], "spacing must be a number"),
    (["size", "--space", "0"], "spacing must be above zero"),
    (["inductance", "--shape", "square", "--n", "1e150", "--d-out", "1e300", "--w", "1e149",
      "--s", "1e149", "--expression", "current-sheet"], "current-sheet expression overflows"),
    ([], "required"),
], ids=lambda value: value.replace(" ", "_") if isinstance(value, str) else None)
def test_garbled_command_line_rejected(arguments, message):
    result = run_cli(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert message in result.stderr


# HELPERS

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ilona.spiral", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def parse(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values
