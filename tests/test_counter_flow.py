import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "counter_flow.py"
spec = importlib.util.spec_from_file_location("counter_flow", SCRIPT)
counter_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter_flow)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return counter_flow.read_text(CASES / name, name)


def worst(name):
    return counter_flow.worst_slacks(counter_flow.corner_slacks(case(name)))


# CORNER SLACK

def test_known_report():
    slacks = counter_flow.corner_slacks(case("counter_flow_corners.rpt"))
    assert slacks == {"slow": {"max": 1.5421, "min": 0.3120}, "fast": {"max": 3.0855, "min": 0.1003}}


def test_setup_and_hold_come_from_their_own_worst_corner():
    assert worst("counter_flow_corners.rpt") == (1.5421, 0.1003)


def test_corner_order_does_not_matter():
    assert worst("counter_flow_corners_fast_first.rpt") == (1.5421, 0.1003)


def test_negative_slack_keeps_its_sign():
    assert worst("counter_flow_corners_negative.rpt") == (-0.2130, -0.0125)


def test_missing_corner_fails():
    slacks = counter_flow.corner_slacks(case("counter_flow_corners_slow_only.rpt"))
    with pytest.raises(counter_flow.BenchError, match="fast"):
        counter_flow.worst_slacks(slacks)


def test_garbled_slack_fails():
    with pytest.raises(counter_flow.BenchError, match="not a number"):
        counter_flow.corner_slacks(case("counter_flow_corners_garbled.rpt"))


def test_untimed_corner_fails():
    with pytest.raises(counter_flow.BenchError, match="no timed"):
        counter_flow.corner_slacks(case("counter_flow_corners_untimed.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(counter_flow.BenchError, match="no corner slack report"):
        counter_flow.read_text(tmp_path / counter_flow.CORNER_REPORT, "corner slack report")


# ROUTING VIOLATIONS

def test_final_count_not_first_iteration():
    assert counter_flow.route_violations(case("counter_flow_route.json")) == 3


def test_missing_count_fails():
    with pytest.raises(counter_flow.BenchError, match="no detailedroute__route__drc_errors"):
        counter_flow.route_violations(case("counter_flow_route_no_count.json"))


def test_garbled_metrics_fail():
    with pytest.raises(counter_flow.BenchError, match="not JSON"):
        counter_flow.route_violations(case("counter_flow_route_garbled.json"))


# FLOW RUN

def stand_in_flow(tmp_path, monkeypatch, recipe):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n" + "".join(f"\t{line}\n" for line in recipe))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_failed_flow_fails(tmp_path, monkeypatch):
    stand_in_flow(tmp_path, monkeypatch, ["exit 3"])
    with pytest.raises(counter_flow.BenchError, match="exit 2"):
        counter_flow.main()


def test_flow_without_reports_fails(tmp_path, monkeypatch):
    stand_in_flow(tmp_path, monkeypatch, ["true"])
    with pytest.raises(counter_flow.BenchError, match="no corner slack report"):
        counter_flow.main()


def test_figures_from_the_flow_folders(tmp_path, monkeypatch, capsys):
    reports = "$(WORK_HOME)/reports/ihp-sg13g2/ilona_counter/base"
    logs = "$(WORK_HOME)/logs/ihp-sg13g2/ilona_counter/base"
    stand_in_flow(tmp_path, monkeypatch, [
        f"mkdir -p {reports} {logs}",
        f"cp {CASES / 'counter_flow_corners_fast_first.rpt'} {reports}/6_corner_slack.rpt",
        f"cp {CASES / 'counter_flow_route.json'} {logs}/5_2_route.json",
    ])
    counter_flow.main()
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 1.5421", "hold_slack_ns = 0.1003", "violations = 3"]
