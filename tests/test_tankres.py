import math

import pytest

from ilona import tankres
from ilona.tankres import Bar, Path, ResistanceError


# ELEMENTS

def test_topmetal2_bar_of_ten_squares():
    bar = Bar(("TopMetal2",), 100.0, 10.0)
    assert bar.squares == pytest.approx(10)
    assert bar.ohms() == pytest.approx(0.110)
    assert bar.ohms(85) == pytest.approx(0.110 * (1 + 3.8e-3 * 58))


def test_stacked_metals_conduct_in_parallel():
    ohms, tc = tankres.sheet(("TopMetal1", "TopMetal2"))
    assert ohms == pytest.approx(1 / (1 / 0.018 + 1 / 0.011))
    assert 3700e-6 < tc < 3800e-6
    assert Bar(("TopMetal1", "TopMetal2"), 35.0, 3.5).ohms() == pytest.approx(10 * ohms)


def test_cuts_share_the_current():
    assert Bar(("Via3",), cuts=4).ohms() == pytest.approx(9.0 / 4)
    assert Bar(("TopVia1",), cuts=1).ohms() == pytest.approx(2.2)
    assert Bar(("Via3",), cuts=4).squares is None


def test_distributed_strap_counts_a_third():
    assert Bar(("Metal2",), 30.0, 0.6, factor=1 / 3).ohms() == pytest.approx(0.088 * 50 / 3)


def test_path_weighs_by_the_square_of_its_share():
    one_ohm = Bar(("Metal5",), 1 / 0.088, 1.0)
    path = Path("test", one_ohm, one_ohm, 0.5)
    assert path.ohms == pytest.approx(2.0)
    assert path.weighted == pytest.approx(0.5)
    assert tankres.weighted_total([path, Path("full", one_ohm, one_ohm, 1.0)]) == pytest.approx(2.5)


@pytest.mark.parametrize("arguments, options", [
    ((("Metal9",), 10.0, 1.0), {}),
    ((("TopMetal2",), -10.0, 1.0), {}),
    ((("TopMetal2",), 10.0, 0.0), {}),
    ((("TopMetal2",), math.nan, 1.0), {}),
    ((("Via3",),), {"cuts": 0}),
    ((("Via3",), 1.0, 1.0), {"cuts": 2}),
    ((("TopMetal2",), 10.0, 1.0), {"cuts": 2}),
    (((),), {}),
    (("TopMetal2", 10.0, 1.0), {}),
])
def test_bad_bars_fail(arguments, options):
    with pytest.raises(ResistanceError):
        Bar(*arguments, **options)


def test_share_above_one_fails():
    bar = Bar(("TopMetal2",), 10.0, 1.0)
    with pytest.raises(ResistanceError):
        Path("test", bar, bar, 1.5)


def test_side_resistance_loses_as_much_as_the_paths():
    one_ohm = Bar(("Metal5",), 1 / 0.088, 1.0)
    paths = [Path("half", one_ohm, one_ohm, 0.5), Path("quarter", one_ohm, one_ohm, 0.25)]
    assert tankres.side_ohms(paths, 0.5) == pytest.approx((0.5 + 0.125) / 0.5)
    with pytest.raises(ResistanceError):
        tankres.side_ohms(paths, 0.0)


# BUS

def test_each_piece_carries_the_taps_beyond_it():
    pieces = tankres.segments(0.0, [("a", 10.0, 0.1), ("b", 30.0, 0.2), ("c", -5.0, 0.3)])
    assert pieces == [("port", "a", 10.0, pytest.approx(0.3)), ("a", "b", 20.0, pytest.approx(0.2)),
                      ("port", "c", 5.0, pytest.approx(0.3))]


def test_feeding_the_large_tap_first_weighs_less():
    # 0.3 of the tank 10 um out and 0.05 another 20 um on, fed from either end of a 1 ohm/um bus
    def weighted(port):
        return sum(share ** 2 * length for _, _, length, share in
                   tankres.segments(port, [("large", 10.0, 0.3), ("small", 30.0, 0.05)]))
    assert weighted(0.0) == pytest.approx(10 * 0.35 ** 2 + 20 * 0.05 ** 2)
    assert weighted(40.0) == pytest.approx(10 * 0.35 ** 2 + 20 * 0.3 ** 2)
    assert weighted(0.0) < weighted(40.0)


