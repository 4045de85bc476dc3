#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilona import waves  # noqa: E402
from ilona.bench import BenchError, recorded_control, run_deck  # noqa: E402

TARGET_GHZ = 2.43
BAND_GHZ = (2.33, 2.53)
BITS = 4

# A search run only has to rank codes a whole LSB (about 12 MHz) apart, so it reads the tank's
# zero crossings over a short window; the chosen code runs again at full length.
SEARCH_NS = (12.0, 20.0)
FINAL_NS = (15.0, 40.0)


# DECK

def deck(root, header, netlist, code, stop_ns, record):
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(BITS))
    return "\n".join([
        f"* trim: code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param vsup={{vdd}} csens={{csens_mid}} {bits} en0=1 t_enable=5n",
        f".include {root}/benches/ilona_bench.spice",
        f".include {root}/spice/ilona_tank.spice",
        ".save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)",
        *recorded_control(f"tran 2p {stop_ns}n 0 5p", f"wrdata {record} v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)"),
    ]) + "\n"


def simulate(folder, name, text):
    run_deck(folder, name, text)
    return waves.read_table(folder / f"{name}.txt")


# SEARCH

def successive_approximation(frequency_of, target, bits=BITS):
    """MSB first: keep a bit while the frequency stays at or above target, since each bit adds capacitance.

    Returns the chosen code and every frequency measured on the way, by code.
    """
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = frequency_of(code)
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) >= target:
            code = trial
    # the code kept lies at or above target (or is 0), and the next one below it
    if code + 1 < 2 ** bits and measure(code) >= target:
        if abs(measure(code + 1) - target) < abs(measure(code) - target):
            code += 1
    return code, measured


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()

    def search_frequency(code):
        table = simulate(folder, f"search_{code}", deck(root, header, netlist, code, SEARCH_NS[1], f"search_{code}.txt"))
        return waves.tank_frequency(table, SEARCH_NS[0] * 1e-9) / 1e9

    code, measured = successive_approximation(search_frequency, TARGET_GHZ)
    for trial in sorted(measured):
        print(f"# code {trial}: {measured[trial]:.4f} GHz at the tank", file=sys.stderr)

    table = simulate(folder, "final", deck(root, header, netlist, code, FINAL_NS[1], "final.txt"))
    figures = waves.oscillation(table, FINAL_NS[0] * 1e-9, supply)
    print(f"f_ghz = {figures['f_ghz']:.6g}")
    print(f"code = {code}")
    print(f"div_err_pct = {figures['div_err_pct']:.6g}")
    if not BAND_GHZ[0] <= figures["f_ghz"] <= BAND_GHZ[1]:
        raise BenchError(f"no code puts the divided clock in band: code {code} gives {figures['f_ghz']:.4f} GHz")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.WaveError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
