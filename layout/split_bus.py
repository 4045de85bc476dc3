"""Split the array's tank buses at each tap, with the drawn metal's resistance between, in its extracted netlist."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ilona import tankres  # noqa: E402
from merge_fingers import read_netlist  # noqa: E402

PORTS = {"P": "TANKP", "N": "TANKN"}
UM = {"u": 1.0, "": 1e6}
SIZE = re.compile(r"^([0-9.]+(?:e-?\d+)?)(u?)$", re.IGNORECASE)
SWITCH_NODE = re.compile(r"^sw([pn])(\d+)$")
BIAS_NODE = re.compile(r"^bias([pn])(\d+)$")


class SplitError(ValueError):
    pass


def size_um(text, where):
    match = SIZE.match(text)
    if not match:
        raise SplitError(f"{where}: '{text}' is no size")
    return float(match[1]) * UM[match[2].lower()]


def parameters(words, where):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise SplitError(f"{where}: '{word}' is no name=value parameter")
        found[name.lower()] = value
    return found


def series(bars):
    """One resistor for bars in series: total resistance and its temperature coefficient."""
    ohms = sum(bar.ohms() for bar in bars)
    return ohms, sum(bar.ohms() * bar.tc for bar in bars) / ohms


def split(lines, buses, taps):
    """The netlist's lines with each MIM moved onto its own tap of the bus and the resistors between."""
    node = {(tap.name, side): f"{PORTS[side].lower()}_{tap.name}" for tap in taps for side in buses}
    by_name = {tap.name: tap for tap in taps}
    fixed_taps = {side: [tap for tap in taps if tap.name.startswith("fixed") and tap.top_on == side] for side in PORTS}

    out, placed = [], set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.cC":
            out.append(line)
            continue
        if words[0][0] in "rR" and not set(words[1:3]) & set(PORTS.values()):
            out.append(line)
            continue
        if words[0][0] not in "xX":
            raise SplitError(f"{words[0]}: only subcircuits, capacitors and resistors off the bus are read here")
        plain = [word for word in words[1:] if "=" not in word]
        model, nets = plain[-1], plain[:-1]
        if model == "cap_cmim":
            out.append(rewire_mim(words, node, by_name, fixed_taps, placed))
        elif not set(nets) & set(PORTS.values()):
            out.append(line)
        elif model == "rppd":
            out.append(rewire_bias(words, nets, node, by_name))
        else:
            raise SplitError(f"{words[0]}: a {model} on the tank bus, which the split does not know")

    expected = {(tap.name, side) for tap in taps for side in PORTS}
    if placed != expected:
        missing = ", ".join(f"{name} {side}" for name, side in sorted(expected - placed))
        raise SplitError(f"no MIM in the netlist for {missing}")
    return out


def rewire_bias(words, nets, node, by_name):
    bias = next((net for net in nets if BIAS_NODE.match(net)), None)
    if bias is None:
        raise SplitError(f"{words[0]}: an rppd on the tank bus that feeds no bias node")
    side, bit = BIAS_NODE.match(bias).groups()
    side = side.upper()
    if f"bit{bit}" not in by_name or PORTS[side] not in nets:
        raise SplitError(f"{words[0]}: the bias resistor of bit {bit} is not on {PORTS[side]}")
    # no signal current flows in a bias resistor, so it joins its bit's tap
    return " ".join(node[f"bit{bit}", side] if word == PORTS[side] else word for word in words)


