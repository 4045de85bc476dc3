#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilona.bench import BenchError, run_ngspice  # noqa: E402

BUFFER = "ilona_buffer"
PRESCALER = "ilona_prescaler"
LOOP_COPY = "ilona_buffer_loop"
CLOCK_GATES = "ilona_clock_gates"
BREAK_NODE = "loop_break"
LOOPS = ["XRFB", "XRFB2"]  # preamplifier and first inverter, each self-biased through its resistor

SOURCE_OHMS = 125          # tank, single-ended, at resonance
COMMON_MODE = 0.45
CLOCK_LOAD = "10f"         # counter clock input
TEST_GHZ = 2.7
LOWEST_MV = 40             # differential peak
HIGHEST_MV = 600
BISECTIONS = 4             # (600 - 40) / 16: the figure lies within 35 mV above the true least
NOMINAL_MV = 400           # supply currents are reported at this amplitude
DIVIDE_BY = 16
TOLERANCE = 0.01
MIN_PERIODS = 5
SETTLE_NS = 8.0
STOP_NS = 44.0
CIN_GHZ = 2.4


# NETLIST EDIT

def subckt_text(netlist, name):
    match = re.search(rf"(?ims)^\**\.subckt\s+{re.escape(name)}\b.*?^\**\.ends\b[^\n]*", netlist)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", match[0])


def drains(lines):
    nets = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and any(w.startswith("sg13_lv_") for w in words):
            nets.add(words[1].lower())
    return nets


def loop_copy(netlist, resistor="XRFB"):
    """The buffer under another name, broken at the resistor's driven end by a series voltage and a shunt current source."""
    lines = subckt_text(netlist, BUFFER).split("\n")
    index = next((i for i, line in enumerate(lines) if re.match(rf"(?i){re.escape(resistor)}\s", line)), None)
    if index is None:
        raise BenchError(f"no {resistor} in {BUFFER}: the loop can't be broken")
    words = lines[index].split()
    driven = drains(lines)
    ends = [words[1].lower() in driven, words[2].lower() in driven]
    if ends.count(True) != 1:
        raise BenchError(f"{resistor} must join one transistor drain to a gate node, not {words[1]} and {words[2]}")
    side = 1 if ends[0] else 2
    driver = words[side]
    words[side] = BREAK_NODE
    lines[index] = " ".join(words)
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{BUFFER}\b", f".subckt {LOOP_COPY}", lines[0]) + " vac=0 iac=0"
    # v(break) - v(driver) = vinj; the shunt current goes into the driver node
    lines[index + 1:index + 1] = [f"vloopinj {BREAK_NODE} {driver} dc 0 ac {{vac}}",
                                  f"iloopinj 0 {driver} dc 0 ac {{iac}}"]
    return "\n".join(lines), driver.lower()


def clock_gates(netlist):
    """The prescaler's clock-input devices alone, each with drain, source and body on its body's
    rail. The small-signal decks load each buffer with these rather than with the prescaler,
    whose latches have no steady state at the buffer's self-biased mid level."""
    lines = subckt_text(netlist, PRESCALER).split("\n")
    ports = lines[0].split()[2:]
    clock = next((port for port in ports if port.lower() == "clk"), None)
    if clock is None:
        raise BenchError(f"{PRESCALER} has no CLK port")
    gates = []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2].lower() == "clk":
            body = words[4]
            gates.append(" ".join([words[0], body, clock, body, body, *words[5:]]))
    if not gates:
        raise BenchError(f"no device of {PRESCALER} takes CLK at its gate")
    rails = [port for port in ports if port.lower() in ("vdd", "vss")]
    if len(rails) != 2 or any(gate.split()[1] not in rails for gate in gates):
        raise BenchError(f"the clock-input devices of {PRESCALER} must sit on its VDD and VSS ports")
    return "\n".join([f".subckt {CLOCK_GATES} {rails[0]} {clock} {rails[1]}", *gates, f".ends {CLOCK_GATES}"])


# LOOP GAIN