@pytest.mark.parametrize("taps", [
    [("a", 10.0, 0.1), ("b", 10.0, 0.2)],
    [("a", 0.0, 0.1)],
    [("a", 10.0, 1.2)],
    [("a", math.inf, 0.1)],
])
def test_bad_taps_fail(taps):
    with pytest.raises(ResistanceError):
        tankres.segments(0.0, taps)


# GM CELL

def test_script_parameters_are_read_as_tcl_sets_them(tmp_path):
    script = tmp_path / "cell.tcl"
    script.write_text("\n".join([
        "set a 3",
        "set b 0.5                                  ;# half",
        "set c [expr {$a * $b + 1}]",
        "set d [expr {$a / 2}]",
        "set e [expr {-($c - 4.0) / 2.0}]",
        "set units {{0.5 1 dummy} {3 4 outer}}",
        "proc cut {count} {",
        "    set inner 9",
        "}",
    ]))
    assert tankres.read_script(script) == {"a": 3, "b": 0.5, "c": 2.5, "d": 1, "e": 0.75}


@pytest.mark.parametrize("line", [
    "set c [expr {$missing + 1}]",
    "set c [expr {min($a, 1)}]",
    "set c [expr {$a +}]",
    "set c [expr {$a / 0}]",
    "set c [expr {a + 1}]",
    "set c [expr $a]",
])
def test_unreadable_script_fails(tmp_path, line):
    script = tmp_path / "cell.tcl"
    script.write_text(f"set a 3\n{line}\n")
    with pytest.raises(ResistanceError):
        tankres.read_script(script)
    with pytest.raises(ResistanceError, match="no such layout script"):
        tankres.read_script(tmp_path / "none.tcl")


GM = {"outp_x": 12.0, "outn_x": 11.0, "outp_column": 10.0, "outn_column": 10.0, "p_x0": 0.0,
      "n_end": 20.0, "track_w": 0.5, "port_cuts": 3, "drain_columns": 1, "drain_rows": 2,
      "gap_left": 9.0, "gap_right": 11.0, "tank_y": 10.0, "row_y": 3.0, "track_off": 2.0,
      "plate_x": 2.0, "strap_w": 1.0, "plate_columns": 2, "plate_rows": 1, "column_w": 1.0}


def test_gm_paths_from_parameters():
    paths = {path.name: path for path in tankres.gm_paths(0.2, 0.05, GM)}
    assert paths["gm cell, Via4 under the port"].ohms == pytest.approx(2 * 9.0 / 9)
    assert paths["gm cell, Via4 under the port"].share == pytest.approx(0.15)
    assert paths["gm cell, Via2 to both rows (in parallel)"].ohms == pytest.approx(2 * 9.0 / 4)
    assert paths["gm cell, TopVia1 on the coupling capacitor"].ohms == pytest.approx(2 * 2.2 / 2)
    strap = paths["gm cell, Metal5 strap to the coupling capacitor"]
    assert (strap.p.length_um, strap.n.length_um) == (10.0, 9.0)
    assert strap.share == pytest.approx(0.05)
    outer = paths["gm cell, Metal3 down to the outer row"]
    assert (outer.p.length_um, outer.p.width_um) == (5.0, 2.0)
    inner = paths["gm cell, Metal3 column on to the inner row"]
    assert (inner.p.length_um, inner.p.width_um, inner.share) == (6.0, 1.0, pytest.approx(0.075))
    # fed at the middle of 20 um, each arm 10 um: a third of 5 um at 1 um, both rows together
    tracks = paths["gm cell, Metal2 drain tracks (both rows)"]
    assert tracks.p.ohms() == pytest.approx(0.088 * 5 / 3)


def test_gm_paths_fail_on_a_missing_parameter_or_column_off_the_tracks():
    with pytest.raises(ResistanceError, match="port_cuts"):
        tankres.gm_paths(0.2, 0.05, {name: value for name, value in GM.items() if name != "port_cuts"})
    with pytest.raises(ResistanceError, match="column"):
        tankres.gm_paths(0.2, 0.05, GM | {"outp_column": 25.0})
    with pytest.raises(ResistanceError):
        tankres.gm_paths(0.05, 0.2, GM)


