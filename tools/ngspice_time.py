#!/usr/bin/env python3
"""Elapsed ngspice time per bench of a finished signoff run."""

import argparse
import os
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) =\s*(\S+)\s*$", re.MULTILINE)
DECK_SUFFIXES = (".sp", ".spice")


class ReadError(Exception):
    pass


def elapsed_seconds(log):
    # ngspice prints the line once, as it quits; two would be two sessions or a rusage command,
    # and neither says what the run took
    with open(log, errors="replace") as handle:
        found = ELAPSED.findall(handle.read())
    if len(found) != 1:
        raise ReadError(f"{log}: {len(found)} elapsed times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ReadError(f"{log}: elapsed time is not a number ({found[0]})")
    if not 0.0 <= seconds < float("inf"):
        raise ReadError(f"{log}: elapsed time is {found[0]}")
    return seconds


def run_seconds(folder):
    # A deck bench leaves run.sp and run.log; a command bench leaves each of its own decks with a
    # log of the same name. An include such as cells.spice has no log and is not a run.
    names = set(os.listdir(folder))
    logs = []
    for name in sorted(names):
        stem, suffix = os.path.splitext(name)
        if suffix in DECK_SUFFIXES and stem + ".log" in names:
            logs.append(os.path.join(folder, stem + ".log"))
    if not logs:
        raise ReadError(f"{folder}: no ngspice deck with its log")
    return sum(elapsed_seconds(log) for log in logs)


def runs(config_folder):
    # spec/BENCH/RUN for the configuration's own runs, and faults/FAULT/run/spec/BENCH/RUN for the
    # reruns of a planted fault
    spec_folders = []
    spec = os.path.join(config_folder, "spec")
    if os.path.isdir(spec):
        spec_folders.append((None, spec))
    faults = os.path.join(config_folder, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            fault_spec = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(fault_spec):
                spec_folders.append((fault, fault_spec))
    if not spec_folders:
        raise ReadError(f"{config_folder}: no spec folder")

    found = []
    for fault, folder in spec_folders:
        for bench in sorted(os.listdir(folder)):
            bench_folder = os.path.join(folder, bench)
            if not os.path.isdir(bench_folder):
                continue
            label = bench if fault is None else f"{bench} (fault {fault})"
            for run in sorted(os.listdir(bench_folder)):
                run_folder = os.path.join(bench_folder, run)
                if os.path.isdir(run_folder):
                    found.append((label, run_folder))
    if not found:
        raise ReadError(f"{config_folder}: no runs")
    return found


def table(config_folder):
    rows = {}
    for label, folder in runs(config_folder):
        count, seconds = rows.get(label, (0, 0.0))
        rows[label] = (count + 1, seconds + run_seconds(folder))
    return rows


def configs(folder):
    # a configuration's folder, or build/signoff with one folder for each configuration
    if os.path.isdir(os.path.join(folder, "spec")) or os.path.isdir(os.path.join(folder, "faults")):
        return [folder]
    found = [os.path.join(folder, name) for name in sorted(os.listdir(folder))
             if os.path.isdir(os.path.join(folder, name))]
    if not found:
        raise ReadError(f"{folder}: no configuration's folder")
    return found


def report(folders):
    lines = []
    total_runs, total_seconds = 0, 0.0
    width = 40
    for root in folders:
        for config in configs(root):
            rows = table(config)
            lines.append(f"{os.path.basename(os.path.normpath(config))}")
            lines.append(f"  {'bench':<{width}} {'runs':>6} {'seconds':>10}")
            ordered = sorted(rows.items(), key=lambda item: (-item[1][1], item[0]))
            for label, (count, seconds) in ordered:
                lines.append(f"  {label:<{width}} {count:>6} {seconds:>10.1f}")
                total_runs += count
                total_seconds += seconds
    lines.append(f"  {'total':<{width}} {total_runs:>6} {total_seconds:>10.1f}")
    return "\n".join(lines), total_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff, or build/signoff/CONFIG")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            if not os.path.isdir(folder):
                raise ReadError(f"{folder}: not a folder")
        text, _ = report(args.folders)
    except (ReadError, OSError) as error:
        print(f"ngspice_time: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
