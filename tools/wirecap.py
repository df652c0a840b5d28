#!/usr/bin/env python3
"""Wire capacitance per net of an extracted netlist, against the floorplan's targets."""
import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^(-?[0-9.]+(?:e[-+]?\d+)?)([fpnua]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, prefix = match.groups()
    return float(number) * SCALE.get(prefix.lower(), 1.0)


def wire_capacitance(lines, cell=None):
    """Sum every capacitor's value onto both of its nets; a net's coupling counts as its load.

    With cell, only that subcircuit's capacitors count: in a hierarchical extraction they are the
    wiring's, while each generated device keeps its own in its subcircuit.
    """
    totals = {}
    inside = False
    found = cell is None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            inside = cell is None or (len(words) > 1 and words[1] == cell)
            found = found or inside
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor with too few fields: {line}")
        value = farads(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if not totals:
        raise ValueError("no capacitor inside a subcircuit")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="count only this subcircuit's capacitors (hierarchical extraction)")
    parser.add_argument("--target", action="append", default=[], metavar="NET=FF",
                        help="a net and its most wire capacitance in fF; the script fails if it is missed")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            totals = wire_capacitance(handle.readlines(), args.cell)
        targets = []
        for item in args.target:
            net, _, limit = item.partition("=")
            targets.append((net, float(limit)))
    except (OSError, ValueError) as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 2
    print("| net | wire capacitance | target | met |")
    print("|---|---|---|---|")
    missed = 0
    for net, limit in targets:
        if net not in totals:
            print(f"wirecap: {args.netlist} has no net {net}", file=sys.stderr)
            return 2
        value = totals[net] * 1e15
        met = value <= limit
        missed += not met
        print(f"| {net} | {value:.1f} fF | {limit:g} fF | {'yes' if met else 'no'} |")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
