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
