#!/usr/bin/env python3
"""Datasheet plots from one signoff run of signoff/ilona.toml (its build/signoff/ilona folder)."""

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from ilona import resolution, waves  # noqa: E402

CORNERS = {"typ_1p20V_27C": "typ", "slow_1p08V_m40C": "slow", "fast_1p32V_85C": "fast"}
COLOURS = {"typ_1p20V_27C": "tab:blue", "slow_1p08V_m40C": "tab:orange", "fast_1p32V_85C": "tab:red"}
SIZE = (5.0, 3.4)
REFERENCE_NS = 20.0
PLOTS = ("frequency", "startup", "trim", "resolution")
GATE_CYCLES = numpy.unique(numpy.round(numpy.logspace(0, numpy.log10(65535), 60)))


def read_compare(run, corner):
    path = run / "spec" / "model" / corner / "compare.csv"
    if not path.is_file():
        sys.exit(f"plot_datasheet: no model comparison {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    return ([float(row["sensor_pf"]) for row in rows], [float(row["transistors_ghz"]) for row in rows],
            [float(row["model_ghz"]) for row in rows])


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"plot_datasheet: no values {path}")
    with open(path) as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def finish(figure, axes, path, title, corner="best"):
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc=corner)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"{path}: written")


# FREQUENCY AGAINST SENSOR

def frequency(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        sensors, transistors, modelled = read_compare(run, corner)
        axes.plot(sensors, transistors, "o-", color=COLOURS[corner], label=f"{label}, transistors")
        axes.plot(sensors, modelled, "x--", color=COLOURS[corner], label=f"{label}, model")
    axes.axhspan(2.33, 2.53, color="green", alpha=0.07)
    axes.set_xlabel("sensor capacitance (pF)")
    axes.set_ylabel("tank frequency (GHz)")
    finish(figure, axes, out / "frequency.png", "Frequency at offset code 0")


# START-UP ENVELOPE

def startup(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        table = waves.read_table(run / "spec" / "startup" / corner / "startup_en.txt")
        time = waves.column(table, "time")
        tank = [p - n for p, n in zip(waves.column(table, "v(tankp)"), waves.column(table, "v(tankn)"))]
        peaks = waves.envelope(time, tank)
        axes.plot([t * 1e9 for t, _ in peaks], [v * 1e3 for _, v in peaks], color=COLOURS[corner], label=label)
    axes.set_xlabel("time (ns), EN rises at 5 ns")
    axes.set_ylabel("differential amplitude (mV)")
    finish(figure, axes, out / "startup.png", "Start-up at 1.2 pF and full code")


# TRIM

def trim(run, out, values):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        text = (run / "spec" / "trim" / corner / "command.log").read_text()
        searched = sorted((int(code), float(ghz)) for code, ghz in re.findall(r"# code (\d+): ([\d.]+) GHz", text))
        chosen = re.search(r"^code = (\d+)", text, re.M)
        if not searched or not chosen:
            sys.exit(f"plot_datasheet: no trim search in {corner}'s command.log")
        axes.plot(*zip(*searched), "o:", color=COLOURS[corner], label=f"{label}, searched")
        axes.plot([int(chosen.group(1))], [values["function", corner]], "s", color=COLOURS[corner],
                  markersize=9, fillstyle="none", label=f"{label}, chosen (divided output)")
    axes.axhline(2.43, color="grey", linewidth=0.8)
    axes.axhspan(2.33, 2.53, color="green", alpha=0.07)
    axes.set_xlabel("offset code")
    axes.set_ylabel("frequency at 1.0 pF (GHz)")
    axes.set_ylim(2.32, 2.60)
    finish(figure, axes, out / "trim.png", "Offset trim search", corner="upper right")


# RESOLUTION

def resolution_plot(run, out, values):
    figure, axes = plt.subplots(figsize=SIZE)
    gate = GATE_CYCLES * REFERENCE_NS * 1e-9
    rows = []
    for corner, label in CORNERS.items():
        sensors, transistors, _ = read_compare(run, corner)
        per_pf = resolution.sensitivity(sensors, [f * 1e9 for f in transistors])
        tank_hz = transistors[len(transistors) // 2] * 1e9
        counted = [resolution.capacitance_step_af(resolution.count_step(tank_hz, g), per_pf) for g in gate]
        noise = [resolution.capacitance_step_af(
            resolution.noise_deviation(values["phase_noise", corner], 1e6, tank_hz, g), per_pf) for g in gate]
        axes.loglog(gate * 1e6, counted, "-", color=COLOURS[corner], label=f"{label}, one count")
        axes.loglog(gate * 1e6, noise, ":", color=COLOURS[corner], label=f"{label}, noise (estimate)")
        for cycles in (50, 500, 5000, 50000):
            g = cycles * REFERENCE_NS * 1e-9
            rows.append((label, cycles, resolution.capacitance_step_af(resolution.count_step(tank_hz, g), per_pf),
                         resolution.capacitance_step_af(
                             resolution.noise_deviation(values["phase_noise", corner], 1e6, tank_hz, g), per_pf)))
    axes.set_xlabel("gate time (us), n_cycles x 20 ns")
    axes.set_ylabel("capacitance step (aF)")
    finish(figure, axes, out / "resolution.png", "Capacitance resolution at 1.0 pF")
    print("corner n_cycles count_af noise_estimate_af")
    for row in rows:
        print(f"{row[0]} {row[1]} {row[2]:.4g} {row[3]:.3g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/ilona of the run")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    arguments.plots = arguments.plots or PLOTS
    values = read_values(arguments.run)
    if "frequency" in arguments.plots:
        frequency(arguments.run, arguments.out)
    if "startup" in arguments.plots:
        startup(arguments.run, arguments.out)
    if "trim" in arguments.plots:
        trim(arguments.run, arguments.out, values)
    if "resolution" in arguments.plots:
        resolution_plot(arguments.run, arguments.out, values)


if __name__ == "__main__":
    main()
