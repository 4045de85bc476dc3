import subprocess
import sys
from pathlib import Path

import pytest

from ilona import rules

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([sys.executable, str(CASES / "rule_cases.py")], check=True)


def figures(name):
    return rules.measure(CASES / f"{name}.gds")


# LU.B

@pytest.mark.parametrize("gap", [19, 21])
def test_tie_distance(gap):
    assert figures(f"tie_{gap}um")["lub_um"] == pytest.approx(gap, abs=0.02)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_farthest_area_wins_in_either_order(order):
    assert figures(f"tie_pair_{order}")["lub_um"] == pytest.approx(17, abs=0.02)


def test_well_and_uncontacted_pSD_are_left_out():
    assert figures("tie_well_and_uncontacted")["lub_um"] == pytest.approx(10, abs=0.02)


def test_no_tie_fails():
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        figures("tie_missing")


# WIDE-METAL SPACING

@pytest.mark.parametrize("metal, rule", [("metal1", "M1.e"), ("metal2", "M2.e"), ("topmetal2", "TM2.bR")])
@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_short_space_beside_wide_line(metal, rule, order):
    short = figures(f"{metal}_short_{order}")
    assert short["wide_space_violations"] == 1
    assert short["by_rule"][rule] == 1
    assert figures(f"{metal}_legal_{order}")["wide_space_violations"] == 0


def test_short_run_is_legal():
    assert figures("metal1_short_run")["wide_space_violations"] == 0


def test_narrow_pair_is_legal():
    assert figures("metal1_narrow_pair")["wide_space_violations"] == 0


# BAD INPUT

def test_missing_file_fails():
    with pytest.raises(rules.RuleError, match="no such layout"):
        rules.measure(CASES / "absent.gds")


def test_garbled_file_fails():
    with pytest.raises(rules.RuleError, match="not a readable layout"):
        rules.measure(CASES / "garbled.gds")


def test_command_line_fails_on_bad_input(capsys):
    assert rules.main([str(CASES / "garbled.gds")]) == 2
    assert "ilona.rules" in capsys.readouterr().err


def test_netlist_must_hold_the_top_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tie_19um a b\n.ends\n")
    assert rules.measure(CASES / "tie_19um.gds", netlist)["lub_um"] == pytest.approx(19, abs=0.02)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(rules.RuleError, match="no subcircuit tie_19um"):
        rules.measure(CASES / "tie_19um.gds", netlist)
    with pytest.raises(rules.RuleError, match="no such netlist"):
        rules.measure(CASES / "tie_19um.gds", tmp_path / "absent.spice")
