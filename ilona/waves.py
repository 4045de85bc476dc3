"""Edge, envelope and division measurements on ngspice transient records."""

import argparse
import math
import sys
from pathlib import Path

DIVIDE_RATIO = 16
DIVIDE_TOLERANCE = 0.01


class WaveError(ValueError):
    """A record that can't be measured: missing, garbled, or without the edges asked for."""


# READING

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = lines[0]
    if names[0].lower() != "time":
        raise WaveError(f"{path}: the first column is {names[0]!r}, not time")
    columns = {name.lower(): [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}, line {number}: {len(words)} fields for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise WaveError(f"{path}, line {number}: {error}") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(columns, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not rise")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveError(f"the record has no column {name!r} (it has {', '.join(table)})") from None


# EDGES

def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def after(times, start):
    return [value for value in times if value >= start]


def mean_period(edges):
    if len(edges) < 2:
        raise WaveError(f"{len(edges)} edges: a period needs two")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def tank_frequency(table, start):
    """Frequency of the differential tank voltage from its rising zero crossings at or after start."""
    time = column(table, "time")
    tank = [p - n for p, n in zip(column(table, "v(tankp)"), column(table, "v(tankn)"))]
    return 1 / mean_period(after(crossings(time, tank, 0.0), start))


def divided_frequency(div_edges, ratio=DIVIDE_RATIO):
    """Input frequency as ratio over the mean period of the divided clock."""
    return ratio / mean_period(div_edges)


def division_errors(tank_edges, div_edges, ratio=DIVIDE_RATIO):
    """For each divided period, its relative deviation from ratio tank periods of that same span."""
    errors = []
    for start, stop in zip(div_edges, div_edges[1:]):
        inside = [edge for edge in tank_edges if start <= edge <= stop]
        if len(inside) < 2:
            raise WaveError(f"no tank period lies within the divided period from {start:.4g} s to {stop:.4g} s")
        errors.append((stop - start) / (ratio * mean_period(inside)) - 1.0)
    if not errors:
        raise WaveError("no whole divided period to judge")
    return errors


def worst(errors):
    """The error of largest magnitude, sign kept."""
    return max(errors, key=abs)


def steady_from(tank_edges, div_edges, ratio=DIVIDE_RATIO, tolerance=DIVIDE_TOLERANCE):
    """The divided edge after which every later period lies within tolerance of ratio tank periods."""
    errors = division_errors(tank_edges, div_edges, ratio)
    index = len(errors)
    while index > 0 and abs(errors[index - 1]) <= tolerance:
        index -= 1
    if index == len(errors):
        raise WaveError("the last divided period is not within tolerance: the divider never settles")
    return div_edges[index]


# ENVELOPE

def envelope(time, values):
    """Peak magnitude of each half cycle between zero crossings, at the time of the peak."""
    peaks, start = [], None
    for index in range(1, len(time)):
        if (values[index - 1] < 0) != (values[index] < 0):
            if start is not None:
                part = range(start, index)
                top = max(part, key=lambda k: abs(values[k]))
                peaks.append((time[top], abs(values[top])))
            start = index
    return peaks


def settled_amplitude(peaks, start):
    chosen = [amplitude for when, amplitude in peaks if when >= start]
    if len(chosen) < 4:
        raise WaveError(f"{len(chosen)} half-cycle peaks after {start:.4g} s: too few for an amplitude")
    return sum(chosen) / len(chosen)


def startup_time(peaks, final, enable_time, fraction=0.9):
    """Time from enable to the envelope's last upward crossing of fraction times the final amplitude."""
    level = fraction * final
    if not peaks or peaks[-1][1] < level:
        raise WaveError(f"the envelope ends below {level:.4g}: start-up did not finish within the record")
    below = [index for index, (when, amplitude) in enumerate(peaks) if amplitude < level and when > enable_time]
    if not below:
        crossing = max(enable_time, peaks[0][0])
    else:
        (t0, a0), (t1, a1) = peaks[below[-1]], peaks[below[-1] + 1]
        crossing = t0 + (level - a0) / (a1 - a0) * (t1 - t0)
    return crossing - enable_time


def mean_between(time, values, start, stop):
    """Trapezoidal mean of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    area, points = 0.0, [(t, v) for t, v in zip(time, values) if start < t < stop]
    points = [(start, interpolate(time, values, start)), *points, (stop, interpolate(time, values, stop))]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def interpolate(time, values, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise WaveError(f"{when:.4g} s lies after the record")


# FIGURES

def oscillation(table, settle, supply, ratio=DIVIDE_RATIO):
    """Frequency, division error, amplitude and mean supply current of one settled run."""
    time = column(table, "time")
    tank = [p - n for p, n in zip(column(table, "v(tankp)"), column(table, "v(tankn)"))]
    divided = column(table, "v(clkdiv)")
    tank_edges = after(crossings(time, tank, 0.0), settle)
    div_edges = after(crossings(time, divided, supply / 2), settle)
    if len(div_edges) < 3:
        raise WaveError(f"{len(div_edges)} divided edges after {settle:.4g} s: the divider is not running")
    figures = {
        "f_ghz": divided_frequency(div_edges, ratio) / 1e9,
        "f_tank_ghz": 1 / mean_period(tank_edges) / 1e9,
        "div_err_pct": 100 * abs(worst(division_errors(tank_edges, div_edges, ratio))),
        "amp_mv": 1000 * settled_amplitude(envelope(time, tank), settle),
    }
    currents = [name for name in table if name.startswith("i(")]
    if currents:
        total = [-sum(values) for values in zip(*(table[name] for name in currents))]
        figures["idd_ma"] = 1000 * mean_between(time, total, div_edges[0], div_edges[-1])
    return figures


def coil_resistance(temp, ohms=2.714, tc=3.8e-3):
    return ohms * (1 + tc * (temp - 27.0))


def fixed_capacitance(frequency, sensor, temp, henry=1.8e-9):
    """Tank capacitance beside the sensor: 1 / (L (w^2 + (R/L)^2)) - C_sensor, series R in the coil."""
    omega = 2 * math.pi * frequency
    return 1 / (henry * (omega ** 2 + (coil_resistance(temp) / henry) ** 2)) - sensor


def tuning(frequencies, sensors, temp):
    """Span, least step and fixed capacitance over a rising list of sensor values."""
    if len(frequencies) != len(sensors) or len(sensors) < 2:
        raise WaveError("tuning needs one frequency for each of two or more sensor values")
    if any(later <= earlier for earlier, later in zip(sensors, sensors[1:])):
        raise WaveError("sensor values must rise")
    low, high = frequencies[0], frequencies[-1]
    return {
        "span_pct": 100 * (low - high) / ((low + high) / 2),
        "step_min_mhz": min(earlier - later for earlier, later in zip(frequencies, frequencies[1:])) / 1e6,
        "c_fixed_pf": max(fixed_capacitance(f, c, temp) for f, c in zip(frequencies, sensors)) * 1e12,
    }


def pushing(low_frequency, high_frequency, low_volts, high_volts):
    if high_volts <= low_volts:
        raise WaveError("the high supply must lie above the low one")
    return abs(high_frequency - low_frequency) / (high_volts - low_volts) / 1e6


# COMMAND LINE

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilona.waves", description=__doc__)
    parser.add_argument("kind", choices=["main", "startup", "tuning", "pushing", "drift"])
    parser.add_argument("records", nargs="+", help="wrdata files, in the order that the kind needs")
    parser.add_argument("--settle", type=float, default=40e-9, help="start of the settled window (s)")
    parser.add_argument("--supply", type=float, nargs="+", required=True, help="supply of each record (V)")
    parser.add_argument("--enable", type=float, default=5e-9, help="EN edge (s), for startup")
    parser.add_argument("--sensor-range", type=float, nargs=2, help="first and last sensor (F), evenly spaced over the records, for tuning")
    parser.add_argument("--temp", type=float, nargs="*", default=[27.0], help="temperature of each record (C)")
    arguments = parser.parse_args(argv)
    try:
        show(run(arguments))
    except WaveError as error:
        print(f"ilona.waves: {error}", file=sys.stderr)
        return 2
    return 0


def run(arguments):
    records = [read_table(path) for path in arguments.records]
    supplies = arguments.supply * len(records) if len(arguments.supply) == 1 else arguments.supply
    if len(supplies) != len(records):
        raise WaveError(f"{len(supplies)} supplies for {len(records)} records")
    settled = [oscillation(table, arguments.settle, supply) for table, supply in zip(records, supplies)]
    errors = {"div_err_pct": max(figures["div_err_pct"] for figures in settled)}

    if arguments.kind == "main":
        return settled[0]

    if arguments.kind == "startup":
        if len(records) != 2:
            raise WaveError("startup needs the reference record and the enabled one")
        reference, enabled = records
        final = settled[0]["amp_mv"] / 1000
        time = column(enabled, "time")
        tank = [p - n for p, n in zip(column(enabled, "v(tankp)"), column(enabled, "v(tankn)"))]
        divided = column(enabled, "v(clkdiv)")
        tank_edges = crossings(time, tank, 0.0)
        div_edges = crossings(time, divided, supplies[1] / 2)
        return {
            "startup_ns": 1e9 * startup_time(envelope(time, tank), final, arguments.enable),
            "clk_ns": 1e9 * (steady_from(tank_edges, after(div_edges, arguments.enable)) - arguments.enable),
            "amp_mv": settled[0]["amp_mv"],
            **errors,
        }

    if arguments.kind == "tuning":
        if not arguments.sensor_range:
            raise WaveError("tuning needs --sensor-range")
        first, last = arguments.sensor_range
        steps = len(records) - 1
        sensors = [first + (last - first) * index / steps for index in range(len(records))]
        figures = tuning([one["f_ghz"] * 1e9 for one in settled], sensors, arguments.temp[0])
        points = {f"f_{round(sensor * 1e15)}ff_ghz": one["f_ghz"] for sensor, one in zip(sensors, settled)}
        return {**points, **figures, **errors}

    if arguments.kind == "pushing":
        if len(records) != 3:
            raise WaveError("pushing needs the records at the corner's supply, the low and the high supply")
        frequencies = [one["f_ghz"] * 1e9 for one in settled]
        return {"f_vdd_ghz": settled[0]["f_ghz"],
                "push_mhz_per_v": pushing(frequencies[1], frequencies[2], supplies[1], supplies[2]), **errors}

    if len(records) != 2 or len(arguments.temp) != 2:
        raise WaveError("drift needs two records and their two temperatures")
    low, high = (one["f_ghz"] for one in settled)
    span = arguments.temp[1] - arguments.temp[0]
    if span <= 0:
        raise WaveError("the second temperature must lie above the first")
    return {"drift_ppm_per_c": 1e6 * abs(high - low) / ((high + low) / 2) / span, **errors}


if __name__ == "__main__":
    sys.exit(main())
