import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "counter_tb.py"
spec = importlib.util.spec_from_file_location("counter_tb", SCRIPT)
counter_tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter_tb)

PASSING = """failures = 0
unknown_outputs = 0
benches/counter_tb.sv:351: $finish called at 1586973319 (1ps)
"""

FAILING = """FAIL 2.33 GHz / 16, n = 1: count 16777213 (fffffd), expected 3
FAIL reset with clk_div stopped: in reset: 24 output bits unknown, 0 high (done 0, count xxxxxx)
FAIL 2.53 GHz / 16 across the 24-bit wrap, n = 40: count 120 (000078), expected 127
failures = 3
unknown_outputs = 24
benches/counter_tb.sv:351: $finish called at 1586973319 (1ps)
"""


# KNOWN OUTPUT

def test_passing_transcript():
    figures, failed = counter_tb.parse_figures(PASSING)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert failed == []


def test_failing_transcript():
    figures, failed = counter_tb.parse_figures(FAILING)
    assert figures == {"failures": 3, "unknown_outputs": 24}
    assert failed[1].startswith("FAIL reset with clk_div stopped")


# MISSING OR GARBLED

@pytest.mark.parametrize("name", ["failures", "unknown_outputs"])
def test_missing_line_fails(name):
    text = "\n".join(line for line in PASSING.splitlines() if not line.startswith(name))
    with pytest.raises(counter_tb.BenchError, match=name):
        counter_tb.parse_figures(text)


def test_empty_transcript_fails():
    with pytest.raises(counter_tb.BenchError):
        counter_tb.parse_figures("")


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures = ",
                                  "failures = 0 of 41", "failures=0"])
def test_garbled_number_fails(line):
    with pytest.raises(counter_tb.BenchError, match="garbled"):
        counter_tb.parse_figures(PASSING.replace("failures = 0", line))


def test_garbled_unknown_outputs_fails():
    with pytest.raises(counter_tb.BenchError, match="garbled"):
        counter_tb.parse_figures(PASSING.replace("unknown_outputs = 0", "unknown_outputs = X"))


def test_repeated_line_fails():
    with pytest.raises(counter_tb.BenchError, match="2 lines"):
        counter_tb.parse_figures(PASSING + "failures = 0\n")


def test_fail_lines_must_match_the_figure():
    with pytest.raises(counter_tb.BenchError, match="FAIL lines"):
        counter_tb.parse_figures(FAILING.replace("failures = 3", "failures = 2"))
    with pytest.raises(counter_tb.BenchError, match="FAIL lines"):
        counter_tb.parse_figures("FAIL n = 0 after reset: no DONE within 8 reference cycles\n" + PASSING)


# TOOLS

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(counter_tb.BenchError, match="not on PATH"):
        counter_tb.simulate(tmp_path)


def test_tool_exit_fails(tmp_path):
    with pytest.raises(counter_tb.BenchError, match="exited 3"):
        counter_tb.run_tool(["sh", "-c", "echo failures = 0; exit 3"], tmp_path / "tool.log", 10, tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module counter_tb;\n    logic missing_semicolon\nendmodule\n")
    monkeypatch.setattr(counter_tb, "SOURCES", [broken])
    with pytest.raises(counter_tb.BenchError, match="iverilog exited"):
        counter_tb.simulate(tmp_path)
