"""The netlist that every bench simulates, from Magic's extraction of lna_core.

Magic writes a kit generator's nf-finger device as one instance a finger, so
M2 alone comes out as 696 BSIM4 devices. Fingers on the same nets, in the same
drain-source orientation and with the same sizes and junction areas, are
written as one instance with m = N, which ngspice evaluates once. The kit
scales each device's mismatch by 1/sqrt(l w mult), so a merged instance also
carries mult = N, or it would draw one finger's spread for the whole group.

The junctions of the two biased wells are the kit diodes of spice/wells.spice,
which carry their forward current and a capacitance that follows the bias.
Magic extracts the same junctions as fixed capacitors, so those (--drop) are
left out to count each well once. Every other line is copied as it stands.

    python3 scripts/pex.py build/extracted/lna_core.spice build/pex/lna_core.spice --drop pw:vdd --drop nw:vss
"""

import argparse
import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(.*\bsky130_fd_pr__[np]fet_\S+.*)$")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+\S+\s*$")


def merge(lines):
    """Lines with identical MOS fingers merged; returns (lines, {body: [names]})."""
    groups = {}
    order = []
    for number, line in enumerate(lines):
        match = DEVICE.match(line.rstrip("\n"))
        if match is None:
            order.append(("line", line))
            continue
        name, body = match.groups()
        if re.search(r"\b(m|mult)=", body):
            raise ValueError(f"line {number + 1}: the extraction already holds a multiplier: {line.strip()}")
        key = " ".join(body.split())
        if key not in groups:
            groups[key] = [name]
            order.append(("device", key))
        else:
            groups[key].append(name)
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
        elif len(groups[item]) == 1:
            out.append(f"{groups[item][0]} {item}\n")
        else:
            count = len(groups[item])
            out.append(f"{groups[item][0]} {item} m={count} mult={count}\n")
    return out, groups


def drop_capacitors(lines, pairs):
    """Lines without the capacitors between the given pairs of nets; returns (lines, {pair: farads})."""
    wanted = {frozenset(pair) for pair in pairs}
    dropped = {pair: 0.0 for pair in wanted}
    kept = []
    for line in lines:
        match = CAPACITOR.match(line.rstrip("\n"))
        if match and frozenset(match.groups()) in wanted:
            dropped[frozenset(match.groups())] += float(line.split()[3])
            continue
        kept.append(line)
    missing = [" to ".join(sorted(pair)) for pair, value in dropped.items() if value == 0.0]
    if missing:
        raise ValueError(f"the extraction holds no capacitance from {', '.join(missing)}")
    return kept, dropped


def pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"expected NET:NET, got {text!r}")
    return tuple(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The simulated netlist of lna_core from Magic's extraction")
    parser.add_argument("extracted")
    parser.add_argument("netlist")
    parser.add_argument("--drop", type=pair, action="append", default=[], help="leave out the capacitors between two nets")
    parser.add_argument("--flat", action="store_true", help="keep one instance a finger")
    args = parser.parse_args(argv)
    with open(args.extracted) as handle:
        lines = handle.readlines()
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        sys.exit(f"pex: {args.extracted} holds no whole subcircuit")
    if any(line.startswith("+") for line in lines):
        sys.exit(f"pex: {args.extracted} continues a line, which the merge would split from its device")
    lines, dropped = drop_capacitors(lines, args.drop)
    devices = sum(1 for line in lines if DEVICE.match(line))
    if devices == 0:
        sys.exit(f"pex: {args.extracted} holds no kit MOS device")
    instances = devices
    if not args.flat:
        lines, groups = merge(lines)
        instances = len(groups)
    left_out = ", ".join(f"{' to '.join(sorted(nets))} {farads * 1e15:.1f} fF" for nets, farads in dropped.items())
    summary = f"{devices} MOS fingers as {instances} instances" + (f", without {left_out}" if left_out else "")
    with open(args.netlist, "w") as handle:
        handle.write(f"* Written by scripts/pex.py from {args.extracted}: {summary}\n")
        handle.writelines(lines)
    print(f"pex: {args.netlist}: {summary}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"pex: {error}")
