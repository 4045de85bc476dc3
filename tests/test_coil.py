import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ilona import coil, peec, spiral

ROOT = Path(__file__).resolve().parent.parent
TOP2 = 12.33  # TopMetal2 and TopMetal1 centre heights, um; the layer is told by thickness
TOP1 = 7.03


def load_layout_script():
    loader = importlib.util.spec_from_file_location("ilona_coil_layout", ROOT / "layout" / "ilona_coil.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("coil") / "ilona_coil.gds"
    layout, _ = load_layout_script().draw()
    layout.write(str(path))
    return path


def metal2(start, end, width=10.0):
    return peec.Bar((*start, TOP2), (*end, TOP2), width, 3.0)


def metal1(start, end, width=10.0):
    return peec.Bar((*start, TOP1), (*end, TOP1), width, 2.0)


# SUBSTRATE AND NEIGHBOURS

def test_substrate_capacitance_of_one_bar():
    bars = [metal2((0, 0), (100, 0))]
    capacitors, sections = coil.ladder(bars, 4)
    expected = (3.233 * 10 + 2 * 31.175) * 100 * 1e-18
    assert coil.figures(capacitors, sections)["c_sub_ff"] == pytest.approx(expected * 1e15, rel=1e-9)
    assert {c.kind for c in capacitors} == {"substrate"}


def test_topmetal1_takes_its_own_coefficients():
    found = coil.figures(*coil.ladder([metal1((0, 0), (100, 0))], 4))
    assert found["c_sub_ff"] == pytest.approx((5.649 * 10 + 2 * 37.383) * 100 * 1e-3, rel=1e-9)


def test_sidewall_between_neighbours():
    # out along y = 0 and back along y = 15: 5 um apart over 100 um
    bars = [metal2((0, 0), (100, 0)), metal2((100, 0), (100, 15)), metal2((100, 15), (0, 15))]
    capacitors, _ = coil.ladder(bars, 16)
    turns = sum(c.farads for c in capacitors if c.kind == "turns")
    assert turns * 1e15 == pytest.approx(227.323 / (5 + 1.893) * 100 * 1e-3, rel=0.02)


def test_far_neighbours_do_not_couple():
    bars = [metal2((0, 0), (100, 0)), metal2((100, 0), (100, 40)), metal2((100, 40), (0, 40))]
    capacitors, _ = coil.ladder(bars, 16)
    assert not [c for c in capacitors if c.kind == "turns"]


def test_crossing_under_a_turn():
    bars = [metal2((-30, 0), (30, 0), width=15.0), metal2((30, 0), (30, -30), width=15.0),
            metal1((30, -30), (0, -30), width=10.0), metal1((0, -30), (0, 30), width=10.0)]
    capacitors, _ = coil.ladder(bars, 8)
    crossing = [c for c in capacitors if c.kind == "crossing"]
    assert len(crossing) == 1
    expected = 12.965 * 15 * 10 + 2 * 10 * 44.735 + 2 * 15 * 33.071
    assert crossing[0].farads * 1e18 == pytest.approx(expected, rel=1e-3)
    assert crossing[0].first != crossing[0].second


# WHAT THE TANK SEES

def test_differential_capacitance_weights():
    across = coil.Capacitor(0, 8, 1e-15, "turns")
    port = coil.Capacitor(0, "sub", 1e-15, "substrate")
    middle = coil.Capacitor(4, "sub", 1e-15, "substrate")
    assert coil.figures([across], 8)["c_diff_ff"] == pytest.approx(1.0)
    assert coil.figures([port], 8)["c_diff_ff"] == pytest.approx(0.25)
    assert coil.figures([middle], 8)["c_diff_ff"] == pytest.approx(0.0)


def test_even_substrate_capacitance_is_a_twelfth():
    # 1 fF on each of many nodes from P to N: the energy of a linear fall is C/12
    sections = 600
    capacitors = [coil.Capacitor(node, "sub", 1e-15 / (sections + 1), "substrate") for node in range(sections + 1)]
    assert coil.figures(capacitors, sections)["c_diff_ff"] == pytest.approx(1 / 12, rel=0.01)


def test_port_split_goes_to_the_nearer_port():
    capacitors = [coil.Capacitor(1, "sub", 3e-15, "substrate"), coil.Capacitor(7, "sub", 1e-15, "substrate"),
                  coil.Capacitor(4, "sub", 2e-15, "substrate")]
    found = coil.figures(capacitors, 8)
    assert (found["c_p_sub_ff"], found["c_n_sub_ff"]) == pytest.approx((4.0, 2.0))
    swapped = coil.figures([coil.Capacitor(8 - c.first, "sub", c.farads, c.kind) for c in capacitors], 8)
    assert (swapped["c_p_sub_ff"], swapped["c_n_sub_ff"]) == pytest.approx((2.0, 4.0))


# DRAWN GEOMETRY AND RESISTANCE

def test_drawn_spiral_is_the_script_geometry(drawn):
    script = load_layout_script()
    octagon = coil.drawn_spiral(peec.read_coil(drawn))
    assert octagon.shape == "octagonal"
    assert octagon.n == script.TURNS
    assert octagon.d_out == pytest.approx(script.D_OUT, abs=0.01)
    assert octagon.w == pytest.approx(script.WIDTH, abs=0.01)
    assert octagon.s == pytest.approx(script.SPACE, abs=0.01)


def test_turns_count_quarter_turns():
    square = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 10), (90, 10), (90, 90), (10, 90), (10, 20)]
    bars = peec.polyline_bars(square, 4.0, 3.0, TOP2)
    assert coil.turns(bars) == 1.75
    assert coil.turns(bars[:-1]) == 1.5


