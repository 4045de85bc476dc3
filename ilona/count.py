"""COUNT of the co-simulated counter against the divided edges of the same transient record."""

import argparse
import sys

from ilona.waves import WaveError, column, crossings, interpolate, read_table, show

LOGIC_LEVEL = 0.5  # recorded logic levels are 0 and 1 V
COUNT_SETTLE = 100e-12  # COUNT is read this long after DONE crosses, past the bridges' edges
INTEGER_TOLERANCE = 0.01
SAMPLE_DELAY = 2  # the count taken at a reference edge was sampled this many edges earlier


def gate_window(reference_edges, start_time, gate):
    """Reference edges E0 - 2 and E0 + gate - 2, and E0 itself, for START rising at start_time."""
    later = [index for index, edge in enumerate(reference_edges) if edge > start_time]
    if not later:
        raise WaveError(f"no reference edge after START rises at {start_time:.4g} s")
    launch = later[0]
    if launch < SAMPLE_DELAY:
        raise WaveError(f"{launch} reference edges precede E0: the window needs {SAMPLE_DELAY}")
    closing = launch + gate - SAMPLE_DELAY
    if closing >= len(reference_edges):
        raise WaveError(f"the record ends before reference edge E0+{gate - SAMPLE_DELAY}")
    return reference_edges[launch - SAMPLE_DELAY], reference_edges[closing], reference_edges[launch]


def read_count(time, count, done, after_time):
    """COUNT as an integer, read once DONE has risen after after_time."""
    rises = [edge for edge in crossings(time, done, LOGIC_LEVEL) if edge > after_time]
    if not rises:
        raise WaveError(f"DONE never rises after E0 at {after_time:.4g} s")
    when = rises[0] + COUNT_SETTLE
    if when > time[-1]:
        raise WaveError(f"the record ends before COUNT settles at {when:.4g} s")
    value = interpolate(time, count, when)
    nearest = round(value)
    if nearest < 0 or abs(value - nearest) > INTEGER_TOLERANCE:
        raise WaveError(f"COUNT reads {value:.4g} at {when:.4g} s, not a count")
    return nearest


def measure(table, supply, gate):
    if gate < 1:
        raise WaveError(f"a gate of {gate} reference periods holds no edges")
    time = column(table, "time")
    level = supply / 2

    start_rises = crossings(time, column(table, "v(start)"), level)
    if not start_rises:
        raise WaveError("START never rises")
    reference_edges = crossings(time, column(table, "v(clk_ref)"), level)
    first, last, launch = gate_window(reference_edges, start_rises[0], gate)

    divided_edges = crossings(time, column(table, "v(clkdiv)"), level)
    edges = sum(1 for edge in divided_edges if first <= edge < last)
    count = read_count(time, column(table, "v(count)"), column(table, "v(done)"), launch)
    return {"error_counts": abs(count - edges), "count": count, "edges": edges}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilona.count", description=__doc__)
    parser.add_argument("record", help="wrdata file with v(clkdiv), v(clk_ref), v(start), v(count) and v(done)")
    parser.add_argument("--supply", type=float, required=True, help="supply of the run (V)")
    parser.add_argument("--gate", type=int, required=True, help="n_cycles of the run, in reference periods")
    arguments = parser.parse_args(argv)
    try:
        show(measure(read_table(arguments.record), arguments.supply, arguments.gate))
    except WaveError as error:
        print(f"ilona.count: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