def rewire_mim(words, node, by_name, fixed_taps, placed):
    top, bottom = words[1], words[2]
    options = parameters(words[4:], words[0])
    try:
        drawn = (size_um(options["w"], words[0]), size_um(options["l"], words[0]))
    except KeyError:
        raise SplitError(f"{words[0]}: a cap_cmim without w and l") from None
    switch = SWITCH_NODE.match(top)
    if switch:
        side, bit = switch[1].upper(), switch[2]
        tap = by_name.get(f"bit{bit}")
        if tap is None or bottom != PORTS[side]:
            raise SplitError(f"{words[0]}: MIM of {top} is not on {PORTS[side]}, or bit {bit} is not drawn")
        key = (tap.name, side)
        new_top, new_bottom = f"{top}_mim", node[key]
    elif {top, bottom} == set(PORTS.values()):
        side = "P" if top == PORTS["P"] else "N"
        free = [tap for tap in fixed_taps[side] if (tap.name, side) not in placed]
        if not free:
            raise SplitError(f"{words[0]}: one fixed MIM more with its top plate on {top} than the layout holds")
        tap = free[0]
        other = "N" if side == "P" else "P"
        key = (tap.name, side)
        placed.add((tap.name, other))
        new_top, new_bottom = f"{tap.name}_{side.lower()}", f"{tap.name}_{other.lower()}"
    else:
        if set(PORTS.values()) & {top, bottom}:
            raise SplitError(f"{words[0]}: a MIM from {top} to {bottom}, which the split does not know")
        return " ".join(words)
    mim = tap.mim[side]
    if any(abs(a - b) > 0.005 for a, b in zip(sorted(drawn), sorted(mim))):
        raise SplitError(f"{words[0]}: MIM of {drawn[0]:g} x {drawn[1]:g} um in the netlist, {mim[0]:g} x {mim[1]:g} um drawn for {tap.name}")
    if key in placed:
        raise SplitError(f"{words[0]}: a second MIM for {tap.name} on {PORTS[side]}")
    placed.add(key)
    return " ".join([words[0], new_top, new_bottom, *words[3:]])


def resistors(buses, taps):
    """Rparasitic lines, each after a comment that says what drawn metal it stands for."""
    lines, count = [], 0

    def add(name, start, end, ohms, tc, what):
        nonlocal count
        count += 1
        lines.append(f"* {what}")
        lines.append(f"X{name} {start} {end} Rparasitic R={ohms:.5g} TC1={tc:.4g}")

    for side, bus in buses.items():
        port = PORTS[side]
        pieces = tankres.segments(bus.port_um, [(tap.name, tap.y_um, 0.0) for tap in taps])
        for start, end, length, _ in pieces:
            bar = tankres.Bar(bus.layers, length, bus.width_um)
            start_node = port if start == "port" else f"{port.lower()}_{start}"
            add(f"bus_{side.lower()}_{end}", start_node, f"{port.lower()}_{end}", bar.ohms(), bar.tc,
                f"bus {side}, {start} to {end}: {length:.2f} um of {bar.layer}, {bus.width_um:.2f} um wide")
        for tap in taps:
            bars = tap.feed[side]
            ohms, tc = series(bars)
            parts = ", ".join(f"{bar.cuts} {bar.layer}" if bar.is_cut else f"{bar.length_um:.2f} x {bar.width_um:.2f} um {bar.layer}"
                              for bar in bars)
            if tap.name.startswith("fixed"):
                add(f"strap_{side.lower()}_{tap.name}", f"{port.lower()}_{tap.name}", f"{tap.name}_{side.lower()}", ohms, tc,
                    f"{tap.name} strap on {port}: {parts}")
            else:
                bit = tap.name[3:]
                switch = f"sw{side.lower()}{bit}"
                add(f"feed_{side.lower()}_{tap.name}", f"{switch}_mim", switch, ohms, tc,
                    f"{tap.name} feed on {port}, MIM to switch: {parts}")
    return lines, count


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: split_bus.py MERGED.spice LAYOUT.gds SPLIT.spice")
    source, layout, target = Path(argv[1]), Path(argv[2]), Path(argv[3])
    lines = read_netlist(source)
    try:
        buses, taps = tankres.read_array(layout)
        body = split(lines, buses, taps)
        added, count = resistors(buses, taps)
    except (tankres.ResistanceError, SplitError) as error:
        sys.exit(f"{source}: {error}")
    end = next((index for index, line in enumerate(body) if line.lower().startswith(".ends")), None)
    if end is None:
        sys.exit(f"{source}: no .ends")
    layers = " and ".join(sorted({"+".join(bus.layers) for bus in buses.values()}))
    header = (f"* generated by layout/split_bus.py from {source.name} and {layout.name}: {count} Rparasitic resistors "
              f"for the tank buses ({layers}) split at each MIM, the fixed pair's straps and each bit's feed, from "
              f"the drawn geometry and the SG13G2 Process Specification, sections 2.13 and 2.14")
    target.write_text("\n".join([header, *body[:end], *added, *body[end:]]) + "\n")
    print(f"{target}: {count} resistors on the tank buses and feeds")


if __name__ == "__main__":
    main(sys.argv)
