#!/usr/bin/env python3
"""Table of every figure at every corner crossing, written from one `signoff sim` run."""

import argparse
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from values import InputError, read_values as read_values_csv  # noqa: E402

CLOSING = "Not a sign-off."


def read_config(path, root, seen=()):
    """The configuration with its includes, as signoff adds them up: tables merge, arrays of tables join."""
    full = os.path.normpath(os.path.join(root, path))
    if full in seen:
        return {}
    try:
        with open(full, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read the configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not TOML: {error}") from None
    included = config.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        merge(merged, read_config(other, root, (*seen, full)))
    return merge(merged, config)


def merge(into, other):
    for key, value in other.items():
        if isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        elif isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        else:
            into[key] = value
    return into


def own_corners(path, root):
    """The [[corner]] entries written in this file, not in the ones it includes."""
    try:
        with open(os.path.join(root, path), "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except OSError as error:
        raise InputError(f"cannot read the configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not TOML: {error}") from None
    if not corners:
        raise InputError(f"{path} names no [[corner]] of its own")
    return corners


def rows_of(config, benches):
    """(rows run, rows left out) for these benches. The run leaves out every row that draws samples."""
    run, left_out = [], []
    for row in config.get("spec", []):
        bench = row.get("figure", "").rpartition(".")[0]
        if bench in benches:
            (left_out if row.get("samples") else run).append(row)
    return run, left_out


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides, default=0.0)


def worst(row, values):
    """The (value, where) pair with the least margin; the first one wins a tie."""
    return min(values, key=lambda pair: margin(row, pair[0]))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "none"


def number(value):
    return f"{value:.4g}"


def read_values(path, rows, left_out, corners):
    """{(row, corner): [(value, conditions)]} from spec/values.csv."""
    names = {row["name"] for row in rows}
    sampled = {row["name"] for row in left_out}
    found = {}
    for value in read_values_csv(path):
        where = f"{path} line {value.line}"
        if value.row in sampled:
            raise InputError(f"{where}: row {value.row!r} draws mismatch samples, which the crossings leave out (--samples 0)")
        if value.row not in names:
            raise InputError(f"{where}: row {value.row!r} is not a row of the configuration's benches; is the run another configuration's?")
        if value.corner not in corners:
            raise InputError(f"{where}: corner {value.corner!r} is not a crossing of the configuration")
        conditions = value.where.partition(" ")[2]
        found.setdefault((value.row, value.corner), []).append((value.value, conditions))
    return found


def read_log(path, benches, corners):
    """(runs, rows, closing) from the printed output of signoff sim.

    runs maps (bench, corner, conditions) to a dict of printed figures, or to the text of the fault
    that stopped the run. Figures whose measure found nothing are None. rows maps each row that the run held to
    its status and result."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read the run's log {path}: {error.strerror}") from None
    if not lines or not lines[-1].startswith(CLOSING):
        last = lines[-1] if lines else "nothing"
        raise InputError(f"{path} does not end in the run's closing line, so the run did not finish (last line: {last})")
    runs, rows = {}, {}
    for line in lines:
        match = re.match(r"(\w+) ([^\s:]+)(?: ([^:]*))?: (.*)$", line)
        if match and match[1] in benches and match[2] in corners:
            runs[match[1], match[2], match[3] or ""] = figures(match[4])
            continue
        match = re.match(r"row ([\w.+-]+), (.*?): (.*)$", line)
        if match:
            rows[match[1]] = (match[2], match[3])
    return runs, rows, lines[-1]


def options_of(run_folder):
    """The distinct option lines that signoff put at the head of the run's decks."""
    found = set()
    for folder, _, files in os.walk(os.path.join(run_folder, "spec")):
        if "run.sp" in files:
            with open(os.path.join(folder, "run.sp")) as handle:
                found.update(line.strip() for line in handle if line.startswith(".option seed="))
    return sorted(found)


def figures(text):
    """{name: value} from 'name=1.5, other=none', or the text itself where it is a fault."""
    parts = re.sub(r" and \d+ more$", "", text).split(", ")
    pairs = [re.fullmatch(r"(\w+)=(\S+)", part) for part in parts]
    if not all(pairs):
        return text
    values = {}
    for pair in pairs:
        try:
            values[pair[1]] = float(pair[2])
        except ValueError:
            values[pair[1]] = None
    return values


def observe(row, corner, values, runs):
    """(values, state) of one row at one crossing, values as (value, conditions) pairs.

    state is "run" for values from the run's table, "log" for values read from the log of a row
    that lost its table entries to a failed run elsewhere, or "failed", "no value", "not measured"
    or "missing"."""
    found = values.get((row["name"], corner))
    if found:
        return found, "run"
    bench, _, quantity = row["figure"].rpartition(".")
    if any(isinstance(run, str) for key, run in runs.items() if key[:2] == (bench, corner)):
        return [], "failed"
    run = runs.get((bench, corner, ""))
    if any(key[0] == row["name"] for key in values) or run is None:
        return [], "missing"
    # the log holds no figure of a row run at other conditions than the corner's own
    if row.get("at") or quantity not in run:
        return [], "not measured"
    if run[quantity] is None:
        return [], "no value"
    return [(run[quantity], "")], "log"


def cell(row, corner, values, runs):
    found, state = observe(row, corner, values, runs)
    if not found:
        return "run failed" if state == "failed" else state
    texts = []
    for value, conditions in found:
        text = number(value) + (f" at {conditions}" if conditions else "")
        texts.append(f"**{text} miss**" if margin(row, value) < 0 else text)
    return ", ".join(texts) + " (from the log)" * (state == "log")


def summary(row, corners, values, runs):
    """(worst, where, status, missed) of one row over the crossings."""
    pairs, broken, missed = [], 0, 0
    for corner in corners:
        found, state = observe(row, corner, values, runs)
        pairs += [(value, corner) for value, _ in found]
        broken += not found
        missed += any(margin(row, value) < 0 for value, _ in found)
    if not pairs:
        return "", "", f"not measured at any of {len(corners)}", False
    value, where = worst(row, pairs)
    status = f"missed at {missed} of {len(corners)}" if missed else "met"
    if broken:
        status += f", not measured at {broken}"
    if row.get("stretch"):
        status += " (stretch, printed only)"
    return number(value), where, status, bool(missed)


def render(config_path, benches, run_folder, log_path, command, revision, root="."):
    """(page, binding rows missed, bench corners without a value) of one run."""
    config = read_config(config_path, root)
    corners = own_corners(config_path, root)
    names = [corner["name"] for corner in corners]
    known = {row.get("figure", "").rpartition(".")[0] for row in config.get("spec", [])}
    if unknown := [bench for bench in benches if bench not in known]:
        raise InputError(f"no row of {config_path} uses the bench {', '.join(unknown)}")
    rows, left_out = rows_of(config, benches)
    runs, reported, closing = read_log(log_path, benches, names)
    if foreign := [name for name in reported if name not in [row["name"] for row in rows]]:
        raise InputError(f"{log_path} reports the row {', '.join(foreign)}, which {config_path} does not hold for these benches")
    later = [row["name"] for row in rows if row["name"] not in reported]
    rows = [row for row in rows if row["name"] in reported]
    values = read_values(os.path.join(run_folder, "spec", "values.csv"), rows, left_out, names)
    options = options_of(run_folder)

    lines = [
        "# Corner crossings",
        "",
        f"This page is generated by `make crossings` with `tools/crossings_table.py`, from the run of `{command}` "
        f"in `{run_folder}` (log `{log_path}`) on revision {revision}. Every run rewrites it, so it is never edited by hand.",
        "",
        "The sign-off corners pair slow transistors with high passives and fast transistors with low ones. "
        "The crossings below are the other combinations that the specification's ranges allow. "
        "Every row of the listed benches is held at every crossing, whatever corners it names in the sign-off configuration. "
        "Figures come from the netlists that the configuration names (schematics where no layout is given), "
        "and the trip voltage is nominal, without mismatch samples.",
        "",
        f"The run ended with: {closing.rstrip('.')}. "
        + (f"Its decks ran with `{'`, `'.join(options)}`." if options else "Its decks were not found, so the simulator options are not known."),
        "",
        "| corner | process | supply (V) | temperature (C) | res and cap |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = res if res == cap else f"res {res}, cap {cap}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")

    lines += ["", "## Summary", "", "| row | figure | limit | unit | worst | at | status |", "|---|---|---|---|---|---|---|"]
    misses = 0
    for row in rows:
        value, where, status, missed = summary(row, names, values, runs)
        misses += missed and not row.get("stretch")
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | {value} | {where} | {status} |")
    notes = [f"- {row['name']}: {reported[row['name']][1]}" for row in rows
             if not any(key[0] == row["name"] for key in values)]
    if notes:
        lines += ["", "A failed run at one crossing takes a row out of the run's own table at every crossing, "
                  "so the other figures of these rows are read from the run's log:", "", *notes]

    lines += ["", "## Figures", "", "A figure outside its limits is printed in bold and marked miss."]
    broken = 0
    for bench in benches:
        chosen = [row for row in rows if row["figure"].rpartition(".")[0] == bench]
        heads = [f"{row['name']} ({row.get('unit', '')}, {limit_text(row)}{', stretch' if row.get('stretch') else ''})" for row in chosen]
        lines += ["", f"### {bench}", "", "| corner | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
        for corner in names:
            lines.append(f"| {corner} | " + " | ".join(cell(row, corner, values, runs) for row in chosen) + " |")
            broken += any(not observe(row, corner, values, runs)[0] for row in chosen)
        stopped = [f"- {' '.join(filter(None, key[1:]))}: {run}" for key, run in runs.items() if key[0] == bench and isinstance(run, str)]
        if stopped:
            lines += ["", "Runs that failed:", "", *stopped]

    if left_out or later:
        lines += ["", "## Left out"]
    if left_out:
        lines += ["", "Rows that draw mismatch samples are not run at the crossings: " + ", ".join(row["name"] for row in left_out) + "."]
    if later:
        lines += ["", "These rows of the configuration are not in the run, which predates them: " + ", ".join(later) + "."]
    return "\n".join(lines) + "\n", misses, broken


def revision_of(root):
    try:
        done = subprocess.run(["git", "-C", root, "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git work tree)"
    return done.stdout.strip()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    actions = parser.add_subparsers(dest="action", required=True)
    listing = actions.add_parser("corners", help="print the configuration's own corners, with commas between them")
    listing.add_argument("config")
    table = actions.add_parser("table", help="write the table of one run")
    table.add_argument("config")
    table.add_argument("--benches", required=True, help="the benches of the run, with commas between them")
    table.add_argument("--run", required=True, help="the run's --out folder")
    table.add_argument("--log", required=True, help="what the run printed")
    table.add_argument("--command", required=True, help="the command of the run, for the page")
    table.add_argument("--revision", help="default: git describe of the project")
    table.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "corners":
            print(",".join(corner["name"] for corner in own_corners(arguments.config, ".")))
            return 0
        text, misses, failed = render(arguments.config, arguments.benches.split(","), arguments.run, arguments.log, arguments.command,
                                      arguments.revision or revision_of("."))
    except InputError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    # write beside the page and rename, so a broken run never leaves half a page
    partial = arguments.output + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, arguments.output)
    print(f"crossings_table: {arguments.output} written, {misses} binding rows missed, {failed} bench corners with a failed or missing figure")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
