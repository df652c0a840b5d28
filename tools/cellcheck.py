#!/usr/bin/env python3
"""Rule check of the hand-written cells: junction geometry on every MOS, no m= on the
project's own subcircuits, and no ideal source, switch or behavioural element inside the IP.
Wire-load capacitors are the only ideal elements allowed, and only up to 1 pF."""

import re
import sys

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_PASSIVE = re.compile(r"^sky130_fd_pr__(res|cap)_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")
FORBIDDEN = set("abefghilstvwy")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MAX_WIRE_C = 1e-12


class CellError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CellError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise CellError(f"unreadable value {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def check(text, own_cells):
    """Return a list of findings for one cell file; raise CellError where it can't be read."""
    findings = []
    lines = logical_lines(text)
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise CellError("no .subckt in the file")
    depth = 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
            continue
        if head.startswith(".ends"):
            depth -= 1
            continue
        if head.startswith("."):
            raise CellError(f"unexpected control line {words[0]}")
        if depth != 1:
            raise CellError(f"element outside a subcircuit: {words[0]}")
        kind = head[0]
        if kind in FORBIDDEN:
            findings.append(f"{words[0]}: ideal or behavioural element")
        elif kind == "r":
            findings.append(f"{words[0]}: ideal resistor, use the kit's")
        elif kind == "c":
            if len(words) < 4 or value(words[3]) > MAX_WIRE_C:
                findings.append(f"{words[0]}: ideal capacitor larger than a wire load")
        elif kind in "dmq":
            findings.append(f"{words[0]}: device outside a kit subcircuit")
        elif kind == "x":
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            if not nodes:
                raise CellError(f"{words[0]}: no subcircuit name")
            model = nodes[-1]
            if KIT_MOS.match(model):
                missing = [g for g in GEOMETRY if g not in params]
                if missing:
                    findings.append(f"{words[0]}: no {' '.join(missing)}")
            elif model in own_cells:
                if "m" in params:
                    findings.append(f"{words[0]}: m= on the project's own {model}")
            elif not KIT_PASSIVE.match(model):
                findings.append(f"{words[0]}: unknown subcircuit {model}")
        else:
            raise CellError(f"unreadable element {words[0]}")
    if depth != 0:
        raise CellError("unbalanced .subckt and .ends")
    return findings


def main(paths):
    if not paths:
        print("usage: cellcheck.py CELL.spice ...", file=sys.stderr)
        return 2
    own = set()
    texts = {}
    for path in paths:
        with open(path) as handle:
            texts[path] = handle.read()
        own.update(re.findall(r"(?im)^\.subckt\s+(\S+)", texts[path]))
    failed = 0
    for path, text in texts.items():
        try:
            findings = check(text, own)
        except CellError as error:
            print(f"{path}: cannot check: {error}")
            failed += 1
            continue
        for finding in findings:
            print(f"{path}: {finding}")
        failed += bool(findings)
    print(f"cellcheck: {len(paths) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
