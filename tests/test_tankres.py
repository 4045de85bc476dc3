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