def test_gm_cell_as_drawn_has_fields_of_cuts():
    paths = {path.name: path for path in tankres.gm_paths(0.15, 0.025, tankres.read_script())}
    cuts = {name.split(", ")[1].split()[0]: path.p.cuts for name, path in paths.items() if path.p.is_cut}
    assert cuts == {"TopVia1": 6, "Via4": 49, "Via3": 49, "Via2": 42}
    strap = paths["gm cell, Metal5 strap to the coupling capacitor"]
    assert (strap.p.length_um, strap.n.length_um) == (pytest.approx(21.08), pytest.approx(19.58))
    outer = paths["gm cell, Metal3 down to the outer row"]
    assert (outer.p.length_um, outer.p.width_um) == (pytest.approx(4.35), pytest.approx(2.8))
    # the NMOS pair of 38 contacts at 0.68 um ends the tracks at 67.52 um
    tracks = paths["gm cell, Metal2 drain tracks (both rows)"]
    first, second = 40.58 - 28.7, 67.52 - 40.58
    assert tracks.p.length_um == pytest.approx((first ** 3 + second ** 3) / (first + second) ** 2)


# DRAWN ARRAY

def test_array_is_measured_from_its_layout(drawn_array):
    buses, taps = tankres.read_array(drawn_array)
    assert buses["P"].layers == ("TopMetal1", "TopMetal2")
    assert buses["P"].width_um == pytest.approx(3.5)
    assert buses["N"].port_um == pytest.approx(99.0)
    bit, fixed = taps
    assert (bit.name, fixed.name) == ("bit0", "fixed0")
    assert bit.y_um == pytest.approx(10.0)
    assert fixed.y_um == pytest.approx(60.0)
    assert fixed.top_on == "P"
    strap, top_cuts, via4, via3, via2 = bit.feed["P"]
    assert strap.length_um == pytest.approx(23.0 - 4.79)
    assert strap.width_um == pytest.approx(3.2)
    assert [bar.cuts for bar in (top_cuts, via4, via3, via2)] == [2, 4, 4, 2]
    assert fixed.feed["P"][0].length_um == pytest.approx(22.5)
    assert fixed.feed["N"][0].length_um == pytest.approx(21.5)
    assert fixed.feed["N"][0].width_um == pytest.approx(4.0)


def test_array_paths_follow_the_bus_from_its_port(drawn_array):
    buses, taps = tankres.read_array(drawn_array)
    paths = tankres.array_paths(buses, taps, tank_ff=2000.0)
    first, second = paths[:2]
    fixed_share = tankres.mim_ff(16.0, 16.0) / 2000
    bit_share = tankres.mim_ff(6.0, 6.0) / 2 / 2000
    assert first.name == "bus, port to fixed0"
    assert first.share == pytest.approx(fixed_share + bit_share)
    assert first.p.length_um == pytest.approx(39.0)
    assert second.share == pytest.approx(bit_share)
    assert second.p.length_um == pytest.approx(50.0)


def test_missing_label_or_layout_fails(tmp_path, draw_array):
    with pytest.raises(ResistanceError, match="TANKP"):
        tankres.read_array(draw_array(tmp_path / "array.gds", label_tankp=False))
    with pytest.raises(ResistanceError, match="no such layout"):
        tankres.read_array(tmp_path / "none.gds")


def test_table_ends_in_the_total():
    one_ohm = Bar(("Metal5",), 1 / 0.088, 1.0)
    text = tankres.table([Path("half", one_ohm, one_ohm, 0.5), Path("cuts", Bar(("Via3",), cuts=9), Bar(("Via3",), cuts=9), 0.1)])
    total = text.splitlines()[-2].split()
    assert total[0] == "Total"
    assert float(total[-1]) == pytest.approx(0.5 + 0.01 * 2.0, abs=1e-4)
    assert "9 cuts" in text


def test_command_line_fails_on_a_missing_layout(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        tankres.main([str(tmp_path / "none.gds")])
    assert stop.value.code == 2
    assert "no such layout" in capsys.readouterr().err
