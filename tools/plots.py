#!/usr/bin/env python3
"""Datasheet plots from a sign-off run, one shot of the transistor chain and a long harvest run."""

import argparse
import glob
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest_report  # noqa: E402
from values import InputError, read_values  # noqa: E402

SPREAD = re.compile(r"3sigma of (\d+) samples$")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by (\w+)\s*$", re.MULTILINE)

# the sign-off bench behind each row, for the cells that its run recorded
ROW_BENCH = {
    "trip_voltage": "trip", "pulse_width": "trip", "width_mismatch": "trip", "width_silicon_estimate": "trip",
    "supply_low_width": "supply", "supply_high_width": "supply", "quiescent_every_corner": "quiescent",
    "model_width": "model",
}

TRIP_LIMITS = (144.0, 156.0)
WIDTH_LIMITS = (9.6, 14.4)
QUIESCENT_LIMIT = 1.2
QUIESCENT_STRETCH = 0.6
MODEL_WIDTH_LIMIT = 5.0
SHOT_BEFORE = 5e-6
SHOT_AFTER = 20e-6
SHOT_VECTORS = ["v(node1)", "v(sense)", "v(gate)"]

TIMING_BEFORE = 4e-6
TIMING_AFTER = 16e-6
TIMING_BLOCK = "v(xdut.xblotrig.{})"
TIMING_LANES = [
    ("node 1 (V)", ["v(node1)"], True),
    ("sense (V)", ["v(sense)"], True),
    ("trip", [TIMING_BLOCK.format("trip")], False),
    ("pulse and\ngate (dashed)", [TIMING_BLOCK.format("pulse"), "v(gate)"], False),
    ("empty", [TIMING_BLOCK.format("empty")], False),
    ("clear", [TIMING_BLOCK.format("clear")], False),
]

SIZE = (7.0, 4.5)
DPI = 100


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


# sign-off figures

def selected(values, row, unit):
    chosen = [value for value in values if value.row == row and not value.condition]
    if not chosen:
        raise InputError(f"row {row} is not in the values")
    for value in chosen:
        if value.unit != unit:
            raise InputError(f"row {row} at {value.corner} is in {value.unit!r}, expected {unit!r}")
    return chosen


def per_corner(values, row, unit):
    result = {}
    for value in selected(values, row, unit):
        if value.statistic:
            raise InputError(f"row {row} at {value.corner} is a statistic ({value.statistic}), expected one value")
        if value.corner in result:
            raise InputError(f"row {row} has two values at {value.corner}")
        result[value.corner] = value
    return result


@dataclass(frozen=True)
class Spread:
    low: float
    high: float
    samples: int
    netlist: str


def spread(values, row, unit):
    ends = {}
    for value in selected(values, row, unit):
        match = SPREAD.fullmatch(value.statistic)
        if not match:
            raise InputError(f"row {row} at {value.corner} is not a 3-sigma end ({value.statistic or 'no statistic'})")
        ends.setdefault(value.corner, []).append(value)

    result = {}
    for corner, pair in ends.items():
        if len(pair) != 2:
            raise InputError(f"row {row} has {len(pair)} 3-sigma ends at {corner}, expected 2")
        samples = {SPREAD.fullmatch(value.statistic).group(1) for value in pair}
        if len(samples) != 1:
            raise InputError(f"row {row} at {corner} mixes sample counts {', '.join(sorted(samples))}")
        numbers = sorted(value.value for value in pair)
        result[corner] = Spread(numbers[0], numbers[1], int(samples.pop()), pair[0].netlist)
    return result


def covered(table, row, corners):
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise InputError(f"row {row} has no value at {', '.join(missing)}")


@dataclass
class CornerFigures:
    trip: dict
    width: dict
    width_low: dict
    width_high: dict
    width_silicon: dict
    width_spread: dict
    quiescent: dict
    model_error: dict
    netlists: dict


