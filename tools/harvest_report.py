#!/usr/bin/env python3
"""Results page of one long harvest run of the real-number model."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

COLUMNS = ["cycle", "time_s", "node1_peak_v", "node1_low_v", "battery_charge_c", "shots", "controller_charge_c"]
SETTINGS = {
    "params": str, "seconds": float, "cycles": int, "vdd": float, "vbat": float, "vref": float,
    "frequency": float, "c_min": float, "c_max": float, "v_diode": float, "v_seed": float,
    "c12": float, "c11": float, "c_sense": float, "c_node2": float, "c_node3": float, "i_sense_leak": float,
    "v_sense_leak": float,
}
LEDGER = ["board_in_j", "board_battery_j", "board_dissipated_j", "board_stored_j", "board_unaccounted_j",
          "doubler_work_j", "doubler_diodes_j", "doubler_drop_j", "doubler_stored_j", "doubler_node1_j",
          "doubler_unaccounted_j"]
SOURCES = ["model/tb_harvest.sv", "model/doubler.sv", "model/blotrig.sv", "model/board.sv"]
CASES_FOLDER = "tests/cases/"

# the empty detector's level at node 1, and the trip's nominal level
EMPTY_VOLTS = 5.0
CLIMB_VOLTS = 150.0

# A transfer through the board's inductor loses some of node 1's energy in the winding and the diodes,
# but a shot that brings less than this share of it into the battery has lost the inductor's current.
ENERGY_SHARE_FLOOR = 0.25

DISSERTATION = ('"Control Systems for Regenerative Electrostatic Vibrational Energy Harvesting Devices" '
                "(M. Domingues, COPPE/UFRJ, 2012, in Portuguese)")


class InputError(Exception):
    pass


@dataclass
class Row:
    cycle: int
    time: float
    peak: float
    low: float
    battery: float
    shots: int
    controller: float


@dataclass
class Run:
    settings: dict
    rows: list
    ended: bool
    ledger: dict = field(default_factory=dict)


@dataclass
class Shot:
    number: int
    row: Row
    count: int
    energy_share: float


@dataclass
class Summary:
    shots: list = field(default_factory=list)
    battery: float = 0.0
    controller: float = 0.0
    per_cycle: float = 0.0
    per_shot: float = math.nan
    controller_share: float = math.nan
    climb: int = 0
    failures: list = field(default_factory=list)


def number(text, kind, where):
    try:
        return kind(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None


def read_run(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    settings, ledger, rows, ended, header = {}, {}, [], False, False
    for index, line in enumerate(lines, 1):
        where = f"{path} line {index}"
        text = line.strip()
        if ended:
            raise InputError(f"{where}: text after the end mark")
        if text == "# end":
            ended = True
            continue
        if text.startswith("#"):
            words = text[1:].split(None, 1)
            if len(words) == 2 and (words[0] in SETTINGS or words[0] in LEDGER):
                if words[0] in settings or words[0] in ledger:
                    raise InputError(f"{where}: {words[0]} is given twice")
                if words[0] in SETTINGS:
                    settings[words[0]] = number(words[1].strip(), SETTINGS[words[0]], where)
                else:
                    ledger[words[0]] = number(words[1].strip(), float, where)
            continue
        if not header:
            if text.split(",") != COLUMNS:
                raise InputError(f"{where}: expected the column line {','.join(COLUMNS)}")
            header = True
            continue

        fields = text.split(",")
        if len(fields) != len(COLUMNS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        values = [number(value, int if name in ("cycle", "shots") else float, where)
                  for name, value in zip(COLUMNS, fields)]
        row = Row(*values)
        expected = rows[-1].cycle + 1 if rows else 1
        if row.cycle != expected:
            raise InputError(f"{where}: cycle {row.cycle}, expected {expected}")
        if row.shots < (rows[-1].shots if rows else 0):
            raise InputError(f"{where}: the shot count falls to {row.shots}")
        rows.append(row)

    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise InputError(f"{path}: settings missing: {', '.join(missing)}")
    if not header:
        raise InputError(f"{path}: no column line")
    missing = [name for name in LEDGER if name not in ledger]
    if ended and missing:
        raise InputError(f"{path}: energy ledger missing: {', '.join(missing)}")
    return Run(settings, rows, ended, ledger)


def node1_capacitance(settings):
    c11, c_sense = settings["c11"], settings["c_sense"]
    return settings["c12"] + c11 * c_sense / (c11 + c_sense)


def summarize(run):
    settings, rows = run.settings, run.rows
    summary = Summary()
    failures = summary.failures

    if not run.ended or len(rows) < settings["cycles"]:
        last = f"{rows[-1].time:g} s" if rows else "0 s"
        failures.append(f"the run ended early: {len(rows)} of {settings['cycles']} cycles, "
                        f"to {last} of {settings['seconds']:g} s")
    elif len(rows) > settings["cycles"]:
        failures.append(f"the run has {len(rows)} cycles, {settings['cycles']} were set")

    unfinished = [row.cycle for row in rows if not all(
        math.isfinite(value) for value in (row.time, row.peak, row.low, row.battery, row.controller))]
    if unfinished:
        failures.append(f"a value is not finite in {cycles_text(unfinished)}")

    capacitance = node1_capacitance(settings)
    previous = 0
    for row in rows:
        count = row.shots - previous
        previous = row.shots
        if count > 0:
            stored = 0.5 * capacitance * row.peak ** 2 * count
            share = settings["vbat"] * row.battery / stored if stored > 0.0 else math.nan
            summary.shots.append(Shot(row.shots - count + 1, row, count, share))

    full = [shot for shot in summary.shots if not shot.row.low < EMPTY_VOLTS]
    if full:
        worst = max(full, key=lambda shot: shot.row.low if math.isfinite(shot.row.low) else math.inf)
        failures.append(f"node 1 stays above {EMPTY_VOLTS:g} V after the shot in "
                        f"{cycles_text(shot.row.cycle for shot in full)}, highest {worst.row.low:.2f} V "
                        f"in cycle {worst.row.cycle}")
    weak = [shot for shot in summary.shots if not shot.energy_share >= ENERGY_SHARE_FLOOR]
    if weak:
        worst = min(weak, key=lambda shot: shot.energy_share if math.isfinite(shot.energy_share) else -math.inf)
        failures.append(f"the battery receives less than {ENERGY_SHARE_FLOOR:.0%} of node 1's stored energy "
                        f"in {cycles_text(shot.row.cycle for shot in weak)}, lowest {percent(worst.energy_share)} "
                        f"in cycle {worst.row.cycle}")
    if not summary.shots:
        failures.append("no shot was fired")

    summary.climb = next((row.cycle for row in rows if row.peak >= CLIMB_VOLTS), 0)

    summary.battery = sum(row.battery for row in rows)
    summary.controller = sum(row.controller for row in rows)
    if rows:
        summary.per_cycle = summary.battery / len(rows)
    if summary.shots:
        summary.per_shot = summary.battery / rows[-1].shots
    if summary.battery > 0.0:
        summary.controller_share = (summary.controller * settings["vdd"]) / (summary.battery * settings["vbat"])
    return summary


def cycles_text(cycles, shown=8):
    cycles = list(cycles)
    text = ", ".join(str(cycle) for cycle in cycles[:shown])
    if len(cycles) > shown:
        text += f" and {len(cycles) - shown} more"
    return f"cycle{'s' if len(cycles) > 1 else ''} {text}"


def percent(value):
    return f"{100.0 * value:.2f}%" if math.isfinite(value) else str(value)


def scaled(value, unit, scale):
    return f"{value * scale:.4g} {unit}" if math.isfinite(value) else str(value)


def extreme(shots, key, pick):
    finite = [shot for shot in shots if math.isfinite(key(shot))]
    return pick(finite, key=key) if finite else None


def parasitics(settings):
    if not (settings["c_node2"] or settings["c_node3"] or settings["i_sense_leak"]):
        return "ideal doubler and board"
    return (f"{settings['c_node2'] * 1e12:g} pF at node 2, {settings['c_node3'] * 1e12:g} pF at node 3, "
            f"sense leakage {settings['i_sense_leak'] * 1e12:.2f} pA at {settings['v_sense_leak']:g} V")


def energy(value):
    micro = value * 1e6
    if math.isfinite(micro) and abs(micro) >= 1000.0:
        return f"{micro:.0f} uJ"
    return scaled(value, "uJ", 1e6)


def share(part, whole):
    return f"{part / whole:.2g}" if whole else "nan"


@dataclass
class Record:
    run: Run
    summary: Summary
    csv_path: str
    wall_seconds: float = None


DESCRIPTION = (
    "The controller model, the board model and a real-number Bennet doubler run together in Icarus. "
    "The doubler follows the two-phase charge-conservation equations of " + DISSERTATION + ", "
    "section 2.2.1, with the diodes of section 2.2.3 in place of its switches. Its two variable "
    "capacitors swap values at each half cycle, and the diodes then conduct wherever their drop is "
    "exceeded. Node 1 is the board's own, so every shot empties it through the board's transfer path "
    "and the doubler starts again from the charge left on its capacitors.")

PARASITICS = (
    "Nodes 2 and 3 of the doubler may hold a capacitance to ground (the diodes' junctions), and the sense pin's "
    "leakage drains the divider's tap on the board while the reset switch is open, as a conductance through "
    "the measured current and voltage.")

ENERGY_NOTE = (
    "The board's energy in is what the doubler's charge brought to node 1, and the testbench holds its ledger "
    "(in = battery + dissipated + stored) to 1e-5 of it after every cycle, and node 1's charge ledger to 1e-9. "
    "The doubler's account (work of the variable capacitors = change of its own stored energy + diode losses "
    "+ energy delivered to node 1) is held to 1e-9 of the work. The swap takes one step, so the diodes conduct "
    "hard and their loss holds far more than the drop's share. A gradual swap reaches the same states with "
    "the work less that excess. With parasitic capacitance the doubler delivers a little more to node 1 than "
    "the board takes in, because node 1's charge reaches nodes 2 and 3 through Ca, which the board model does not hold.")


def title(record, index, several):
    name = parasitics(record.run.settings)
    return f"Run {index}: {name}" if several else name[0].upper() + name[1:]


def render_record(record, level):
    run, summary = record.run, record.summary
    settings, rows, shots, ledger = run.settings, run.rows, summary.shots, run.ledger
    params = settings["params"]
    heading = "#" * level
    lines = []
    if os.path.normpath(params).replace(os.sep, "/").startswith(CASES_FOLDER):
        lines += ["The controller parameters are the model's test settings, not figures from the block benches.", ""]

    lines += [f"{heading} Settings", "", "| setting | value |", "|---|---|",
              f"| record | {record.csv_path} |",
              f"| controller parameters | {params} |",
              f"| harvest time | {settings['seconds']:g} s ({settings['cycles']} doubler cycles) |",
              f"| vdd, vbat, vref | {settings['vdd']:g} V, {settings['vbat']:g} V, {settings['vref']:g} V |",
              f"| doubler frequency | {settings['frequency']:g} Hz |",
              f"| Ca and Cb | {settings['c_min'] * 1e12:g} to {settings['c_max'] * 1e12:g} pF |",
              f"| doubler diode drop | {settings['v_diode']:g} V |",
              f"| seed across Cb | {settings['v_seed']:g} V |",
              f"| C12, C11, divider bottom | {settings['c12'] * 1e9:g} nF, {settings['c11'] * 1e12:g} pF, "
              f"{settings['c_sense'] * 1e9:g} nF |",
              f"| nodes 2 and 3 to ground | {settings['c_node2'] * 1e12:g} pF, {settings['c_node3'] * 1e12:g} pF |",
              f"| sense leakage | {settings['i_sense_leak'] * 1e12:.2f} pA at {settings['v_sense_leak']:g} V |"]
    if record.wall_seconds is not None:
        lines.append(f"| simulation wall time | {record.wall_seconds:.1f} s |")
    lines.append("")

    lowest = extreme(shots, lambda shot: shot.row.peak, min)
    highest = extreme(shots, lambda shot: shot.row.peak, max)
    weakest = extreme(shots, lambda shot: shot.energy_share, min)
    fullest = extreme(shots, lambda shot: shot.row.low, max)

    def at(shot, text):
        return f"{text(shot)} (shot {shot.number})" if shot else "none"

    per_cycle = summary.controller / len(rows) if rows else math.nan
    lines += [f"{heading} Results", "", "| figure | value |", "|---|---|",
              f"| cycles run | {len(rows)} of {settings['cycles']} |",
              f"| shots | {rows[-1].shots if rows else 0} |",
              f"| first shot | {f'{shots[0].row.time:.2f} s' if shots else 'none'} |",
              f"| cycles to {CLIMB_VOLTS:g} V | {climb_text(summary)} |",
              f"| charge into the battery | {scaled(summary.battery, 'uC', 1e6)} |",
              f"| charge per cycle, mean over the run | {scaled(summary.per_cycle, 'nC', 1e9)} |",
              f"| charge per shot | {scaled(summary.per_shot, 'uC', 1e6)} |",
              f"| node-1 peak at a shot, lowest | {at(lowest, lambda shot: f'{shot.row.peak:.2f} V')} |",
              f"| node-1 peak at a shot, highest | {at(highest, lambda shot: f'{shot.row.peak:.2f} V')} |",
              f"| node 1 after a shot, highest | {at(fullest, lambda shot: f'{shot.row.low:.3f} V')} |",
              f"| battery energy over node 1's stored energy, lowest | "
              f"{at(weakest, lambda shot: percent(shot.energy_share))} |",
              f"| controller charge from vdd | {scaled(summary.controller, 'uC', 1e6)} |",
              f"| controller charge per cycle | {scaled(per_cycle, 'nC', 1e9)} |",
              f"| controller share of the harvested power | {percent(summary.controller_share)} |",
              "",
              "The controller's share is its charge times vdd over the battery's charge times vbat. "
              "The stored energy of a shot is half of node 1's capacitance times the square of its peak. "
              f"The cycles to {CLIMB_VOLTS:g} V count up to the first cycle whose node-1 peak reaches it.",
              ""]

    if ledger:
        gradual = ledger["doubler_work_j"] - ledger["doubler_diodes_j"] + ledger["doubler_drop_j"]
        lines += [f"{heading} Energy", "", "| ledger | energy | share |", "|---|---|---|",
                  f"| board, in from the doubler | {energy(ledger['board_in_j'])} | 1 |",
                  f"| board, into the battery | {energy(ledger['board_battery_j'])} "
                  f"| {share(ledger['board_battery_j'], ledger['board_in_j'])} |",
                  f"| board, dissipated | {energy(ledger['board_dissipated_j'])} "
                  f"| {share(ledger['board_dissipated_j'], ledger['board_in_j'])} |",
                  f"| board, stored at the end | {energy(ledger['board_stored_j'])} "
                  f"| {share(ledger['board_stored_j'], ledger['board_in_j'])} |",
                  f"| board, unaccounted | {energy(ledger['board_unaccounted_j'])} "
                  f"| {share(ledger['board_unaccounted_j'], ledger['board_in_j'])} |",
                  f"| doubler, work of the variable capacitors | {energy(ledger['doubler_work_j'])} | 1 |",
                  f"| doubler, diode losses | {energy(ledger['doubler_diodes_j'])} "
                  f"| {share(ledger['doubler_diodes_j'], ledger['doubler_work_j'])} |",
                  f"| doubler, diode losses at the drop | {energy(ledger['doubler_drop_j'])} "
                  f"| {share(ledger['doubler_drop_j'], ledger['doubler_work_j'])} |",
                  f"| doubler, change of its stored energy | {energy(ledger['doubler_stored_j'])} "
                  f"| {share(ledger['doubler_stored_j'], ledger['doubler_work_j'])} |",
                  f"| doubler, delivered to node 1 | {energy(ledger['doubler_node1_j'])} "
                  f"| {share(ledger['doubler_node1_j'], ledger['doubler_work_j'])} |",
                  f"| doubler, unaccounted | {energy(ledger['doubler_unaccounted_j'])} "
                  f"| {share(ledger['doubler_unaccounted_j'], ledger['doubler_work_j'])} |",
                  f"| work of a gradual swap to the same states | {energy(gradual)} |  |",
                  ""]

    lines += [f"{heading} Shots", "", "| shot | cycle | time (s) | node-1 peak (V) | node 1 after (V) "
              "| battery charge (uC) | battery energy over stored |", "|---|---|---|---|---|---|---|"]
    for shot in shots:
        number_text = str(shot.number) if shot.count == 1 else f"{shot.number} to {shot.number + shot.count - 1}"
        lines.append(f"| {number_text} | {shot.row.cycle} | {shot.row.time:.2f} | {shot.row.peak:.2f} "
                     f"| {shot.row.low:.3f} | {shot.row.battery * 1e6:.4g} "
                     f"| {percent(shot.energy_share)} |")
    if not shots:
        lines.append("| none | | | | | | |")
    lines.append("")

    lines += [f"{heading} Checks", "",
              f"The run fails when it ends before its last cycle, when no shot is fired, when a value is not finite, "
              f"when node 1 is not below {EMPTY_VOLTS:g} V after a shot, or when a shot brings less than "
              f"{ENERGY_SHARE_FLOOR:.0%} of node 1's stored energy into the battery.", ""]
    if summary.failures:
        lines.append(f"The run failed {len(summary.failures)} check{'s' if len(summary.failures) > 1 else ''}:")
        lines.append("")
        lines += [f"- {failure}" for failure in summary.failures]
    else:
        lines.append("Every check passed.")
    lines.append("")
    return lines


def climb_text(summary):
    return str(summary.climb) if summary.climb else "not reached"


def render(records, command):
    several = len(records) > 1
    paths = [record.csv_path for record in records]
    params = sorted({record.run.settings["params"] for record in records})
    lines = [
        "# Harvest runs" if several else "# Harvest run",
        "",
        f"Generated by `{command}` (tools/harvest_report.py) from {' and '.join(paths)}, which {SOURCES[0]} "
        f"wrote with {', '.join(SOURCES[1:])}. Controller parameters from {' and '.join(params)}.",
        "",
        DESCRIPTION,
        "",
        PARASITICS,
        "",
        ENERGY_NOTE,
        "",
    ]

    if several:
        def row(name, text):
            return f"| {name} | " + " | ".join(text(record) for record in records) + " |"

        lines += ["## Comparison", "",
                  "| figure | " + " | ".join(f"run {index}" for index in range(1, len(records) + 1)) + " |",
                  "|---|" + "---|" * len(records),
                  row("parasitics", lambda record: parasitics(record.run.settings)),
                  row("shots", lambda record: str(record.run.rows[-1].shots if record.run.rows else 0)),
                  row(f"cycles to {CLIMB_VOLTS:g} V", lambda record: climb_text(record.summary)),
                  row("charge per cycle", lambda record: scaled(record.summary.per_cycle, "nC", 1e9)),
                  row("controller share", lambda record: percent(record.summary.controller_share)),
                  row("checks", lambda record: f"{len(record.summary.failures)} failed" if record.summary.failures
                      else "passed"),
                  ""]

    for index, record in enumerate(records, 1):
        lines += [f"## {title(record, index, several)}", ""]
        lines += render_record(record, 3)
    return "\n".join(lines)


def render_unread(paths, command, reasons):
    lines = [
        "# Harvest run", "",
        f"Generated by `{command}` (tools/harvest_report.py) from {' and '.join(paths)}.", "",
        "## Checks", ""]
    lines += [f"The run failed because its record could not be read: {reason}." for reason in reasons]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="+", help="each run's record, written by model/tb_harvest.sv")
    parser.add_argument("--output", required=True, help="page to write")
    parser.add_argument("--command", default="make harvest", help="command named on the page")
    parser.add_argument("--wall-seconds", type=float, action="append",
                        help="a simulation's wall time, once for each record in their order")
    arguments = parser.parse_args(argv)
    walls = arguments.wall_seconds or []
    if walls and len(walls) != len(arguments.csv):
        parser.error(f"{len(walls)} wall times for {len(arguments.csv)} records")

    records, unread = [], []
    for index, path in enumerate(arguments.csv):
        try:
            run = read_run(path)
        except InputError as error:
            unread.append(str(error))
        else:
            records.append(Record(run, summarize(run), path, walls[index] if walls else None))

    several = len(arguments.csv) > 1
    if unread:
        page, failures = render_unread(arguments.csv, arguments.command, unread), unread
    else:
        page = render(records, arguments.command)
        failures = [f"run {index} ({record.csv_path}): {failure}" if several else failure
                    for index, record in enumerate(records, 1) for failure in record.summary.failures]

    with open(arguments.output, "w") as handle:
        handle.write(page)
    for failure in failures:
        print(f"harvest_report: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
