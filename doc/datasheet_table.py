#!/usr/bin/env python3
"""Types the datasheet's results table from one run's spec/values.csv and the configuration's rows."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

TYPICAL = "typ_1p20V_27C"

# Where each bench's figure comes from
SOURCES = {
    "model": "model against transistors",
    "margin": "model parameters",
    "counter_tb": "RTL in Icarus",
    "counter_flow": "routed counter",
    "count": "transistors with RTL",
    "rules": "drawn GDS",
    "coil": "drawn GDS",
}
# Rows whose bench's source doesn't describe them
ROW_SOURCES = {"model_step": "tank model"}
TRANSISTORS = "extracted core, schematic buffer and prescaler"
BLOCK = "schematic block"
BLOCK_BENCHES = {"bufloop", "prescaler", "headroom", "array", "array_stress"}


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    found = []
    path = Path(config)
    data = tomllib.loads(path.read_text())
    if "include" in data:
        found += rows(data["include"])
    found += data.get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def source(row, cell):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if cell:
        return "extracted cell"
    return BLOCK if bench in BLOCK_BENCHES else TRANSISTORS


def table(config, values_path, cell=False):
    if not Path(values_path).is_file():
        raise SystemExit(f"datasheet_table: no values {values_path}")
    values = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 14 9 9 9 8 17", "",
             "   * - Row", "     - Limit", "     - Least", "     - Typical", "     - Greatest", "     - Unit",
             "     - From"]
    for row in rows(config):
        measured = values.get(row["name"])
        if measured:
            numbers = [value for _, value in measured]
            typical = [value for where, value in measured if where == TYPICAL]
            cells = [f"{min(numbers):.4g}", f"{typical[0]:.4g}" if typical else "", f"{max(numbers):.4g}"]
        else:
            cells = ["not measured", "", ""]
        # a bar would open an RST substitution
        about = row["about"].replace("|", "\\|")
        lines += [f"   * - {about}", f"     - {limit(row)}", *(f"     - {cell}" for cell in cells),
                  f"     - {row.get('unit', '')}", f"     - {source(row, cell)}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default="signoff/ilona.toml")
    parser.add_argument("--cell", action="store_true", help="a drawn cell's own configuration")
    arguments = parser.parse_args()
    sys.stdout.write(table(arguments.config, arguments.values, arguments.cell))


if __name__ == "__main__":
    main()