def corner_figures(values):
    figures = CornerFigures(
        trip=spread(values, "trip_voltage", "V"),
        width=per_corner(values, "pulse_width", "us"),
        width_low=per_corner(values, "supply_low_width", "us"),
        width_high=per_corner(values, "supply_high_width", "us"),
        width_silicon=per_corner(values, "width_silicon_estimate", "us"),
        width_spread=spread(values, "width_mismatch", "us"),
        quiescent=per_corner(values, "quiescent_every_corner", "uA"),
        model_error=None,
        netlists={},
    )
    if any(value.row == "model_width" for value in values):
        figures.model_error = per_corner(values, "model_width", "%")

    corners = list(figures.width)
    for row, table in [("supply_low_width", figures.width_low), ("supply_high_width", figures.width_high),
                       ("width_silicon_estimate", figures.width_silicon), ("width_mismatch", figures.width_spread)]:
        covered(table, row, corners)
    if figures.model_error is not None:
        covered(figures.model_error, "model_width", corners)

    for value in values:
        if value.row in ROW_BENCH and not value.condition:
            figures.netlists.setdefault(value.row, set()).add(value.netlist)
    return figures


def extracted_cells(text):
    return sorted({match.group(1) for match in EXTRACTED.finditer(text)})


def recorded_cells(paths):
    cells = set()
    for path in paths:
        with open(path) as handle:
            cells.update(extracted_cells(handle.read()))
    return sorted(cells)


def bench_cells(spec_folder, bench):
    paths = [path for path in glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice"))
             if "_sample_" not in os.path.basename(os.path.dirname(path))]
    return recorded_cells(paths) if paths else None


def source_text(netlists, cells):
    text = " and ".join(sorted(netlists))
    if cells:
        text += f" netlist, {' and '.join(cells)} extracted"
    return text


# ngspice ASCII raw file

@dataclass
class RawPlot:
    name: str
    vectors: dict


def read_raw(path):
    lines = read_lines(path)
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        plot, position = read_raw_plot(lines, position, path)
        plots.append(plot)
    if not plots:
        raise InputError(f"{path} holds no plot")
    return plots


