#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilona.bench import BenchError  # noqa: E402

SOURCES = [ROOT / "rtl" / "ilona_counter.sv", ROOT / "benches" / "counter_tb.sv"]
TOP = "counter_tb"
FIGURES = ("failures", "unknown_outputs")
COMPILE_LIMIT_S = 120
RUN_LIMIT_S = 900          # the whole testbench takes about 30 s


# TRANSCRIPT

def parse_figures(text):
    """The testbench's figures, each from exactly one line 'name = N', and its FAIL lines.

    The number of FAIL lines must match the failures figure.
    """
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name}\b.*$", text)
        if len(lines) != 1:
            raise BenchError(f"{len(lines)} lines '{name} = ...' in the testbench's output, not 1")
        match = re.fullmatch(rf"{name} = (\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"garbled line {lines[0].strip()!r}")
        figures[name] = int(match[1])
    failed = re.findall(r"(?m)^FAIL .*$", text)
    if len(failed) != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']}, but {len(failed)} FAIL lines")
    return figures, failed


# SIMULATION

def run_tool(command, log, limit_s, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=limit_s)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took longer than {limit_s} s") from None
    log.write_text(done.stdout)
    if done.returncode:
        tail = done.stdout.strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited {done.returncode}: {' | '.join(tail)}")
    return done.stdout


def simulate(folder):
    """Compiles the counter and its testbench with Icarus in folder and returns the transcript."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"no {source}")
    image = folder / f"{TOP}.vvp"
    run_tool(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
             folder / f"{TOP}.compile.log", COMPILE_LIMIT_S, folder)
    return run_tool(["vvp", "-n", str(image)], folder / f"{TOP}.log", RUN_LIMIT_S, folder)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        text = simulate(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="counter_tb.") as scratch:
            text = simulate(Path(scratch))
    figures, failed = parse_figures(text)
    for line in failed:
        print(f"# {line}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"counter_tb: {error}", file=sys.stderr)
        sys.exit(1)
