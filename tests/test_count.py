import pytest

from ilona import count

SUPPLY = 1.2
STEP = 0.05e-9
REFERENCE_PERIOD = 20e-9
FIRST_REFERENCE = 1e-9
START_RISE = 71e-9  # E0 is the fifth reference edge, at 81 ns
NAMES = ["time", "v(clkdiv)", "v(clk_ref)", "v(start)", "v(count)", "v(done)"]

# Divided pulses in each reference period, all different, so a window off by one reference edge
# at either end, or shifted by one, changes the count by more than one. One more pulse rises just
# before E0 and falls after it, so counting falling edges reads one fewer.
PULSES_PER_PERIOD = [1, 2, 4, 7, 11, 16, 3]
PULSE_WIDTH = 0.3e-9


def reference_edge(index):
    return FIRST_REFERENCE + index * REFERENCE_PERIOD


def divided_pulses():
    pulses = []
    for period, number in enumerate(PULSES_PER_PERIOD):
        spacing = REFERENCE_PERIOD / number
        rises = [reference_edge(period) + (k + 0.5) * spacing for k in range(number)]
        pulses += [(rise, rise + PULSE_WIDTH) for rise in rises]
    return pulses + [(reference_edge(4) - 0.2e-9, reference_edge(4) + 0.2e-9)]


def record(path, count_value, gate=2, start=START_RISE, done=True, stop=None):
    done_time = reference_edge(4 + gate) + 30e-12
    stop = stop if stop is not None else done_time + 2e-9
    pulses = divided_pulses()
    rows = []
    for index in range(int(stop / STEP) + 1):
        t = index * STEP
        divided = SUPPLY if any(rise <= t < fall for rise, fall in pulses) else 0.0
        phase = (t - FIRST_REFERENCE) % REFERENCE_PERIOD
        reference = SUPPLY if t >= FIRST_REFERENCE and phase < REFERENCE_PERIOD / 2 else 0.0
        finished = done and t >= done_time
        rows.append([t, divided, reference, SUPPLY if t >= start else 0.0,
                     count_value if finished else 0.0, 1.0 if finished else 0.0])
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys, gate=2):
    status = count.main([str(path), "--supply", str(SUPPLY), "--gate", str(gate)])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


# KNOWN ANSWERS

def test_window_runs_from_two_edges_before_e0_for_the_gate(tmp_path, capsys):
    status, figures, _ = run(record(tmp_path / "count.txt", 12), capsys)
    assert status == 0
    assert figures == {"error_counts": 0, "count": 12, "edges": 12}


def test_one_period_gate_holds_the_third_period_only(tmp_path, capsys):
    status, figures, _ = run(record(tmp_path / "count.txt", 4, gate=1), capsys, gate=1)
    assert status == 0
    assert figures["edges"] == 4


@pytest.mark.parametrize("value, error", [(13, 1), (10, 2), (24, 12)])
def test_error_is_the_magnitude_of_the_difference(tmp_path, capsys, value, error):
    status, figures, _ = run(record(tmp_path / "count.txt", value), capsys)
    assert status == 0
    assert figures["count"] == value
    assert figures["error_counts"] == error


def test_gate_window_edges():
    edges = [reference_edge(index) for index in range(8)]
    first, last, launch = count.gate_window(edges, START_RISE, 2)
    assert (first, last, launch) == (edges[2], edges[4], edges[4])


# RECORDS THAT MUST FAIL

def test_missing_record_fails(tmp_path, capsys):
    status, _, error = run(tmp_path / "absent.txt", capsys)
    assert status != 0
    assert "no such record" in error


def test_done_never_rising_fails(tmp_path, capsys):
    status, _, error = run(record(tmp_path / "count.txt", 12, done=False), capsys)
    assert status != 0
    assert "DONE never rises" in error


def test_fewer_than_two_edges_before_e0_fails(tmp_path, capsys):
    status, _, error = run(record(tmp_path / "count.txt", 12, start=15e-9), capsys)
    assert status != 0
    assert "reference edges precede E0" in error


def test_record_ending_before_count_settles_fails(tmp_path, capsys):
    path = record(tmp_path / "count.txt", 12, stop=reference_edge(6) + 0.06e-9)
    status, _, error = run(path, capsys)
    assert status != 0
    assert "before COUNT settles" in error


def test_count_between_integers_fails(tmp_path, capsys):
    status, _, error = run(record(tmp_path / "count.txt", 10.5), capsys)
    assert status != 0
    assert "not a count" in error


def test_garbled_record_fails(tmp_path, capsys):
    path = record(tmp_path / "count.txt", 12)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run(path, capsys)
    assert status != 0
    assert "line 201" in error


def test_record_without_done_column_fails(tmp_path, capsys):
    path = record(tmp_path / "count.txt", 12)
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run(path, capsys)
    assert status != 0
    assert "v(done)" in error
