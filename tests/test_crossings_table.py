import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "crossings_table", Path(__file__).resolve().parent.parent / "benches" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

MAIN_LOG = """# simulating main at ss_1p08V_85C
main ss_1p08V_85C: f_ghz=2.4416, amp_mv=705.48
row function_typ, met on the schematic: 2.44163 GHz (at least 2.33, at most 2.53) at ss_1p08V_85C
row supply_current, missed: 7.2 mA (at most 7) at ss_1p08V_85C
Not a sign-off. Schematic of ilona_buffer, ilona_prescaler; runs in build/crossings/main.ss_1p08V_85C/spec
exit 0
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_figures_rows_and_exit_are_read(tmp_path):
    run = crossings_table.read_log(write(tmp_path, "main.ss_1p08V_85C.log", MAIN_LOG))
    assert run["bench"] == "main" and run["corner"] == "ss_1p08V_85C"
    assert run["figures"] == {"f_ghz": "2.4416", "amp_mv": "705.48"}
    assert run["rows"] == [("function_typ", "met", "2.44163"), ("supply_current", "missed", "7.2")]
    assert run["status"] == 0


def test_a_failed_run_is_recorded_with_its_last_line(tmp_path):
    log = "# simulating\nngspice: timestep too small\nexit 1\n"
    run = crossings_table.read_log(write(tmp_path, "bufloop.ff_1p08V_85C.log", log))
    assert run["status"] == 1 and run["figures"] == {}
    assert "failed (exit 1): ngspice: timestep too small" in "\n".join(crossings_table.table([run]))


@pytest.mark.parametrize("text, match", [
    (MAIN_LOG.replace("exit 0\n", ""), "no exit line"),
    ("exit 0\n", "no figures"),
    (MAIN_LOG.replace("main ss_1p08V_85C:", "main ff_1p08V_85C:"), "figures of main ff_1p08V_85C"),
])
def test_incomplete_or_garbled_logs_fail(tmp_path, text, match):
    with pytest.raises(crossings_table.LogError, match=match):
        crossings_table.read_log(write(tmp_path, "main.ss_1p08V_85C.log", text))


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings_table.main(["crossings_table.py", str(tmp_path)])


# SUMMARY

TRIM_LOG = """trim fs_wcs_1p08V_m40C: code=3, f_ghz=2.4311, div_err_pct=0.012
exit 0
"""
STARTUP_LOG = """startup fs_wcs_1p08V_m40C: startup_ns=24.5, amp_mv=880.1, clk_ns=17.2
exit 0
"""


def summary_cells(lines):
    items = [line.split("- ", 1)[1] for line in lines if line.lstrip("* ").startswith("- ")]
    width = len(crossings_table.SUMMARY) + 1
    header, rows = items[:width], items[width:]
    assert header[0] == "Corner" and len(rows) % width == 0
    names = [name.strip("`") for name in header[1:]]
    return {rows[i]: dict(zip(names, rows[i + 1:i + width])) for i in range(0, len(rows), width)}


def test_the_summary_places_each_figure_under_its_corner(tmp_path):
    hot = MAIN_LOG.replace("amp_mv=705.48", "amp_mv=705.48, tail_ratio=0.866")
    cold = hot.replace("ss_1p08V_85C", "fs_wcs_1p08V_m40C").replace("2.4416", "2.4090").replace("0.866", "0.912")
    runs = [crossings_table.read_log(write(tmp_path, "main.ss_1p08V_85C.log", hot)),
            crossings_table.read_log(write(tmp_path, "main.fs_wcs_1p08V_m40C.log", cold)),
            crossings_table.read_log(write(tmp_path, "trim.fs_wcs_1p08V_m40C.log", TRIM_LOG)),
            crossings_table.read_log(write(tmp_path, "startup.fs_wcs_1p08V_m40C.log", STARTUP_LOG))]
    cells = summary_cells(crossings_table.summary(runs))
    assert list(cells) == ["fs_wcs_1p08V_m40C", "ss_1p08V_85C"]
    assert cells["ss_1p08V_85C"]["main.f_ghz"] == "2.4416"
    assert cells["fs_wcs_1p08V_m40C"]["main.f_ghz"] == "2.4090"
    assert cells["ss_1p08V_85C"]["main.tail_ratio"] == "0.866"
    assert cells["fs_wcs_1p08V_m40C"]["main.tail_ratio"] == "0.912"
    assert cells["fs_wcs_1p08V_m40C"]["trim.f_ghz"] == "2.4311"
    assert cells["fs_wcs_1p08V_m40C"]["startup.startup_ns"] == "24.5"
    assert cells["fs_wcs_1p08V_m40C"]["startup.amp_mv"] == "880.1"
    assert cells["ss_1p08V_85C"]["trim.f_ghz"] == "\u2014"


def test_a_bench_that_did_not_run_is_a_dash(tmp_path):
    runs = [crossings_table.read_log(write(tmp_path, "trim.fs_wcs_1p08V_m40C.log", TRIM_LOG))]
    cells = summary_cells(crossings_table.summary(runs))["fs_wcs_1p08V_m40C"]
    assert cells.pop("trim.f_ghz") == "2.4311"
    assert set(cells.values()) == {"\u2014"}


def test_a_failed_run_is_failed_in_the_summary(tmp_path):
    log = "# simulating\nngspice: timestep too small\nexit 1\n"
    runs = [crossings_table.read_log(write(tmp_path, "startup.tt_wcs_1p08V_85C.log", log))]
    cells = summary_cells(crossings_table.summary(runs))["tt_wcs_1p08V_85C"]
    assert cells["startup.startup_ns"] == cells["startup.amp_mv"] == "failed (exit 1)"
    assert cells["main.f_ghz"] == "\u2014"


def test_a_missed_row_is_listed_with_the_exit(tmp_path):
    log = "main typ_1p20V_27C: f_ghz=2.55\nrow function_typ, missed on the schematic: 2.55 GHz\nexit 1\n"
    run = crossings_table.read_log(write(tmp_path, "main.typ_1p20V_27C.log", log))
    assert "function_typ missed (2.55) (exit 1)" in "\n".join(crossings_table.table([run]))


def test_a_run_that_missed_a_row_keeps_its_figures(tmp_path):
    log = STARTUP_LOG.replace("exit 0", "exit 1")
    runs = [crossings_table.read_log(write(tmp_path, "startup.fs_wcs_1p08V_m40C.log", log))]
    cells = summary_cells(crossings_table.summary(runs))["fs_wcs_1p08V_m40C"]
    assert cells["startup.startup_ns"] == "24.5 (exit 1)"
    assert cells["startup.amp_mv"] == "880.1 (exit 1)"


def test_a_finished_run_without_its_summary_figure_fails(tmp_path):
    log = STARTUP_LOG.replace("startup_ns=24.5, ", "")
    runs = [crossings_table.read_log(write(tmp_path, "startup.fs_wcs_1p08V_m40C.log", log))]
    with pytest.raises(crossings_table.LogError, match="no figure startup_ns"):
        crossings_table.summary(runs)


@pytest.mark.parametrize("text", [
    STARTUP_LOG.replace("exit 0\n", ""),
    STARTUP_LOG.replace("startup_ns=24.5, ", ""),
    STARTUP_LOG.replace("startup fs_wcs_1p08V_m40C:", "startup fs_bcs_1p32V_85C:"),
])
def test_a_garbled_log_stops_the_tables(tmp_path, capsys, text):
    write(tmp_path, "trim.fs_wcs_1p08V_m40C.log", TRIM_LOG)
    write(tmp_path, "startup.fs_wcs_1p08V_m40C.log", text)
    with pytest.raises(SystemExit) as stop:
        crossings_table.main(["crossings_table.py", str(tmp_path)])
    assert "startup" in str(stop.value.code)
    assert "Summary" not in capsys.readouterr().out


def test_the_tables_cover_every_bench_present(tmp_path, capsys):
    write(tmp_path, "trim.fs_wcs_1p08V_m40C.log", TRIM_LOG)
    write(tmp_path, "startup.fs_wcs_1p08V_m40C.log", STARTUP_LOG)
    crossings_table.main(["crossings_table.py", str(tmp_path)])
    out = capsys.readouterr().out
    assert out.index("Summary") < out.index("``startup``") < out.index("``trim``")
    assert "startup_ns 24.5, amp_mv 880.1, clk_ns 17.2" in out
