#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilona.bench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ilona_counter" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "ilona_counter"
CORNERS = ("slow", "fast")
CORES = 2
LOG_LINES = 40

CORNER_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_ERRORS = "detailedroute__route__drc_errors"

SLACK_LINE = re.compile(r"^(\S+) worst slack (max|min) (\S+)$")
UNTIMED_NS = 1e6  # OpenSTA's slack with no path at all is about 1e30


# REPORT READING

def corner_slacks(text):
    """{corner: {"max": ns, "min": ns}} from the flow's per-corner slack report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise BenchError(f"line {number} of the corner report is not a slack: {line.strip()!r}")
        corner, side, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"{corner} {side} slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise BenchError(f"{corner} has no timed {side} path (slack {value})")
        if side in slacks.get(corner, {}):
            raise BenchError(f"{corner} {side} slack is reported twice")
        slacks.setdefault(corner, {})[side] = slack
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must give both."""
    for corner in corners:
        for side in ("max", "min"):
            if side not in slacks.get(corner, {}):
                raise BenchError(f"no {side} slack at the {corner} corner")
    setup = min(slacks[corner]["max"] for corner in corners)
    hold = min(slacks[corner]["min"] for corner in corners)
    return setup, hold


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the detailed route's metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_ERRORS not in metrics:
        raise BenchError(f"the detailed route's metrics have no {ROUTE_ERRORS}")
    count = metrics[ROUTE_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"{ROUTE_ERRORS} is {count!r}, not a count")
    return count


def read_text(path, what):
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path.read_text(errors="replace")


# FLOW RUN

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    folder = ROOT / "build" / "counter_flow"
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    # abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-LOG_LINES:]
        print("\n".join(tail), file=sys.stderr)
        raise BenchError(f"the flow stopped with exit {done.returncode} after {seconds:.0f} s (log {log})")
    return seconds


def main():
    work = work_folder()
    seconds = run_flow(work)
    print(f"# flow finished in {seconds:.0f} s in {work}", file=sys.stderr)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(read_text(reports / CORNER_REPORT, "corner slack report"))
    setup, hold = worst_slacks(slacks)
    violations = route_violations(read_text(logs / ROUTE_METRICS, "detailed route metrics"))
    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[corner]['max']:.4f} ns, hold {slacks[corner]['min']:.4f} ns",
              file=sys.stderr)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        sys.exit(1)
