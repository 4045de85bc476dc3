#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilona import coil, peec, spiral  # noqa: E402

FREQ_HZ = 2.4e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/coil.py")
    parser.add_argument("gds", help="the drawn coil")
    parser.add_argument("--netlist", required=True, help="the coil's extracted netlist, for its port capacitances")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="folder for Magic's extraction")
    arguments = parser.parse_args(argv)

    # one reading of the GDS and one partial-inductance matrix serve the sum and the ladder's shares
    bars = peec.read_coil(arguments.gds)
    matrix = peec.partial_matrix_nh(bars)
    uniform = float(matrix.sum())
    impedance = peec.impedance_ohm(bars, FREQ_HZ)
    drawn, metal_ohms = impedance.imag / (2 * math.pi * FREQ_HZ) * 1e9, impedance.real
    octagon = coil.drawn_spiral(bars)
    expressions = spiral.inductances_nh(octagon)
    cuts = coil.count_cuts(arguments.gds)
    capacitors, sections = coil.ladder(bars, shares=matrix.sum(axis=1))
    found = coil.figures(capacitors, sections)

    print(f"# drawn octagon: n {octagon.n:g}, d_out {octagon.d_out:g} um, w {octagon.w:g} um, s {octagon.s:g} um, "
          f"{len(bars)} bars, {cuts} TopVia2 cuts", file=sys.stderr)
    # the coil at the tank's frequency, and with an even current as the calculator takes it
    print(f"l_drawn_nh = {drawn:.5g}")
    print(f"l_uniform_nh = {uniform:.5g}")
    for name in ("current_sheet", "wheeler", "monomial"):
        print(f"l_{name}_nh = {expressions[name]:.5g}")
    print(f"calc_diff_pct = {100 * (expressions['current_sheet'] - uniform) / uniform:.4g}")
    print(f"r_dc_ohm = {coil.resistance(bars, cuts):.4g}")
    print(f"r_ac_ohm = {metal_ohms + coil.via_ohms(bars, cuts):.4g}")
    # the ladder, along the spiral, and the pi of the coil's own extraction
    for name, value in found.items():
        if name not in ("c_p_sub_ff", "c_n_sub_ff"):
            print(f"{name} = {value:.4g}")
    for name, value in coil.port_capacitances(Path(arguments.netlist).read_text()).items():
        print(f"{name} = {value:.4g}")

    # Magic's own figure for the whole coil to substrate, against the ladder's
    work = Path(arguments.work or tempfile.mkdtemp(prefix="coil_"))
    magic = coil.magic_substrate_ff(arguments.gds, work / "magic")
    print(f"c_sub_magic_ff = {magic:.4g}")
    print(f"c_sub_over_magic = {found['c_sub_ff'] / magic:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (peec.PeecError, coil.CoilError, spiral.SpiralError) as error:
        print(f"coil: {error}", file=sys.stderr)
        sys.exit(1)