def raw_count(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise InputError(f"{path}: no '{key}:' line") from None
    except ValueError:
        raise InputError(f"{path}: '{key}: {header[key]}' is not a count") from None


def read_raw_plot(lines, position, path):
    header = {}
    while True:
        if position >= len(lines):
            raise InputError(f"{path}: the header ends without a 'Variables:' line")
        line = lines[position]
        position += 1
        if line.strip() == "Variables:":
            break
        key, colon, text = line.partition(":")
        if not colon:
            raise InputError(f"{path} line {position}: {line.strip()!r} is not a header line")
        header[key.strip()] = text.strip()

    flags = header.get("Flags", "").split()
    if "real" not in flags:
        raise InputError(f"{path}: flags {header.get('Flags', '')!r}, only real data is read")
    count = raw_count(header, "No. Variables", path)
    points = raw_count(header, "No. Points", path)

    names = []
    for index in range(count):
        fields = lines[position].split() if position < len(lines) else []
        if len(fields) < 3 or fields[0] != str(index):
            raise InputError(f"{path} line {position + 1}: expected variable {index}")
        names.append(fields[1].lower())
        position += 1
    if len(set(names)) != len(names):
        raise InputError(f"{path}: a variable is named twice")

    marker = lines[position].strip() if position < len(lines) else ""
    if marker == "Binary:":
        raise InputError(f"{path} is binary, write it with 'set filetype=ascii'")
    if marker != "Values:":
        raise InputError(f"{path} line {position + 1}: expected 'Values:'")
    position += 1

    # the write command puts a blank line after every point, and -r does not
    data = np.empty((points, count))
    for point in range(points):
        for index in range(count):
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise InputError(f"{path}: the file ends at point {point} of {points}")
            fields = lines[position].split()
            where = f"{path} line {position + 1}"
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise InputError(f"{where}: expected point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise InputError(f"{where}: expected value {index} of point {point}")
                text = fields[0]
            try:
                data[point, index] = float(text)
            except ValueError:
                raise InputError(f"{where}: {text!r} is not a number") from None
            position += 1

    return RawPlot(header.get("Plotname", ""), {name: data[:, index] for index, name in enumerate(names)}), position


@dataclass
class Shot:
    time_us: np.ndarray
    node1: np.ndarray
    sense: np.ndarray
    gate: np.ndarray
    rise_s: float
    width_us: float
    trip_v: float


def crossing(time, trace, level, start, rising):
    above = trace >= level
    for index in range(max(start, 1), len(trace)):
        if above[index] == rising and above[index - 1] != rising:
            before, after = trace[index - 1], trace[index]
            share = (level - before) / (after - before)
            return index, time[index - 1] + share * (time[index] - time[index - 1])
    return None, None


def shot_trace(plots, path):
    transient = [plot for plot in plots if "time" in plot.vectors]
    if not transient:
        raise InputError(f"{path}: no transient plot (no time vector)")
    vectors = transient[0].vectors
    missing = [name for name in SHOT_VECTORS if name not in vectors]
    if missing:
        raise InputError(f"{path}: no vector {', '.join(missing)}")

    time = vectors["time"]
    node1, sense, gate = (vectors[name] for name in SHOT_VECTORS)
    for name in ["time"] + SHOT_VECTORS:
        if not np.all(np.isfinite(vectors[name])):
            raise InputError(f"{path}: {name} is not finite everywhere")
    if len(time) < 2 or np.any(np.diff(time) < 0.0):
        raise InputError(f"{path}: time does not run forward")

    level = 0.5 * gate.max()
    if not level > 0.0:
        raise InputError(f"{path}: the gate never rises")
    index, rise = crossing(time, gate, level, 1, True)
    if index is None:
        raise InputError(f"{path}: the gate never rises")
    _, fall = crossing(time, gate, level, index, False)
    if fall is None:
        raise InputError(f"{path}: the gate does not fall after its rise at {rise * 1e6:.3f} us")
    if time[0] > rise - SHOT_BEFORE or time[-1] < rise + SHOT_AFTER:
        raise InputError(f"{path}: the run does not cover {SHOT_BEFORE * 1e6:g} us before and "
                         f"{SHOT_AFTER * 1e6:g} us after the gate's rise at {rise * 1e6:.3f} us")

    window = (time >= rise - SHOT_BEFORE) & (time <= rise + SHOT_AFTER)
    return Shot((time[window] - rise) * 1e6, node1[window], sense[window], gate[window], rise,
                (fall - rise) * 1e6, float(np.interp(rise, time, node1)))


@dataclass
class Timing:
    time_us: np.ndarray
    lanes: list
    supply: float
    width_us: float
    empty_us: float


def timing_trace(plots, path):
    """The traces of one shot's timing diagram, time from the gate's 50% rise."""
    transient = [plot for plot in plots if "time" in plot.vectors]
    if not transient:
        raise InputError(f"{path}: no transient plot (no time vector)")
    vectors = transient[0].vectors
    names = ["time"] + [name for _, lane, _ in TIMING_LANES for name in lane]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise InputError(f"{path}: no vector {', '.join(missing)}, which the timing diagram needs")
    for name in names:
        if not np.all(np.isfinite(vectors[name])):
            raise InputError(f"{path}: {name} is not finite everywhere")
    time = vectors["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0.0):
        raise InputError(f"{path}: time does not run forward")

    gate = vectors["v(gate)"]
    supply = float(gate.max())
    level = 0.5 * supply
    index, rise = crossing(time, gate, level, 1, True) if supply > 0.0 else (None, None)
    if index is None:
        raise InputError(f"{path}: the gate never rises")
    _, fall = crossing(time, gate, level, index, False)
    if fall is None:
        raise InputError(f"{path}: the gate does not fall after its rise at {rise * 1e6:.3f} us")
    empty_name = TIMING_BLOCK.format("empty")
    _, empty = crossing(time, vectors[empty_name], level, index, True)
    if empty is None:
        raise InputError(f"{path}: {empty_name} does not rise after the gate's rise at {rise * 1e6:.3f} us")
    if time[0] > rise - TIMING_BEFORE or time[-1] < rise + TIMING_AFTER:
        raise InputError(f"{path}: the run does not cover {TIMING_BEFORE * 1e6:g} us before and "
                         f"{TIMING_AFTER * 1e6:g} us after the gate's rise at {rise * 1e6:.3f} us")

    window = (time >= rise - TIMING_BEFORE) & (time <= rise + TIMING_AFTER)
    lanes = [(label, [(name, vectors[name][window]) for name in lane], analog) for label, lane, analog in TIMING_LANES]
    return Timing((time[window] - rise) * 1e6, lanes, supply, (fall - rise) * 1e6, (empty - rise) * 1e6)


# harvest run

@dataclass
class Harvest:
    time: np.ndarray
    peak: np.ndarray
    battery_uc: np.ndarray
    controller_uc: np.ndarray
    shots: int
    seconds: float
    params: str


def read_harvest(path):
    try:
        run = harvest_report.read_run(path)
    except harvest_report.InputError as error:
        raise InputError(str(error)) from None
    return harvest_series(run, path)


def harvest_series(run, path):
    rows = run.rows
    if not rows:
        raise InputError(f"{path} holds no cycle")
    if not run.ended:
        raise InputError(f"{path}: the run stops at cycle {rows[-1].cycle} without its end mark")
    table = np.array([(row.time, row.peak, row.battery, row.controller) for row in rows])
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    return Harvest(table[:, 0], table[:, 1], np.cumsum(table[:, 2]) * 1e6, np.cumsum(table[:, 3]) * 1e6,
                   rows[-1].shots, run.settings["seconds"], run.settings["params"])


# drawing

def figure(rows=1, heights=None, size=SIZE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    fig, axes = pyplot.subplots(rows, 1, figsize=size, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return pyplot, fig, axes


def finish(pyplot, fig, title, caption, path, command):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    fig.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    fig.savefig(path, dpi=DPI, metadata={"Description": f"generated by {command}"})
    pyplot.close(fig)


def limit_lines(axis, levels, label, style="--", color="firebrick"):
    for level in levels:
        axis.axhline(level, linestyle=style, color=color, linewidth=1.0)
    axis.plot([], [], linestyle=style, color=color, linewidth=1.0, label=label)


def draw_shot(shot, source, path, command):
    pyplot, fig, axes = figure(3)
    traces = [(shot.node1, "node 1 (V)"), (shot.sense, "sense (V)"), (shot.gate, "gate (V)")]
    for axis, (trace, label) in zip(axes, traces):
        axis.plot(shot.time_us, trace, color="tab:blue", linewidth=1.2)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.4)
    axes[-1].set_xlabel("time from the gate's 50% rise (us)")
    axes[-1].set_xlim(-SHOT_BEFORE * 1e6, SHOT_AFTER * 1e6)
    axes[0].annotate(f"trip {shot.trip_v:.1f} V, width {shot.width_us:.2f} us", xy=(0.99, 0.85),
                     xycoords="axes fraction", ha="right", fontsize=8)
    finish(pyplot, fig, "One shot of the transistor chain", source, path, command)


def draw_timing(timing, source, path, command):
    heights = [2 if analog else 1 for _, _, analog in timing.lanes]
    pyplot, fig, axes = figure(len(timing.lanes), heights=heights, size=(7.0, 6.0))
    styles = [("tab:blue", "-"), ("tab:orange", "--")]
    for axis, (label, traces, analog) in zip(axes, timing.lanes):
        for (_, trace), (color, style) in zip(traces, styles):
            axis.plot(timing.time_us, trace, color=color, linestyle=style, linewidth=1.2)
        for edge in (0.0, timing.width_us, timing.empty_us):
            axis.axvline(edge, color="0.6", linestyle=":", linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        if analog:
            axis.tick_params(axis="y", labelsize=7)
            axis.grid(True, axis="y", linewidth=0.4)
        else:
            axis.set_ylim(-0.2 * timing.supply, 1.6 * timing.supply)
            axis.set_yticks([])

    lanes = [names for _, names, _ in TIMING_LANES]
    pulse_axis = axes[lanes.index([TIMING_BLOCK.format("pulse"), "v(gate)"])]
    empty_axis = axes[lanes.index([TIMING_BLOCK.format("empty")])]
    for axis, end, text in [(pulse_axis, timing.width_us, f"width {timing.width_us:.2f} us"),
                            (empty_axis, timing.empty_us, f"empty after {timing.empty_us:.2f} us")]:
        height = 1.3 * timing.supply
        axis.annotate("", xy=(end, height), xytext=(0.0, height),
                      arrowprops={"arrowstyle": "<->", "color": "firebrick", "linewidth": 0.9})
        axis.text(0.5 * end, height, text, ha="center", va="bottom", fontsize=7, color="firebrick")

    axes[-1].set_xlabel("time from the gate's 50% rise (us)")
    axes[-1].set_xlim(-TIMING_BEFORE * 1e6, TIMING_AFTER * 1e6)
    finish(pyplot, fig, "Timing of one shot", source, path, command)


def draw_trip(figures, source, path, command):
    pyplot, fig, axis = figure()
    corners = list(figures.trip)
    positions = np.arange(len(corners))
    low = np.array([figures.trip[corner].low for corner in corners])
    high = np.array([figures.trip[corner].high for corner in corners])
    centre = 0.5 * (low + high)
    samples = figures.trip[corners[0]].samples

    axis.errorbar(positions, centre, yerr=[centre - low, high - centre], fmt="o", color="tab:blue", capsize=6,
                  label=f"centre and 3-sigma ends of {samples} samples")
    for position, bottom, top in zip(positions, low, high):
        axis.annotate(f"{bottom:.2f} to {top:.2f} V", (position, top), textcoords="offset points", xytext=(0, 8),
                      ha="center", fontsize=8)
    limit_lines(axis, TRIP_LIMITS, f"limits {TRIP_LIMITS[0]:g} V and {TRIP_LIMITS[1]:g} V")
    axis.set_xticks(positions, corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylim(TRIP_LIMITS[0] - 2.0, TRIP_LIMITS[1] + 2.0)
    axis.set_ylabel("node-1 trip voltage (V)")
    axis.grid(True, axis="y", linewidth=0.4)
    axis.legend(fontsize=8, loc="lower right")
    finish(pyplot, fig, "Trip voltage per corner", source, path, command)


def draw_width(figures, source, path, command):
    pyplot, fig, axes = figure(2, heights=[3, 1])
    top, bottom = axes
    corners = list(figures.width)
    positions = np.arange(len(corners))

    def series(table):
        return np.array([table[corner].value for corner in corners])

    low = np.array([figures.width_spread[corner].low for corner in corners])
    high = np.array([figures.width_spread[corner].high for corner in corners])
    samples = figures.width_spread[corners[0]].samples
    top.vlines(positions, low, high, color="0.6", linewidth=6, label=f"3-sigma ends of {samples} samples")
    top.plot(positions - 0.15, series(figures.width_low), "v", color="tab:orange", label="3.0 V")
    top.plot(positions, series(figures.width), "o", color="tab:blue", label="corner supply")
    top.plot(positions + 0.15, series(figures.width_high), "^", color="tab:green", label="4.5 V")
    top.plot(positions + 0.3, series(figures.width_silicon), "x", color="black",
             label="resistor coefficient restored")
    limit_lines(top, WIDTH_LIMITS, f"limits {WIDTH_LIMITS[0]:g} us and {WIDTH_LIMITS[1]:g} us")
    top.set_ylim(WIDTH_LIMITS[0] - 0.8, WIDTH_LIMITS[1] + 1.4)
    top.set_ylabel("pulse width (us)")
    top.grid(True, axis="y", linewidth=0.4)
    top.legend(fontsize=7, ncol=3, loc="upper center")

    if figures.model_error is None:
        bottom.text(0.5, 0.5, "model_width is not in this run, so the model's width error is not shown",
                    transform=bottom.transAxes, ha="center", va="center", fontsize=8)
        bottom.set_yticks([])
    else:
        errors = series(figures.model_error)
        bottom.bar(positions, errors, width=0.4, color="tab:purple")
        for position, error in zip(positions, errors):
            bottom.annotate(f"{error:.2f}%", (position, error), textcoords="offset points", xytext=(0, 2),
                            ha="center", fontsize=7)
        limit_lines(bottom, [MODEL_WIDTH_LIMIT], f"limit {MODEL_WIDTH_LIMIT:g}%")
        bottom.set_ylim(0.0, MODEL_WIDTH_LIMIT * 1.3)
        bottom.grid(True, axis="y", linewidth=0.4)
        bottom.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("model error (%)", fontsize=8)
    bottom.set_xticks(positions, corners)
    bottom.set_xlim(-0.5, len(corners) - 0.5)
    finish(pyplot, fig, "Pulse width per corner", source, path, command)


def draw_quiescent(figures, source, path, command):
    pyplot, fig, axis = figure()
    corners = list(figures.quiescent)
    positions = np.arange(len(corners))
    currents = np.array([figures.quiescent[corner].value for corner in corners])

    axis.bar(positions, currents, width=0.5, color="tab:blue")
    for position, current in zip(positions, currents):
        axis.annotate(f"{current:.3f} uA", (position, current), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize=8)
    limit_lines(axis, [QUIESCENT_LIMIT], f"limit {QUIESCENT_LIMIT:g} uA")
    limit_lines(axis, [QUIESCENT_STRETCH], f"stretch {QUIESCENT_STRETCH:g} uA", style=":", color="darkorange")
    axis.set_xticks(positions, corners)
    axis.set_ylim(0.0, QUIESCENT_LIMIT * 1.15)
    axis.set_ylabel("quiescent supply current (uA)")
    axis.grid(True, axis="y", linewidth=0.4)
    axis.legend(fontsize=8, loc="upper right")
    finish(pyplot, fig, "Quiescent current per corner, divider excluded", source, path, command)


def draw_harvest(harvest, source, path, command):
    pyplot, fig, axes = figure(2)
    top, bottom = axes
    top.plot(harvest.time, harvest.peak, color="tab:blue", linewidth=0.8)
    top.set_ylabel("node-1 peak per cycle (V)", fontsize=9)
    top.grid(True, linewidth=0.4)

    bottom.plot(harvest.time, harvest.battery_uc, color="tab:green", label="into the battery")
    bottom.plot(harvest.time, harvest.controller_uc, color="tab:red", linestyle="--", label="controller, from vdd")
    bottom.set_ylabel("cumulative charge (uC)", fontsize=9)
    bottom.set_xlabel("time (s)")
    bottom.set_xlim(0.0, harvest.time[-1])
    bottom.grid(True, linewidth=0.4)
    bottom.legend(fontsize=8, loc="upper left")
    finish(pyplot, fig, f"Harvest run, {harvest.seconds:g} s and {harvest.shots} shots", source, path, command)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a sign-off run")
    parser.add_argument("--shot", required=True, help="ngspice ASCII raw file of the model bench's transistor chain")
    parser.add_argument("--harvest", required=True, help="harvest.csv of a long harvest run")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--command", default="make plots", help="command named in the files")
    arguments = parser.parse_args(argv)

    # every input is read before any plot is drawn
    try:
        figures = corner_figures(read_values(arguments.values))
        raw = read_raw(arguments.shot)
        shot = shot_trace(raw, arguments.shot)
        timing = timing_trace(raw, arguments.shot)
        harvest = read_harvest(arguments.harvest)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    spec_folder = os.path.dirname(arguments.values)
    cells = {bench: bench_cells(spec_folder, bench) for bench in set(ROW_BENCH.values())}

    def values_source(rows):
        tags = set().union(*(figures.netlists.get(row, set()) for row in rows))
        extracted = sorted(set().union(*(cells[ROW_BENCH[row]] or [] for row in rows)))
        return f"{source_text(tags, extracted)}, {arguments.values}"

    shot_cells = os.path.join(os.path.dirname(arguments.shot), "cells.spice")
    if os.path.exists(shot_cells):
        extracted = recorded_cells([shot_cells])
        shot_source = "transistors" + (f", {' and '.join(extracted)} extracted" if extracted else ", schematic")
    else:
        shot_source = "transistors, netlist not recorded beside the raw file"
    harvest_source = f"model, parameters {harvest.params}, {arguments.harvest}"
    if os.path.normpath(harvest.params).replace(os.sep, "/").startswith(harvest_report.CASES_FOLDER):
        harvest_source = f"model with its test parameters ({harvest.params}), {arguments.harvest}"

    width_rows = ["pulse_width", "supply_low_width", "supply_high_width", "width_mismatch", "width_silicon_estimate"]
    if figures.model_error is not None:
        width_rows.append("model_width")

    os.makedirs(arguments.out, exist_ok=True)
    jobs = [
        ("shot.png", draw_shot, shot, f"{shot_source}, {arguments.shot}"),
        ("timing.png", draw_timing, timing, f"{shot_source}, {arguments.shot}"),
        ("trip_corners.png", draw_trip, figures, values_source(["trip_voltage"])),
        ("width_corners.png", draw_width, figures, values_source(width_rows)),
        ("quiescent_corners.png", draw_quiescent, figures, values_source(["quiescent_every_corner"])),
        ("harvest.png", draw_harvest, harvest, harvest_source),
    ]
    for name, draw, data, source in jobs:
        path = os.path.join(arguments.out, name)
        draw(data, source, path, arguments.command)
        print(f"plots: {path} ({os.path.getsize(path) // 1024} kB)")
    if figures.model_error is None:
        print(f"plots: row model_width is not in {arguments.values}, so width_corners.png shows no model error",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