def test_resistance_of_straight_bars():
    bars = [metal2((0, 0), (100, 0)), metal1((100, 0), (100, 50))]
    ohms = coil.resistance(bars, cuts=20)
    expected = 0.011 * 10 + 0.018 * 5 + 2 * coil.TOPVIA2_OHM / 10
    assert ohms == pytest.approx(expected, rel=1e-6)
    hot = coil.resistance(bars[:1], cuts=0, temp_c=127.0)
    assert hot == pytest.approx(0.11 * (1 + 3800e-6 * 100), rel=1e-6)
    assert coil.via_ohms(bars, cuts=20) == pytest.approx(2 * coil.TOPVIA2_OHM / 10)
    assert coil.via_ohms(bars[:1], cuts=0) == 0.0


def test_resistance_needs_cuts_for_every_junction():
    with pytest.raises(coil.CoilError, match="TopVia2 cuts"):
        coil.resistance([metal2((0, 0), (100, 0)), metal1((100, 0), (100, 50))], cuts=1)


# MODEL FILES

def test_committed_model_matches_the_drawn_coil(drawn):
    capacitors, sections = coil.ladder(peec.read_coil(drawn))
    written = coil.model_text(capacitors, sections, "build/layout/ilona_coil.gds")
    assert (ROOT / "spice" / "ilona_coil_model.spice").read_text() == written


def test_model_carries_the_specification_coil(drawn):
    capacitors, sections = coil.ladder(peec.read_coil(drawn))
    text = coil.model_text(capacitors, sections, "x.gds")
    assert text.count("\nlcoil") == sections
    assert "ilona_coil_henry=1.8e-09" in text and "ilona_coil_ohm=2.714" in text
    assert "rcoil mid" in text and ".subckt inductor2 p n sub" in text
    total = sum(float(line.split("c=")[1]) for line in text.splitlines() if line.startswith("xc"))
    found = coil.figures(capacitors, sections)
    assert total * 1e15 == pytest.approx(found["c_sub_ff"] + found["c_turns_ff"] + found["c_crossing_ff"], rel=1e-3)


