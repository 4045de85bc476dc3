import math

import pytest

from ilona import waves

TANK_HZ = 2.5e9
STEP = 5e-12


def sine(frequency, stop, amplitude=1.0, phase=0.3, grow=None):
    time, values = [], []
    count = int(stop / STEP)
    for index in range(count + 1):
        t = index * STEP
        scale = amplitude if grow is None else amplitude * grow(t)
        time.append(t)
        values.append(scale * math.sin(2 * math.pi * frequency * t + phase))
    return time, values


def square(period, time, supply=1.2, offset=0.1e-9):
    return [supply if ((t - offset) % period) < period / 2 else 0.0 for t in time]


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# EDGES

def test_crossings_of_a_sine_give_its_frequency_and_direction():
    time, values = sine(TANK_HZ, 4e-9, phase=-0.5)
    first = 0.5 / (2 * math.pi * TANK_HZ)
    rising = waves.crossings(time, values, 0.0)
    falling = waves.crossings(time, values, 0.0, rising=False)
    assert 1 / waves.mean_period(rising) == pytest.approx(TANK_HZ, rel=1e-4)
    assert rising[0] == pytest.approx(first, abs=1e-13)
    assert falling[0] == pytest.approx(first + 0.5 / TANK_HZ, abs=1e-13)


def test_divided_frequency_is_ratio_over_period():
    edges = [index * 16 / TANK_HZ for index in range(6)]
    assert waves.divided_frequency(edges) == pytest.approx(TANK_HZ)
    assert waves.divided_frequency(edges, ratio=8) == pytest.approx(TANK_HZ / 2)


def test_division_error_is_zero_for_sixteen_and_large_for_seventeen():
    time, tank = sine(TANK_HZ, 60e-9)
    tank_edges = waves.crossings(time, tank, 0.0)
    good = [1e-9 + index * 16 / TANK_HZ for index in range(8)]
    bad = [1e-9 + index * 17 / TANK_HZ for index in range(8)]
    assert abs(waves.worst(waves.division_errors(tank_edges, good))) < 1e-3
    assert waves.worst(waves.division_errors(tank_edges, bad)) == pytest.approx(1 / 16, rel=1e-2)


def test_one_period_two_percent_long_is_found():
    time, tank = sine(TANK_HZ, 60e-9)
    tank_edges = waves.crossings(time, tank, 0.0)
    edges = [1e-9 + index * 16 / TANK_HZ for index in range(8)]
    edges[4:] = [edge + 0.02 * 16 / TANK_HZ for edge in edges[4:]]
    assert waves.worst(waves.division_errors(tank_edges, edges)) == pytest.approx(0.02, rel=0.05)


def test_worst_keeps_sign_in_either_order():
    assert waves.worst([0.01, -0.03, 0.02]) == -0.03
    assert waves.worst([0.02, -0.03, 0.01][::-1]) == -0.03
    assert waves.worst([-0.01, 0.04]) == 0.04
    assert waves.worst([0.04, -0.01]) == 0.04


def test_steady_from_finds_the_first_good_period_after_the_last_bad_one():
    time, tank = sine(TANK_HZ, 80e-9)
    tank_edges = waves.crossings(time, tank, 0.0)
    period = 16 / TANK_HZ
    edges = [1e-9, 1e-9 + 0.5 * period, 1e-9 + 2.5 * period]
    edges += [edges[-1] + index * period for index in range(1, 6)]
    assert waves.steady_from(tank_edges, edges) == pytest.approx(edges[2])


def test_divider_that_never_settles_fails():
    time, tank = sine(TANK_HZ, 40e-9)
    tank_edges = waves.crossings(time, tank, 0.0)
    edges = [1e-9 + index * 15 / TANK_HZ for index in range(5)]
    with pytest.raises(waves.WaveError):
        waves.steady_from(tank_edges, edges)


# ENVELOPE

