#!/usr/bin/env python3
"""Capacitance of the wires drawn between the cells, for the wire capacitors around a top cell.

A net's wire is its total capacitance in the top cell's flat extraction less the totals that the
cells' own extractions give their ports on it, so that what the cells carry themselves, and the
benches already simulate, is not counted twice. A coupling counts as load on both of its nets.

The capacitors sit in a wrapper of the top cell, so that the top cell's schematic holds only what is
drawn. A capacitor on a net inside the top cell names it through the wrapper's instance
(INSTANCE.NET, ngspice's hierarchical node name); one on a port net names the wrapper's own node.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wirecap  # noqa: E402

COMMENT = [
    "* wires between the drawn cells",
    "* Each net's capacitance in the top cell's extraction less the cells' own on their ports, from",
    "* signoff extract signoff/core.toml (make interconnect, tools/interconnect.py).",
]


def logical_lines(lines):
    """SPICE lines with comments dropped and continuations joined."""
    out = []
    for raw in lines:
        line = re.sub(r"[$;].*$", "", raw.strip()).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(lines, cell):
    """The ports and the element lines of .subckt cell."""
    ports = None
    body = []
    for line in logical_lines(lines):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is None and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            elif ports is not None:
                raise ValueError(f"a .subckt inside {cell}")
            continue
        if head == ".ends":
            if ports is not None:
                return ports, body
            continue
        if ports is not None:
            body.append(words)
    raise ValueError(f"no complete subcircuit {cell}")


def schematic(lines, cell):
    """The top cell's ports and instances [(name, cell, nodes)]."""
    ports, body = subckt(lines, cell)
    instances = []
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            instances.append((words[0], words[-1], words[1:-1]))
        else:
            raise ValueError(f"{cell} holds an element that is not drawn: {' '.join(words)}")
    return ports, instances


def wires(lines, wrapper, cell, ports, instances):
    """The wrapper's wire capacitors [(name, net, reference, value)], net being the top cell's.

    ports and instances are the top cell's, from schematic().
    """
    outer, body = subckt(lines, wrapper)
    tops = [words for words in body if words[0][0].lower() == "x" and words[-1] == cell]
    if len(tops) != 1:
        raise ValueError(f"{wrapper} must hold exactly one instance of {cell}")
    instance = tops[0][0]
    inner = {node: port for node, port in zip(tops[0][1:-1], ports)}
    if len(tops[0]) - 2 != len(ports):
        raise ValueError(f"{instance} has {len(tops[0]) - 2} nodes, {cell} {len(ports)} ports")
    nets = {node for _, _, nodes in instances for node in nodes} - set(ports)
    found = []
    for words in body:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor with too few fields: {' '.join(words)}")
        name, node, reference, value = words[:4]
        if node.startswith(instance + "."):
            net = node[len(instance) + 1:]
            if net not in nets:
                raise ValueError(f"{name}: {cell} has no inner net {net}")
        elif node in inner:
            net = inner[node]
        else:
            raise ValueError(f"{name}: {node} is neither a net of {instance} nor a port of {wrapper}")
        if reference not in outer:
            raise ValueError(f"{name}: {reference} is not a port of {wrapper}")
        found.append((name, net, reference, value))
    if not found:
        raise ValueError(f"{wrapper} holds no wire capacitor")
    return found


def totals(lines, cell):
    """The ports of the extracted .subckt cell and each net's summed capacitance in it."""
    ports, _ = subckt(lines, cell)
    return ports, wirecap.wire_capacitance(lines, cell)


def measure(top_lines, top_cell, cell_lines, instances, nets):
    """The wire capacitance of each of nets in farads.

    top_lines is the top cell's flat extraction, cell_lines {cell: lines} each cell's own.
    """
    _, top = totals(top_lines, top_cell)
    own = {}
    for name, cell, nodes in instances:
        if cell not in cell_lines:
            raise ValueError(f"no extraction of {cell} ({name})")
        ports, values = totals(cell_lines[cell], cell)
        if len(ports) != len(nodes):
            raise ValueError(f"{name} has {len(nodes)} nodes, the extracted {cell} {len(ports)} ports")
        for port, node in zip(ports, nodes):
            own[node] = own.get(node, 0.0) + values.get(port, 0.0)
    result = {}
    for net in nets:
        if net not in top:
            raise ValueError(f"the top cell's extraction has no net {net}")
        result[net] = top[net] - own.get(net, 0.0)
    return result


def rewrite(lines, wires, values):
    """The schematic's lines with each wire capacitor's value replaced and COMMENT above the first."""
    names = {name.lower(): net for name, net, _, _ in wires}
    out = []
    first = None
    for raw in lines:
        words = raw.split()
        if words and words[0].lower() in names:
            net = names[words[0].lower()]
            words[3] = f"{values[net] * 1e15:.1f}f"
            if first is None:
                first = len(out)
            out.append(" ".join(words) + "\n")
        else:
            out.append(raw)
    start = first
    while start > 0 and out[start - 1].lstrip().startswith("*"):
        start -= 1
    return out[:start] + [line + "\n" for line in COMMENT] + out[first:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", help="the top cell's schematic")
    parser.add_argument("--cell", required=True, help="the top cell")
    parser.add_argument("--wires", required=True, help="the file of the wrapper that holds the wire capacitors")
    parser.add_argument("--wrapper", required=True, help="the wrapper's subcircuit")
    parser.add_argument("--extracted", required=True, help="folder of the flat extractions, one CELL.spice a cell")
    parser.add_argument("--write", action="store_true", help="write the figures into the wrapper's file")
    args = parser.parse_args(argv)
    try:
        with open(args.schematic) as handle:
            ports, instances = schematic(handle.readlines(), args.cell)
        with open(args.wires) as handle:
            lines = handle.readlines()
        found = wires(lines, args.wrapper, args.cell, ports, instances)
        cells = {}
        for cell in sorted({cell for _, cell, _ in instances} | {args.cell}):
            with open(os.path.join(args.extracted, f"{cell}.spice")) as handle:
                cells[cell] = handle.readlines()
        top = cells.pop(args.cell)
        values = measure(top, args.cell, cells, instances, [net for _, net, _, _ in found])
    except (OSError, ValueError) as error:
        print(f"interconnect: {error}", file=sys.stderr)
        return 2
    print("| wire | net | to | extracted | schematic |")
    print("|---|---|---|---|---|")
    for name, net, reference, value in found:
        print(f"| {name} | {net} | {reference} | {values[net] * 1e15:.1f} fF | {value} |")
    negative = [net for net, value in values.items() if value < 0]
    if negative:
        print(f"interconnect: less capacitance in the top cell than in its cells on {', '.join(negative)}", file=sys.stderr)
        return 1
    if args.write:
        with open(args.wires, "w") as handle:
            handle.writelines(rewrite(lines, found, values))
        print(f"wrote {args.wires}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