def loop_gain(voltage_run, current_run):
    """Middlebrook's double injection.

    voltage_run: (v at the driver node, v at the break node) with the series source at 1.
    current_run: current through the series source (into the break node's side, as ngspice
    reports it) with the shunt source at 1 into the driver node.
    """
    v_driver, v_break = (np.asarray(x, dtype=complex) for x in voltage_run)
    i_series = np.asarray(current_run, dtype=complex)
    t_voltage = -v_driver / v_break
    i_forward = -i_series
    t_current = (1 - i_forward) / i_forward
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(freqs, gain):
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise BenchError(f"|T| is {magnitude[0]:.3g} at {freqs[0]:.3g} Hz, not above 1")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise BenchError("|T| never falls through 1")
    i = falls[0]
    db = 20 * np.log10(magnitude[i:i + 2])
    share = db[0] / (db[0] - db[1])
    return 180 + phase[i] + share * (phase[i + 1] - phase[i])


# DIVISION CHECK

def rising_crossings(times, values, level):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < level
    rising = np.nonzero(below & (values[1:] >= level))[0]
    share = (level - values[rising]) / (values[rising + 1] - values[rising])
    return times[rising] + share * (times[rising + 1] - times[rising])


def divides(periods, input_period, ratio=DIVIDE_BY, tolerance=TOLERANCE, least=MIN_PERIODS):
    periods = np.asarray(periods, dtype=float)
    if len(periods) < least:
        return False
    expected = ratio * input_period
    return bool(np.all(np.abs(periods / expected - 1) <= tolerance))


def least_amplitude(divides_at, lowest=LOWEST_MV, highest=HIGHEST_MV, steps=BISECTIONS):
    """The least amplitude seen to divide, by bisection between lowest and highest.

    Returns the amplitude and every result by amplitude. Where lowest already divides, the
    figure is lowest, an upper bound on the true least.
    """
    results = {}

    def run(amplitude):
        results[amplitude] = divides_at(amplitude)
        return results[amplitude]

    if not run(highest):
        raise BenchError(f"the prescaler does not divide by {DIVIDE_BY} at {highest} mV, the largest amplitude")
    if run(lowest):
        return lowest, results
    failing, dividing = lowest, highest
    for _ in range(steps):
        middle = round((failing + dividing) / 2, 1)
        if run(middle):
            dividing = middle
        else:
            failing = middle
    return dividing, results


# SIMULATION

