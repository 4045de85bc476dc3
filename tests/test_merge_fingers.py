import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """.subckt pair OUTP OUTN TAIL
X0 OUTP GP TAIL TAIL sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 TAIL GP OUTP TAIL sg13_lv_pmos ad=3p pd=7u as=4p ps=8u w=5u l=0.13u pre_layout=0
X2 OUTN GP TAIL TAIL sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X3 OUTP GP TAIL TAIL sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.2u pre_layout=0
X4 GP OUTN VSS cap_cmim l=16u w=16u
Cw0 OUTP VSS 1.5e-15
.ends
"""


def instances(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            found[tuple(words[1:5]) + (dict(w.split("=") for w in words[6:])["l"],)] = dict(w.split("=") for w in words[6:])
    return found


def test_fingers_on_the_same_nets_merge_with_swapped_drain_and_source():
    merged = instances(merge_fingers.merge(EXTRACTED.splitlines()))
    pair = merged[("OUTP", "GP", "TAIL", "TAIL", "0.13u")]
    assert float(pair["w"]) == pytest.approx(10e-6)
    assert pair["ng"] == "2"
    # X1 runs from TAIL to OUTP, so its source area joins X0's drain area
    assert float(pair["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert float(pair["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(pair["pd"]) == pytest.approx(5e-6 + 8e-6)
    assert float(pair["ps"]) == pytest.approx(6e-6 + 7e-6)


def test_merged_instances_take_the_summed_areas():
    # with pre_layout=0 the kit's model replaces the given areas by its own estimate from w and ng,
    # which dropped about 70 fF from the gm cell
    for fields in instances(merge_fingers.merge(EXTRACTED.splitlines())).values():
        assert fields["pre_layout"] == "1"


def test_other_nets_or_lengths_stay_apart():
    merged = instances(merge_fingers.merge(EXTRACTED.splitlines()))
    assert len(merged) == 3
    assert merged[("OUTN", "GP", "TAIL", "TAIL", "0.13u")]["ng"] == "1"
    assert merged[("OUTP", "GP", "TAIL", "TAIL", "0.2u")]["ng"] == "1"


def test_other_lines_are_kept_in_place():
    lines = merge_fingers.merge(EXTRACTED.splitlines())
    assert lines[0].startswith(".subckt pair")
    assert "X4 GP OUTN VSS cap_cmim l=16u w=16u" in lines
    assert "Cw0 OUTP VSS 1.5e-15" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("bad, match", [
    ("X9 A B C D sg13_lv_nmos w=1u", "no l"),
    ("X9 A B C D sg13_lv_nmos w=1u l=0.13u ad", "no name=value"),
    ("X9 A B C D sg13_lv_nmos w=1q l=0.13u", "not a number"),
])
def test_garbled_lines_fail(bad, match):
    with pytest.raises(merge_fingers.NetlistError, match=match):
        merge_fingers.merge([bad])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