def test_extraction_lumps_the_substrate_at_the_ports(drawn):
    capacitors, sections = coil.ladder(peec.read_coil(drawn))
    text = coil.extracted_text(capacitors, sections, "w=15u s=5u d=146u nr_r=2")
    assert "XL1 P N 0 inductor2 w=15u s=5u d=146u nr_r=2" in text
    values = [float(line.split()[-1].rstrip("f")) for line in text.splitlines() if line.startswith("C")]
    assert sum(values) == pytest.approx(coil.figures(capacitors, sections)["c_sub_ff"], rel=1e-3)


def test_drawn_coil_figures(drawn):
    found = coil.figures(*coil.ladder(peec.read_coil(drawn)))
    assert 150 < found["c_sub_ff"] < 250
    assert 10 < found["c_diff_ff"] < 40
    assert found["c_diff_ff"] < found["c_sub_ff"] / 4


# BAD INPUT

def test_bad_input_fails(tmp_path):
    with pytest.raises(coil.CoilError, match="no bars"):
        coil.ladder([])
    with pytest.raises(coil.CoilError, match="sections"):
        coil.ladder([metal2((0, 0), (100, 0))], 1)
    with pytest.raises(coil.CoilError, match="too few"):
        coil.drawn_spiral([metal2((0, 0), (100, 0))])
    result = subprocess.run([sys.executable, "-m", "ilona.coil", str(tmp_path / "none.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "ilona.coil:" in result.stderr


def test_bench_prints_every_figure(drawn):
    netlist = drawn.with_name("extracted.spice")
    netlist.write_text(EXTRACTED)
    result = subprocess.run([sys.executable, "benches/coil.py", str(drawn), "--netlist", str(netlist)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("l_drawn_nh", "l_uniform_nh", "l_current_sheet_nh", "l_wheeler_nh", "l_monomial_nh",
                 "calc_diff_pct", "r_dc_ohm", "r_ac_ohm", "c_p_sub_ff", "c_n_sub_ff", "c_diff_ff",
                 "c_sub_magic_ff", "c_sub_over_magic"):
        assert math.isfinite(float(values[name]))
    uniform_nh, sheet_nh = float(values["l_uniform_nh"]), float(values["l_current_sheet_nh"])
    assert float(values["calc_diff_pct"]) == pytest.approx(100 * (sheet_nh - uniform_nh) / uniform_nh, abs=0.01)
    assert 0.9 < float(values["l_drawn_nh"]) / uniform_nh < 0.99
    assert float(values["r_ac_ohm"]) > float(values["r_dc_ohm"])
    script = load_layout_script()
    octagon = spiral.Spiral("octagonal", script.TURNS, script.D_OUT, script.WIDTH, script.SPACE)
    assert sheet_nh == pytest.approx(spiral.current_sheet_nh(octagon), rel=1e-3)


def test_bench_fails_on_a_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, "benches/coil.py", str(tmp_path / "none.gds"), "--netlist", str(tmp_path / "x")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "coil:" in result.stderr


# PORT CAPACITANCES OF THE EXTRACTION

EXTRACTED = """* ilona_coil
.subckt ilona_coil P N
XL1 P N 0 inductor2 w=15u s=5u d=146u nr_r=2
Cp P 0 93.01f
Cn 0 N 0.09572p
Cx P N 2f
Cw n1 n2 1f
.ends ilona_coil
"""


def test_port_capacitances_by_pair():
    found = coil.port_capacitances(EXTRACTED)
    assert found == pytest.approx({"c_p_sub_ff": 93.01, "c_n_sub_ff": 95.72, "c_pn_ff": 2.0})
    swapped = coil.port_capacitances(EXTRACTED.replace(".subckt ilona_coil P N", ".subckt ilona_coil N P"))
    assert swapped == pytest.approx({"c_p_sub_ff": 95.72, "c_n_sub_ff": 93.01, "c_pn_ff": 2.0})


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no .subckt ilona_coil"),
    (EXTRACTED.replace("inductor2", "sg13_lv_nmos"), "no inductor2"),
    (EXTRACTED.replace("93.01f", "lots"), "cannot read the value"),
    (EXTRACTED.replace("Cx P N 2f", "Cx P N"), "cannot read the capacitor"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(coil.CoilError, match=message):
        coil.port_capacitances(text)


# INDUCTANCE-WEIGHTED POSITIONS AND VIA JUNCTIONS

def test_positions_follow_the_inductance_share():
    bars = [metal2((0, 0), (100, 0)), metal2((100, 0), (200, 0))]
    even = coil.path_along(bars, 8, shares=[1.0, 1.0])
    weighted = coil.path_along(bars, 8, shares=[1.0, 3.0])
    assert even.node(0, 100.0) == 4
    assert weighted.node(0, 100.0) == 2
    assert weighted.node(1, 50.0) == 5
    with pytest.raises(coil.CoilError, match="share"):
        coil.path_along(bars, 8, shares=[1.0, 0.0])
    with pytest.raises(coil.CoilError, match="share"):
        coil.path_along(bars, 8, shares=[1.0])


def test_via_bars_take_no_capacitance():
    via = peec.Bar((100, 0, TOP2), (100, 0, TOP1), 10.0, 10.0)
    bars = [metal2((0, 0), (100, 0)), via, metal1((100, 0), (100, 100))]
    found = coil.figures(*coil.ladder(bars, 8, shares=[1.0, 0.1, 1.0]))
    expected = (3.233 * 10 + 2 * 31.175) * 100 + (5.649 * 10 + 2 * 37.383) * 100
    assert found["c_sub_ff"] * 1e3 == pytest.approx(expected - 3.233 * 10 * 5, rel=0.02)
    assert found["c_crossing_ff"] == 0


def test_crossing_ignores_the_via_junction(drawn):
    bars = peec.read_coil(drawn)
    shares = peec.partial_matrix_nh(bars).sum(axis=1)
    coarse = coil.figures(*coil.ladder(bars, 16, shares))
    fine = coil.figures(*coil.ladder(bars, 256, shares))
    assert coarse["c_crossing_ff"] == pytest.approx(fine["c_crossing_ff"], rel=1e-9)
    per_crossing = (12.965 * 15 * 15 + 2 * 15 * 44.735 + 2 * 15 * 33.071) * 1e-3
    assert fine["c_crossing_ff"] == pytest.approx(2 * per_crossing, rel=0.01)


def test_every_diameter_on_the_grid_draws():
    script = load_layout_script()
    for step in range(0, 401, 7):
        script.draw(d_out=round(script.D_OUT + step * script.GRID, 3))


# MAGIC'S FIGURE

def test_magic_finds_the_fringe_without_fill_blocks(drawn, tmp_path):
    found = coil.magic_substrate_ff(drawn, tmp_path / "magic")
    ladder = coil.figures(*coil.ladder(peec.read_coil(drawn)))["c_sub_ff"]
    assert 0.8 * ladder < found < ladder
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "magic" / "coil.gds"))
    assert all(layout.get_info(index).datatype != 23 for index in layout.layer_indexes())


def test_magic_figure_fails_clearly(tmp_path, drawn):
    with pytest.raises(coil.CoilError, match="not a readable layout"):
        (tmp_path / "junk.gds").write_text("not a layout")
        coil.magic_substrate_ff(tmp_path / "junk.gds", tmp_path / "a")
    with pytest.raises(coil.CoilError, match="no Magic start-up file"):
        coil.magic_substrate_ff(drawn, tmp_path / "b", pdk_root=tmp_path / "nokit")


def test_device_sizes_come_from_the_schematic():
    assert coil.device_sizes((ROOT / "spice" / "ilona_coil.spice").read_text()).startswith("w=15u s=5u d=")
    with pytest.raises(coil.CoilError, match="one inductor2"):
        coil.device_sizes(".subckt ilona_coil P N\nR1 P N 1\n.ends\n")
    with pytest.raises(coil.CoilError, match="one inductor2"):
        coil.device_sizes(".subckt ilona_coil P N\nXL1 P N 0 inductor2\n.ends\n")