def read_columns(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    return rows


def deck_head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def loop_deck(folder, header, netlist, copy_text, driver, tag):
    lines = deck_head("bufloop: loop gain and input capacitance", header, netlist) + [copy_text, "",
        clock_gates(Path(netlist).read_text()), "",
        "vdd vdd 0 {vdd}",
        f"vcmv srcv 0 dc {COMMON_MODE}", f"rsv srcv inv {SOURCE_OHMS}",
        f"xbufv vdd inv outv 0 {LOOP_COPY} vac=1 iac=0", f"xgatesv vdd outv 0 {CLOCK_GATES}",
        f"vcmi srci 0 dc {COMMON_MODE}", f"rsi srci ini {SOURCE_OHMS}",
        f"xbufi vdd ini outi 0 {LOOP_COPY} vac=0 iac=1", f"xgatesi vdd outi 0 {CLOCK_GATES}",
        "vddc vddc 0 {vdd}",
        f"vcmc srcc 0 dc {COMMON_MODE} ac 1", f"rsc srcc inc {SOURCE_OHMS}",
        f"xbufc vddc inc outc 0 {BUFFER}", f"xgatesc vdd outc 0 {CLOCK_GATES}",
        ".control", "set num_threads=1", "op",
        "let buf_dc_ua = -1e6 * i(vddc)", "print buf_dc_ua",
        "ac dec 40 1e6 1e11",
        f"let vd = v(xbufv.{driver})", f"let vb = v(xbufv.{BREAK_NODE})", "let ii = i(v.xbufi.vloopinj)",
        f"let yin = (v(srcc) - v(inc)) / {SOURCE_OHMS} / v(inc)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata loop_{tag}.txt real(vd) imag(vd) real(vb) imag(vb) real(ii) imag(ii) real(yin) imag(yin)",
        ".endc", ".end"]
    path = folder / f"bufloop_ac_{tag}.sp"
    path.write_text("\n".join(lines) + "\n")
    text = run_ngspice(path)
    data = read_columns(folder / f"loop_{tag}.txt")
    freqs = data[:, 0]
    voltage_run = (data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    current_run = data[:, 5] + 1j * data[:, 6]
    gain = loop_gain(voltage_run, current_run)
    admittance = data[:, 7] + 1j * data[:, 8]
    cin = np.interp(CIN_GHZ * 1e9, freqs, admittance.imag / (2 * math.pi * freqs))
    dc = re.search(r"(?m)^buf_dc_ua\s*=\s*(\S+)", text)
    if not dc:
        raise BenchError("no operating-point current of the buffer")
    return phase_margin(freqs, gain), cin, float(dc[1])


def division_run(folder, header, netlist, amplitude_mv):
    name = f"bufloop_div_{amplitude_mv:g}mv"
    amplitude = amplitude_mv / 2000
    step = 1 / (TEST_GHZ * 1e9)
    lines = deck_head(f"bufloop: division at {amplitude_mv} mV", header, netlist) + [
        "vddb vddb 0 {vdd}", "vddp vddp 0 {vdd}",
        f"vtank src 0 dc {COMMON_MODE} sin({COMMON_MODE} {amplitude} {TEST_GHZ}g)",
        f"rtank src in {SOURCE_OHMS}",
        f"xbuf vddb in clk 0 {BUFFER}", f"xdiv vddp clk out 0 {PRESCALER}", f"cload out 0 {CLOCK_LOAD}",
        ".control", "set num_threads=1", f"tran 2p {STOP_NS}n",
        f"meas tran ibuf avg i(vddb) from={SETTLE_NS}n to={STOP_NS}n",
        f"meas tran idiv avg i(vddp) from={SETTLE_NS}n to={STOP_NS}n",
        "let buf_ua = -1e6 * ibuf", "let div_ua = -1e6 * idiv", "print buf_ua div_ua",
        "set wr_singlescale", f"wrdata {name}.txt v(out)",
        ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    text = run_ngspice(path)
    data = read_columns(folder / f"{name}.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = data[:, 0]
    edges = rising_crossings(times, data[:, 1], vdd / 2)
    periods = np.diff(edges[edges > SETTLE_NS * 1e-9])
    currents = dict(re.findall(r"(?m)^(buf_ua|div_ua)\s*=\s*(\S+)", text))
    return divides(periods, step), {key: float(value) for key, value in currents.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()

    # signoff gives each run one core, so the simulations go one at a time
    margins = {}
    for resistor in LOOPS:
        copy_text, driver = loop_copy(netlist, resistor)
        margins[resistor], cin, buf_dc = loop_deck(folder, header, netlist_path, copy_text, driver, resistor.lower())
    currents = {}

    def divides_at(amplitude):
        ok, measured = division_run(folder, header, netlist_path, amplitude)
        currents[amplitude] = measured
        return ok

    least, results = least_amplitude(divides_at)
    for amplitude in sorted(results):
        print(f"# {amplitude} mV: {'divides by 16' if results[amplitude] else 'fails'}", file=sys.stderr)
    nominal = currents.get(NOMINAL_MV) or division_run(folder, header, netlist_path, NOMINAL_MV)[1]

    for resistor in LOOPS:
        print(f"pm_{resistor.lower()}_deg = {margins[resistor]:.2f}")
    print(f"pm_deg = {min(margins.values()):.2f}")
    print(f"min_amp_mv = {least:g}")
    print(f"cin_ff = {cin * 1e15:.2f}")
    print(f"buf_dc_ua = {buf_dc:.1f}")
    print(f"buf_idd_ua = {nominal['buf_ua']:.1f}")
    print(f"div_idd_ua = {nominal['div_ua']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bufloop: {error}", file=sys.stderr)
        sys.exit(1)
