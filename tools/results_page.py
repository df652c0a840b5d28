#!/usr/bin/env python3
"""Results page of a sign-off run: rows, printed figures, the model's settings and the trip budget."""

import argparse
import json
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from values import InputError, read_values  # noqa: E402

# inputs of the trip budget, by the names that the configuration gives them
BUDGET = {
    "configuration": "blotrig",
    "rise_row": "comparator_rise_samples",
    "hysteresis_row": "comparator_hysteresis_samples",
    "delay_row": "comparator_delay_samples",
    "mismatch_bench": "comparator_mismatch",
    "rise_figure": "rise_mv",
    "hysteresis_figure": "hysteresis_mv",
    "delay_figure": "delay_us",
    "noise_bench": "comparator_noise",
    "noise_figure": "noise_node1_mv",
    "reset_bench": "reset_drift",
    "reset_figure": "reset_share_pct",
    "trip_row": "trip_voltage",
}
DIVIDER_RATIO = 125.0
RAMP_V_PER_MS = 20.0
NOMINAL_TRIP_V = 150.0

MODEL_BENCH = "model"
MODEL_SETTINGS = "blotrig_params.txt"
LOGS = ["run.log", "command.log"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
FIGURE_VALUE = re.compile(rf"^\s*({NUMBER}|failed)((?:\s+\w+=\s*{NUMBER})*)\s*$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
SAMPLE_PLACE = re.compile(r"^(.*?)\s*\bsample (\d+)$")
SPREAD = re.compile(r"^3sigma of (\d+) samples$")
ITEM_LIMITS = re.compile(r"^\S+(?: (.*?))? \((at least \S+?(?:, at most \S+?)?|at most \S+?)\) at ")
STRETCH_NOTE = re.compile(r"^stretch row ([\w.+-]+), (\w+): (.*)$")

# lines of ngspice's own memory report that look like figures
NOT_FIGURES = {"Stack"}


def number(value):
    return f"{value:.5g}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(cell(entry) for entry in row) + " |" for row in rows]
    return lines


# report.json

@dataclass
class Item:
    name: str
    status: str
    text: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    pending: str = ""

    @property
    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return "not given"

    def misses(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)


@dataclass
class Check:
    name: str
    status: str
    seconds: float
    items: list
    notes: list


@dataclass
class Report:
    verdict: str
    checks: list
    rows: dict


def limits_of(item):
    match = ITEM_LIMITS.match(item.text)
    if not match:
        return
    item.unit = match.group(1) or ""
    for part in match.group(2).split(", "):
        bound, _, text = part.rpartition(" ")
        try:
            setattr(item, "low" if bound == "at least" else "high", float(text))
        except ValueError:
            raise InputError(f"row {item.name}: {part!r} in {item.text!r} is not a limit") from None


def field(record, key, kind, where):
    if not isinstance(record, dict) or key not in record:
        raise InputError(f"{where}: no {key!r}")
    value = record[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind):
        raise InputError(f"{where}: {key!r} is {type(value).__name__}, expected {kind.__name__}")
    return value


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path} line {error.lineno}: {error.msg}") from None

    checks = []
    for name, record in field(report, "checks", dict, path).items():
        where = f"{path} check {name}"
        items = []
        for index, entry in enumerate(field(record, "items", list, where)):
            place = f"{where} item {index + 1}"
            item = Item(field(entry, "name", str, place), field(entry, "status", str, place),
                        field(entry, "text", str, place), pending=entry.get("pending", ""))
            items.append(item)
        notes = field(record, "notes", list, where) if "notes" in record else []
        checks.append(Check(name, field(record, "status", str, where), field(record, "seconds", float, where),
                            items, notes))

    spec = [check for check in checks if check.name == "spec"]
    if not spec:
        raise InputError(f"{path}: no spec check")
    rows = {}
    for item in spec[0].items:
        limits_of(item)
        rows[item.name] = item
    for note in spec[0].notes:
        match = STRETCH_NOTE.match(str(note))
        if match:
            item = Item(match.group(1), match.group(2), match.group(3), stretch=True)
            limits_of(item)
            rows[item.name] = item
    return Report(field(report, "verdict", str, path), checks, rows)


# bench logs

def read_figures(path):
    """[(name, value)] in the order printed, value None where the measure failed."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    figures = []
    for index, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) in NOT_FIGURES:
            continue
        value = FIGURE_VALUE.match(match.group(2))
        if not value:
            raise InputError(f"{path} line {index}: cannot read the figure in {line.strip()!r}")
        number_text = value.group(1)
        if number_text == "failed":
            figures.append((match.group(1), None))
            continue
        figure = float(number_text)
        if not math.isfinite(figure):
            raise InputError(f"{path} line {index}: {line.strip()!r} is not finite")
        figures.append((match.group(1), figure))
    return figures


@dataclass
class Bench:
    name: str
    runs: dict
    samples: dict


def read_bench(folder, name):
    """A bench's runs {folder: figures} and sample runs {group: {sample: figures}}."""
    runs, samples = {}, {}
    for entry in sorted(os.listdir(folder)):
        path = os.path.join(folder, entry)
        if not os.path.isdir(path):
            continue
        logs = [log for log in LOGS if os.path.isfile(os.path.join(path, log))]
        if not logs:
            raise InputError(f"{path} holds no {' or '.join(LOGS)}")
        figures = read_figures(os.path.join(path, logs[0]))
        match = SAMPLE_FOLDER.match(entry)
        if match:
            samples.setdefault(match.group(1), {})[int(match.group(2))] = figures
        else:
            runs[entry] = figures
    if not runs and not samples:
        raise InputError(f"{folder} holds no run")
    return Bench(name, runs, samples)


def read_settings(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    settings = {}
    for index, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise InputError(f"{path} line {index}: expected a name and a number in {text!r}") from None
        if fields[0] in settings:
            raise InputError(f"{path} line {index}: {fields[0]} is set twice")
        settings[fields[0]] = value
    if not settings:
        raise InputError(f"{path} holds no setting")
    return settings


# one configuration's run

@dataclass
class Run:
    name: str
    folder: str
    report: Report
    values: list
    corners: list
    benches: dict
    settings: dict


def corner_of(place, corners):
    """The corner that a run folder's name or a value's place starts with, else None."""
    for corner in sorted(corners, key=len, reverse=True):
        if place == corner or place.startswith(corner + "_") or place.startswith(corner + " "):
            return corner
    return None


def place_order(corners):
    def key(place):
        corner = corner_of(place, corners)
        return (corners.index(corner) if corner else len(corners), place)
    return key


def read_run(root, name):
    folder = os.path.join(root, name)
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise InputError(f"{spec} is not a folder; did the sign-off run of {name} finish?")
    report = read_report(os.path.join(folder, "report.json"))
    values_path = os.path.join(spec, "values.csv")
    values = read_values(values_path)
    for value in values:
        if value.row not in report.rows:
            raise InputError(f"{values_path} line {value.line}: row {value.row} is neither an item nor a stretch row "
                             f"of {os.path.join(folder, 'report.json')}")

    corners = []
    for value in values:
        if " " not in value.where and value.where not in corners:
            corners.append(value.where)

    benches, settings = {}, {}
    for entry in sorted(os.listdir(spec)):
        path = os.path.join(spec, entry)
        if os.path.isdir(path):
            benches[entry] = read_bench(path, entry)
    if MODEL_BENCH in benches:
        for run in sorted(benches[MODEL_BENCH].runs, key=place_order(corners)):
            settings[run] = read_settings(os.path.join(spec, MODEL_BENCH, run, MODEL_SETTINGS))
    return Run(name, folder, report, values, corners, benches, settings)


# rows

def shown(item, value):
    text = number(value.value)
    return f"**{text} miss**" if item.misses(value.value) else text


def row_cell(item, found):
    """The figures of one row at one corner, misses in bold."""
    groups = {}
    for value in found:
        sample = SAMPLE_PLACE.match(value.condition)
        condition = sample.group(1) if sample else value.condition
        kind = "samples" if sample else value.statistic
        groups.setdefault((condition, kind), []).append(value)

    parts = []
    for (condition, kind), chosen in groups.items():
        if kind == "samples":
            numbers = [value.value for value in chosen]
            missed = sum(item.misses(number_value) for number_value in numbers)
            text = f"{len(numbers)} samples, {number(min(numbers))} to {number(max(numbers))}"
            if missed:
                text += f", **{missed} miss**"
        elif kind:
            ordered = sorted(chosen, key=lambda value: value.value)
            text = " to ".join(shown(item, value) for value in ordered) + f" ({kind})"
        else:
            text = ", ".join(shown(item, value) for value in chosen)
        parts.append(text + (f" at {condition}" if condition else ""))
    return "; ".join(parts)


def rows_section(run):
    order = []
    for value in run.values:
        if value.row not in order:
            order.append(value.row)
    order += [name for name in run.report.rows if name not in order]

    elsewhere = any(value.corner not in run.corners for value in run.values)
    heads = ["row", "limit", "unit", *run.corners] + (["elsewhere"] if elsewhere else []) + ["status"]
    lines, pending = [], []
    for name in order:
        item = run.report.rows[name]
        found = [value for value in run.values if value.row == name]
        units = {value.unit for value in found} or {item.unit}
        cells = [name, item.limit_text, ", ".join(sorted(units))]
        for corner in run.corners:
            cells.append(row_cell(item, [value for value in found if value.corner == corner]))
        if elsewhere:
            other = [value for value in found if value.corner not in run.corners]
            cells.append("; ".join(f"{shown(item, value)} ({value.where})" for value in other))
        status = item.status + (" (stretch)" if item.stretch else "") + (" (pending)" if item.pending else "")
        if not found:
            status += f": {item.text}"
        cells.append(status)
        lines.append(cells)
        if item.pending:
            pending.append(f"- {name}: {item.pending}")

    text = ["### Rows", "",
            "Each row's figures are given at every corner it is run at, and a figure outside the row's limits "
            "is printed in bold and marked miss. Sampled rows give their 3-sigma ends or the range of their samples. "
            "The status is the sign-off's own.", "", *table(heads, lines)]
    if pending:
        text += ["", "Rows that are not met stand in the pending list with these reasons:", "", *pending]
    return text


def checks_section(run):
    lines = [[check.name, check.status, f"{sum(item.status == 'pass' for item in check.items)} of {len(check.items)}",
              f"{check.seconds:g}"] for check in run.report.checks]
    others = [[check.name, item.name, item.status, item.text] for check in run.report.checks
              if check.name != "spec" for item in check.items]
    text = [f"The run's verdict is {run.report.verdict}.", "", *table(["check", "status", "items passed", "seconds"], lines)]
    if others:
        text += ["", "Items of the checks other than the rows:", "", *table(["check", "item", "status", "result"], others)]
    return text


# bench figures

def sample_summary(groups, corners):
    lines = []
    for group in sorted(groups, key=place_order(corners)):
        runs = groups[group]
        names = []
        for figures in runs.values():
            names += [name for name, _ in figures if name not in names]
        for name in names:
            printed = [value for figures in runs.values() for figure, value in figures if figure == name]
            numbers = [value for value in printed if value is not None]
            count = f"{len(numbers)}"
            if len(numbers) != len(runs):
                count += f" of {len(runs)} runs"
            if len(printed) != len(numbers):
                count += f", {len(printed) - len(numbers)} failed"
            if numbers:
                lines.append([name, group, count, number(min(numbers)), number(statistics.fmean(numbers)),
                              number(max(numbers))])
            else:
                lines.append([name, group, count, "", "", ""])
    return lines


def bench_section(bench, corners):
    text = [f"#### {bench.name}", ""]
    if bench.runs:
        places = sorted(bench.runs, key=place_order(corners))
        names = []
        for place in places:
            names += [name for name, _ in bench.runs[place] if name not in names]
        lines = []
        for name in names:
            cells = [name]
            for place in places:
                printed = [value for figure, value in bench.runs[place] if figure == name]
                cells.append(", ".join("failed" if value is None else number(value) for value in printed)
                             or "not printed")
            lines.append(cells)
        text += table(["figure", *places], lines)
    if bench.samples:
        if bench.runs:
            text.append("")
        text += table(["figure", "samples of", "count", "min", "mean", "max"], sample_summary(bench.samples, corners))
    return text


def settings_section(run):
    places = list(run.settings)
    names = []
    for settings in run.settings.values():
        names += [name for name in settings if name not in names]
    lines = [[name, *(number(run.settings[place][name]) if name in run.settings[place] else "not set"
                      for place in places)] for name in names]
    return ["### Model settings", "",
            f"The model bench writes the controller model's settings at each corner into its {MODEL_SETTINGS}.", "",
            *table(["setting", *places], lines)]


def run_section(run):
    text = [f"## {run.name}", "", *checks_section(run), "", *rows_section(run), "", "### Bench figures", "",
            "Every figure that a bench printed, from each run's log under spec/ (fault runs are not listed). "
            "Mismatch samples are summarised for each corner. A measure that found nothing is given as failed."]
    for name in sorted(run.benches):
        text += ["", *bench_section(run.benches[name], run.corners)]
    if run.settings:
        text += ["", *settings_section(run)]
    return text


# trip budget

@dataclass
class Spread:
    centre: float
    three_sigma: float
    low: float
    high: float
    samples: int


def spreads(values, row):
    """{corner: Spread} of a row's 3-sigma pairs at the corners themselves."""
    pairs = {}
    for value in values:
        if value.row != row:
            continue
        match = SPREAD.match(value.statistic)
        if not match or value.condition:
            raise InputError(f"row {row} at {value.where} is not a 3-sigma end at a corner")
        pairs.setdefault(value.corner, []).append(value)
    result = {}
    for corner, pair in pairs.items():
        if len(pair) != 2:
            raise InputError(f"row {row} has {len(pair)} 3-sigma ends at {corner}, expected 2")
        low, high = sorted(value.value for value in pair)
        result[corner] = Spread(0.5 * (low + high), 0.5 * (high - low), low, high,
                                int(SPREAD.match(pair[0].statistic).group(1)))
    return result


def sample_check(bench, corner, figure, spread, row):
    """The row's centre against its samples' mean, so that the logs and values.csv are of one run."""
    runs = bench.samples.get(corner, {})
    printed = [value for figures in runs.values() for name, value in figures if name == figure]
    if len(printed) != spread.samples or None in printed:
        raise InputError(f"{bench.name} at {corner}: {len(printed)} sample logs print {figure}, "
                         f"row {row} counts {spread.samples} samples")
    mean = statistics.fmean(printed)
    if abs(mean - spread.centre) > 1e-3 * max(abs(spread.centre), spread.three_sigma, 1e-9):
        raise InputError(f"{bench.name} at {corner}: the samples' mean {figure} is {mean:.6g}, "
                         f"row {row} is centred at {spread.centre:.6g}")


def single_figure(bench, place, figure):
    printed = [value for name, value in bench.runs.get(place, []) if name == figure]
    if len(printed) != 1 or printed[0] is None:
        raise InputError(f"{bench.name} at {place} prints {figure} {len(printed)} times, expected one value")
    return printed[0]


def budget_section(runs):
    text = ["## Trip budget", "",
            f"The trip voltage at node 1 is built up from the comparator alone. The systematic part is the mean rising "
            f"threshold at sense above vref, times the divider ratio {DIVIDER_RATIO:g}, and the mean delay times the "
            f"{RAMP_V_PER_MS:g} V/ms ramp. The random part is the root sum of squares of the 3-sigma spread of both "
            f"and of three times the noise at node 1. The predicted trip is {NOMINAL_TRIP_V:g} V plus the systematic "
            f"part, with the random part either side, and is compared with the 3-sigma ends of the "
            f"{BUDGET['trip_row']} row at the same corner.", ""]

    run = next((run for run in runs if run.name == BUDGET["configuration"]), None)
    if run is None:
        return text + [f"The configuration {BUDGET['configuration']} is not in this run, so no budget is built."]
    names = {value.row for value in run.values}
    rows = [BUDGET[key] for key in ("rise_row", "hysteresis_row", "delay_row")]
    missing_rows = [row for row in rows if row not in names]
    missing_benches = [BUDGET[key] for key in ("mismatch_bench", "noise_bench") if BUDGET[key] not in run.benches]
    if missing_rows or missing_benches:
        parts = []
        if missing_rows:
            parts.append(("the row " if len(missing_rows) == 1 else "the rows ") + listed(missing_rows))
        if missing_benches:
            parts.append(("the bench " if len(missing_benches) == 1 else "the benches ") + listed(missing_benches))
        return text + [f"The run of {run.name} lacks {' and '.join(parts)}, so no trip budget is built from it."]

    rise, hysteresis, delay = (spreads(run.values, row) for row in rows)
    trip = spreads(run.values, BUDGET["trip_row"]) if BUDGET["trip_row"] in names else {}
    mismatch, noise_bench = run.benches[BUDGET["mismatch_bench"]], run.benches[BUDGET["noise_bench"]]
    reset = run.benches.get(BUDGET["reset_bench"])
    corners = [corner for corner in run.corners if corner in rise]
    for corner in corners:
        for table_of, row, figure in [(rise, rows[0], "rise_figure"), (hysteresis, rows[1], "hysteresis_figure"),
                                      (delay, rows[2], "delay_figure")]:
            if corner not in table_of:
                raise InputError(f"row {row} has no 3-sigma ends at {corner}, where {rows[0]} has")
            sample_check(mismatch, corner, BUDGET[figure], table_of[corner], row)

    inputs, budget, unbuilt = [], [], []
    for corner in corners:
        noise_mv = single_figure(noise_bench, corner, BUDGET["noise_figure"]) if corner in noise_bench.runs else None
        shares = []
        if reset:
            for place in sorted(reset.runs, key=place_order(run.corners)):
                if corner_of(place, run.corners) == corner:
                    shares += [f"{number(value)} ({place})" for name, value in reset.runs[place]
                               if name == BUDGET["reset_figure"] and value is not None]
        inputs.append([corner, str(rise[corner].samples),
                       f"{number(rise[corner].centre)} ± {number(rise[corner].three_sigma)}",
                       f"{number(hysteresis[corner].centre)} ± {number(hysteresis[corner].three_sigma)}",
                       f"{number(delay[corner].centre)} ± {number(delay[corner].three_sigma)}",
                       "not run" if noise_mv is None else number(noise_mv), ", ".join(shares) or "not printed"])
        if noise_mv is None:
            unbuilt.append(corner)
            continue

        ramp_v_per_us = RAMP_V_PER_MS * 1e-3
        rise_v = rise[corner].centre * 1e-3 * DIVIDER_RATIO
        rise_random_v = rise[corner].three_sigma * 1e-3 * DIVIDER_RATIO
        delay_v = delay[corner].centre * ramp_v_per_us
        delay_random_v = delay[corner].three_sigma * ramp_v_per_us
        noise_random_v = 3.0 * noise_mv * 1e-3
        systematic = rise_v + delay_v
        random = math.sqrt(rise_random_v ** 2 + delay_random_v ** 2 + noise_random_v ** 2)
        centre = NOMINAL_TRIP_V + systematic
        if corner in trip:
            judged = f"{number(trip[corner].low)} to {number(trip[corner].high)}"
            difference = f"{centre - trip[corner].centre:+.3f}"
        else:
            judged, difference = "not in the run", ""
        budget.append([corner, f"{rise_v:.3f}", f"{delay_v:.3f}", f"{systematic:.3f}", f"{rise_random_v:.3f}",
                       f"{delay_random_v:.3f}", f"{noise_random_v:.3f}", f"{random:.3f}",
                       f"{centre - random:.2f} to {centre + random:.2f}", judged, difference])

    text += [f"Inputs, each as mean ± 3 sigma over the samples of {BUDGET['mismatch_bench']}. Rise and hysteresis are "
             f"at sense (mV), the delay is in us, and the noise is the rms estimate of {BUDGET['noise_bench']} at "
             f"node 1 (mV). The share of a sense shift that one reset removes is printed by {BUDGET['reset_bench']} (%).",
             "", *table(["corner", "samples", "rise (mV)", "hysteresis (mV)", "delay (us)", "noise (mV rms)",
                         "reset share (%)"], inputs),
             "", "Budget at node 1, in volts. The last column is the predicted centre less the centre of the "
             f"{BUDGET['trip_row']} row.", "",
             *table(["corner", "rise", "delay x ramp", "systematic", "rise 3 sigma", "delay 3 sigma", "3 x noise",
                     "random 3 sigma", "predicted trip", BUDGET["trip_row"], "centres apart"], budget)]
    if unbuilt:
        text += ["", f"{BUDGET['noise_bench']} has no run at {listed(unbuilt)}, so the budget is not built there."]
    return text


def render(root, names, command, revision, page_command):
    runs = [read_run(root, name) for name in names]
    text = ["# Results", "",
            f"This page is generated by `{page_command}` with `tools/results_page.py` from the sign-off run in "
            f"`{root}`, made by `{command}` on revision {revision}. Every run of the generator rewrites it, "
            f"so it is never edited by hand."]
    for run in runs:
        text += ["", *run_section(run)]
    text += ["", *budget_section(runs)]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sign-off run's folder, holding one folder for each configuration")
    parser.add_argument("configurations", nargs="+", help="names of the configurations, as their folders")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--revision", required=True, help="the revision that the run was made on")
    parser.add_argument("--page-command", default="make results", help="the command named as the page's generator")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        text = render(arguments.run, arguments.configurations, arguments.command, arguments.revision,
                      arguments.page_command)
    except InputError as error:
        print(f"results_page: {error}", file=sys.stderr)
        return 1

    # written beside the page and renamed, so a failed run never leaves half a page
    folder = os.path.dirname(arguments.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = arguments.output + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, arguments.output)
    print(f"results_page: {arguments.output} written from {', '.join(arguments.configurations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
