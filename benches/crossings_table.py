#!/usr/bin/env python3

import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+)")
EXIT = re.compile(r"^exit (\d+)$")
SUMMARY = ["main.f_ghz", "trim.f_ghz", "tuning.c_fixed_pf", "tuning.span_pct", "margin.startup_margin",
           "pushing.push_mhz_per_v", "main.tail_ratio", "startup.startup_ns", "startup.amp_mv",
           "bufloop.min_amp_mv", "model.err_pct"]


class LogError(Exception):
    pass


# LOG READING

def read_log(path):
    bench, corner = path.name[:-len(".log")].split(".", 1)
    figures, rows, status, last = None, [], None, ""
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if match := FIGURES.match(line):
            if (match[1], match[2]) != (bench, corner):
                raise LogError(f"{path}: figures of {match[1]} {match[2]} in the log of {bench} {corner}")
            figures = dict(item.split("=", 1) for item in match[3].split(", "))
        elif match := ROW.match(line):
            rows.append((match[1], match[2], match[3]))
        elif match := EXIT.match(line):
            status = int(match[1])
        else:
            last = line
    if status is None:
        raise LogError(f"{path}: no exit line, so the run did not finish")
    if status == 0 and figures is None:
        raise LogError(f"{path}: exit 0 but no figures")
    return {"bench": bench, "corner": corner, "figures": figures or {}, "rows": rows,
            "status": status, "last": last}


# TABLES

def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 26 60", "",
             "   * - Corner", "     - Rows", "     - Figures"]
    for run in runs:
        rows = ", ".join(f"{name} {verdict} ({value})" for name, verdict, value in run["rows"])
        if run["status"]:
            rows = f"{rows} (exit {run['status']})" if rows else f"failed (exit {run['status']}): {run['last']}"
        else:
            rows = rows or "none"
        figures = ", ".join(f"{key} {value}" for key, value in run["figures"].items())
        lines += [f"   * - {run['corner']}", f"     - {rows}", f"     - {figures}"]
    return lines


def summary(runs):
    found = {(run["bench"], run["corner"]): run for run in runs}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - ``{name}``" for name in SUMMARY]
    for corner in sorted({run["corner"] for run in runs}):
        lines.append(f"   * - {corner}")
        for name in SUMMARY:
            bench, figure = name.split(".")
            run = found.get((bench, corner))
            if run is None:
                cell = "\u2014"
            elif run["status"] and figure in run["figures"]:
                # a run that printed its figures and then missed a row
                cell = f"{run['figures'][figure]} (exit {run['status']})"
            elif run["status"]:
                cell = f"failed (exit {run['status']})"
            elif figure in run["figures"]:
                cell = run["figures"][figure]
            else:
                raise LogError(f"{bench} {corner}: exit 0 but no figure {figure}")
            lines.append(f"     - {cell}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: crossings_table.py FOLDER")
    logs = sorted(Path(argv[1]).glob("*.log"))
    if not logs:
        sys.exit(f"{argv[1]}: no logs")
    try:
        runs = [read_log(path) for path in logs]
        out = ["Summary", "~~~~~~~", ""] + summary(runs) + [""]
    except (LogError, ValueError) as error:
        sys.exit(str(error))

    for bench in sorted({run["bench"] for run in runs}):
        out += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        out += table([run for run in runs if run["bench"] == bench]) + [""]
    print("\n".join(out))

    missed = [run for run in runs if run["status"] or any(verdict == "missed" for _, verdict, _ in run["rows"])]
    for run in missed:
        print(f"missed or failed: {run['bench']} {run['corner']}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