def test_envelope_and_startup_of_a_growing_sine():
    tau = 5e-9
    grow = lambda t: 1 - math.exp(-t / tau)
    time, values = sine(TANK_HZ, 60e-9, amplitude=0.5, grow=grow)
    peaks = waves.envelope(time, values)
    final = waves.settled_amplitude(peaks, 50e-9)
    assert final == pytest.approx(0.5, rel=1e-3)
    expected = -tau * math.log(0.1)
    assert waves.startup_time(peaks, final, 0.0) == pytest.approx(expected, abs=0.25 / TANK_HZ)
    assert waves.startup_time(peaks, final, 2e-9) == pytest.approx(expected - 2e-9, abs=0.25 / TANK_HZ)


def test_startup_that_never_reaches_ninety_percent_fails():
    time, values = sine(TANK_HZ, 20e-9, amplitude=0.5)
    peaks = waves.envelope(time, values)
    with pytest.raises(waves.WaveError):
        waves.startup_time(peaks, 0.6, 0.0)


def test_mean_between_integrates_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert waves.mean_between(time, values, 0.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(waves.WaveError):
        waves.mean_between(time, values, 2.0, 4.0)


# TANK FIGURES

def test_fixed_capacitance_inverts_the_series_resonance():
    henry, temp, fixed, sensor = 1.8e-9, 85.0, 1.25e-12, 1.0e-12
    resistance = waves.coil_resistance(temp)
    assert resistance == pytest.approx(2.714 * (1 + 3.8e-3 * 58))
    omega = math.sqrt(1 / (henry * (fixed + sensor)) - (resistance / henry) ** 2)
    found = waves.fixed_capacitance(omega / (2 * math.pi), sensor, temp, henry)
    assert found == pytest.approx(fixed, rel=1e-9)
    plain = 1 / (henry * omega ** 2) - sensor
    assert plain - found > 5e-15


def test_tuning_span_step_and_worst_capacitance():
    sensors = [0.8e-12, 0.9e-12, 1.0e-12, 1.1e-12, 1.2e-12]
    fixed = [1.20e-12, 1.22e-12, 1.21e-12, 1.20e-12, 1.20e-12]
    resistance = waves.coil_resistance(27.0)
    frequencies = [math.sqrt(1 / (1.8e-9 * (c + s)) - (resistance / 1.8e-9) ** 2) / (2 * math.pi)
                   for c, s in zip(fixed, sensors)]
    figures = waves.tuning(frequencies, sensors, 27.0)
    low, high = frequencies[0], frequencies[-1]
    assert figures["span_pct"] == pytest.approx(100 * (low - high) / ((low + high) / 2))
    assert figures["step_min_mhz"] == pytest.approx(min(a - b for a, b in zip(frequencies, frequencies[1:])) / 1e6)
    assert figures["c_fixed_pf"] == pytest.approx(1.22, rel=1e-9)


def test_tuning_that_rises_with_capacitance_gives_a_negative_step():
    sensors = [0.8e-12, 0.9e-12, 1.0e-12]
    figures = waves.tuning([2.6e9, 2.62e9, 2.5e9], sensors, 27.0)
    assert figures["step_min_mhz"] == pytest.approx(-20.0)
    figures = waves.tuning([2.6e9, 2.5e9, 2.52e9], sensors, 27.0)
    assert figures["step_min_mhz"] == pytest.approx(-20.0)


def test_tuning_rejects_unsorted_or_short_input():
    with pytest.raises(waves.WaveError):
        waves.tuning([2.6e9, 2.5e9], [1.0e-12, 0.9e-12], 27.0)
    with pytest.raises(waves.WaveError):
        waves.tuning([2.6e9], [1.0e-12], 27.0)


def test_pushing_is_magnitude_per_volt():
    assert waves.pushing(2.50e9, 2.506e9, 1.14, 1.26) == pytest.approx(50.0)
    assert waves.pushing(2.506e9, 2.50e9, 1.14, 1.26) == pytest.approx(50.0)
    with pytest.raises(waves.WaveError):
        waves.pushing(2.5e9, 2.5e9, 1.26, 1.14)


# RECORDS

def test_oscillation_from_a_record(tmp_path):
    time, tank = sine(TANK_HZ, 60e-9, amplitude=0.6)
    divided = square(16 / TANK_HZ, time)
    current = [-2.0e-3] * len(time)
    record = tmp_path / "main.txt"
    write(record, ["time", "v(tankp)", "v(tankn)", "v(clkdiv)", "i(vdd)", "i(vddd)"],
          [time, [v / 2 + 0.45 for v in tank], [-v / 2 + 0.45 for v in tank], divided, current, [-1e-3] * len(time)])
    figures = waves.oscillation(waves.read_table(record), 10e-9, 1.2)
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert figures["f_tank_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert figures["amp_mv"] == pytest.approx(600, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(3.0, rel=1e-6)
    assert figures["div_err_pct"] < 0.2


def test_garbled_records_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(bad)
    bad.write_text("volts v(a)\n0 1\n1 2\n2 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(bad)
    bad.write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(bad)
    bad.write_text("time v(a)\n0 1\n1e-9 2 7\n2e-9 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(bad)
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(waves.WaveError):
        waves.column(waves.read_table(good), "v(tankp)")


def test_stopped_divider_fails(tmp_path):
    time, tank = sine(TANK_HZ, 30e-9, amplitude=0.6)
    record = tmp_path / "stopped.txt"
    write(record, ["time", "v(tankp)", "v(tankn)", "v(clkdiv)"], [time, tank, [0.0] * len(time), [0.0] * len(time)])
    with pytest.raises(waves.WaveError):
        waves.oscillation(waves.read_table(record), 5e-9, 1.2)


def test_command_line_reports_a_missing_record(tmp_path, capsys):
    code = waves.main(["main", str(tmp_path / "absent.txt"), "--supply", "1.2"])
    assert code == 2
    assert "no such record" in capsys.readouterr().err


def test_tuning_command_prints_each_point_and_fails_without_a_range(tmp_path, capsys):
    paths = []
    for index, frequency in enumerate([2.62e9, 2.57e9, 2.52e9]):
        time, tank = sine(frequency, 40e-9, amplitude=0.6)
        divided = square(16 / frequency, time)
        path = tmp_path / f"tuning_{index}"
        write(path, ["time", "v(tankp)", "v(tankn)", "v(clkdiv)"], [time, tank, [0.0] * len(time), divided])
        paths.append(str(path))
    arguments = ["tuning", *paths, "--supply", "1.2", "--settle", "5e-9", "--temp", "27"]
    assert waves.main(arguments + ["--sensor-range", "0.8e-12", "1.2e-12"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_800ff_ghz"]) == pytest.approx(2.62, rel=1e-3)
    assert float(printed["f_1000ff_ghz"]) == pytest.approx(2.57, rel=1e-3)
    assert float(printed["f_1200ff_ghz"]) == pytest.approx(2.52, rel=1e-3)
    assert float(printed["step_min_mhz"]) == pytest.approx(50, rel=0.05)
    assert waves.main(arguments) == 2


def test_tank_frequency_counts_from_start(tmp_path):
    # 2.0 GHz before 5 ns, 2.5 GHz after: only the later edges count
    times = [step * 1e-12 for step in range(12001)]
    phase = [2 * math.pi * (2.0e9 * t if t < 5e-9 else 2.0e9 * 5e-9 + 2.5e9 * (t - 5e-9)) for t in times]
    table = {"time": times, "v(tankp)": [0.6 + 0.2 * math.sin(p) for p in phase],
             "v(tankn)": [0.6 - 0.2 * math.sin(p) for p in phase]}
    assert waves.tank_frequency(table, 5.2e-9) == pytest.approx(2.5e9, rel=1e-3)
    assert waves.tank_frequency(table, 0.0) < 2.45e9
    swapped = dict(table, **{"v(tankp)": table["v(tankn)"], "v(tankn)": table["v(tankp)"]})
    assert waves.tank_frequency(swapped, 5.2e-9) == pytest.approx(2.5e9, rel=1e-3)
    with pytest.raises(waves.WaveError):
        waves.tank_frequency(table, 11.9e-9)
    with pytest.raises(waves.WaveError):
        waves.tank_frequency({"time": times, "v(tankp)": table["v(tankp)"]}, 0.0)
