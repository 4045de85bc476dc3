import importlib.util
from pathlib import Path

import pytest

from ilona import bench

spec = importlib.util.spec_from_file_location("trim", Path(__file__).resolve().parent.parent / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def linear(start, step):
    return lambda code: start - step * code


@pytest.mark.parametrize("start, expected", [
    (2.50, 6),     # 5.83 LSB above target: code 6 lies 2 MHz below, code 5 lies 10 MHz above
    (2.493, 5),    # 5.25 LSB: code 5 lies 3 MHz above, code 6 lies 9 MHz below
    (2.70, 15),    # every code above target
    (2.40, 0),     # every code below target
])
def test_search_picks_the_nearest_code(start, expected):
    frequency = linear(start, 0.012)
    code, _ = trim.successive_approximation(frequency, 2.43)
    assert code == expected
    assert code == min(range(16), key=lambda c: abs(frequency(c) - 2.43))


def test_search_is_msb_first_and_short():
    calls = []

    def frequency(code):
        calls.append(code)
        return 2.50 - 0.012 * code

    trim.successive_approximation(frequency, 2.43)
    assert calls[0] == 8
    assert len(calls) <= 6


def test_deck_sets_each_bit():
    text = trim.deck(Path("/root"), "h.spice", "n.spice", 0b1010, 26.0, "r.txt")
    assert "b0=0 b1=1 b2=0 b3=1" in text
    assert "tran 2p 26.0n" in text


def test_simulation_failure_is_an_error(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    def fake_run(command, stdout, stderr, cwd):
        stdout.write("Error: no such model\n")
        return Done()

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    with pytest.raises(trim.BenchError):
        trim.simulate(tmp_path, "search_0", "* deck\n")
