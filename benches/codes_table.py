#!/usr/bin/env python3
"""Types the code sweep of `make codes` as reStructuredText tables, one a corner."""

import csv
import sys
from pathlib import Path

CORNERS = ("typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_85C")


def read_sweep(path):
    if not path.is_file():
        raise SystemExit(f"codes_table: no sweep {path}")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table[int(row["code"]), float(row["sensor_pf"])] = float(row["model_ghz"])
    if not table:
        raise SystemExit(f"codes_table: {path} holds no rows")
    return table


def rst(corner, table):
    sensors = sorted({sensor for _, sensor in table})
    codes = sorted({code for code, _ in table})
    width = 10
    rule = "  ".join(["=" * 6] + ["=" * width] * len(sensors))
    lines = [f"{corner}, model frequency (GHz)", "", rule,
             "  ".join([f"{'code':<6}"] + [f"{f'{s:g} pF':<{width}}" for s in sensors]), rule]
    for code in codes:
        lines.append("  ".join([f"{code:<6}"] + [f"{table[code, s]:<{width}.4f}" for s in sensors]))
    lines += [rule, ""]
    return "\n".join(lines)


def main(folder):
    folder = Path(folder)
    for corner in CORNERS:
        print(rst(corner, read_sweep(folder / corner / "spec" / "codes" / corner / "codes.csv")))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/records/codes")
