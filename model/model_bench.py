#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
SOURCES = [os.path.join(MODEL, name) for name in ("blotrig.sv", "board.sv", "tb_width.sv")]
STIMULUS_SOURCES = [os.path.join(MODEL, name) for name in ("blotrig.sv", "board.sv", "tb_stimuli.sv")]

# the powerup_high and open_switch rows run at these corners, and so do their model comparisons
STIMULUS_CORNERS = ("tt", "slow_hot", "fast_hot")
# the one-shot bench's supply ramps from 0 V over 100 us
SUPPLY_RAMP = 100e-6

# divider of the comparator's block bench (47 pF over 5.83 nF) and its 20 V/ms delay ramp
BLOCK_RATIO = 47e-12 / (47e-12 + 5.83e-9)
# divider of the board (47 pF over 5.827 nF and 1 pF of pin)
BOARD_RATIO = 47e-12 / (47e-12 + 5.828e-9)
NODE_SLOPE = 20e3

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SETTING = re.compile(r"(\w+)\s*=\s*([^\s]+)")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set filetype=ascii
"""

BIAS = ["sg_rise_v", "sg_fall_v"]
COMPARATOR = ["rise_mv", "hysteresis_mv", "delay_us", "empty_mv", "empty_delay_us", "idle_na", "awake_ua"]
ONESHOT = ["t_set", "v_th", "slope", "t_tail", "t_holdoff", "t_timeout", "t_ready_rise", "r_t", "c_t",
           "i_idle_a", "i_pulse_a"]
PARTS = ["armed_v", "gate_v", "i_c0", "i_c1", "i_c2", "i_c3", "v_thresh", "i_rt", "t_os"]
CHAIN = ["ramp_v_ms", "trip_v", "width_us", "empty_us", "idle_ua", "pulse_ua", "pulses"]
MODEL_FIGURES = ["width_us", "empty_us", "trip_v", "idle_ua", "pulse_ua"]
STIMULUS = ["pulses", "gap_ms"]
SETTINGS = ["v_rise", "v_hyst", "t_cmp", "s_cmp", "v_empty", "t_empty_det", "t_set", "ratio", "r_t", "c_t",
            "c_ramp", "t_os", "t_timeout", "t_holdoff", "t_ready", "v_good_rise", "v_good_fall", "i_idle", "i_pulse"]
# the parts deck holds the ramp at 0.125 V, the middle of the one-shot bench's slope window, and at these
# fractions of v_th
LEVEL0 = 0.125
LEVEL3 = 0.75


class BenchError(Exception):
    pass


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if match and match.group(1) in names and match.group(1) not in found:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} is not a number ({match.group(2)})")
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: {name} was not measured")
        if not math.isfinite(found[name]):
            raise BenchError(f"{source}: {name} is {found[name]}")
    return found


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device(netlist, kind, net):
    # the first instance of a kit device of this kind with a terminal on net, as (model, settings)
    for line in logical_lines(netlist):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        models = [i for i, word in enumerate(words) if kind in word and "=" not in word]
        if not models:
            continue
        model = models[0]
        if net not in words[1:model]:
            continue
        settings = dict(SETTING.findall(" ".join(words[model + 1:])))
        return words[model], settings
    raise BenchError(f"netlist: no {kind} on net {net}")


def copies(netlist):
    # R_t and C_t alone, drawn as the one-shot draws them
    resistor, r_settings = device(netlist, "res_xhigh_po", "thresh")
    capacitor, c_settings = device(netlist, "cap_mim_m3_1", "ramp")
    for name, settings, keys in ((resistor, r_settings, ("l",)), (capacitor, c_settings, ("w", "l"))):
        for key in keys:
            if key not in settings:
                raise BenchError(f"netlist: {name} has no {key}")
    r_line = f"xrt rtop 0 0 {resistor} " + " ".join(f"{key}={value}" for key, value in r_settings.items())
    c_line = f"xct ctop 0 {capacitor} w={c_settings['w']} l={c_settings['l']}"
    return r_line, c_line


def netlist_cells(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def deck(source, header, netlist, replace=None, cells=()):
    # A deck's own include of a cell that the netlist holds is dropped, as signoff drops it from a
    # bench, so the drawn cell is simulated and not its schematic.
    with open(source) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and not os.path.isabs(words[1]):
            folder, name = os.path.split(words[1])
            if folder == "cells" and os.path.splitext(name)[0].lower() in cells:
                continue
            line = f".include {os.path.join(ROOT, words[1])}"
        if replace and words:
            key = words[0] if words[0] in replace else " ".join(words[:2])
            if key in replace:
                line = replace[key]
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(name, text, folder):
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    return log


def parts_replace(r_line, oneshot):
    return {"xrt": r_line, ".param v_th=0.43": f".param v_th={oneshot['v_th']:.6g} slope={oneshot['slope']:.6g}"}


def settings(bias, comparator, oneshot, parts, vdd):
    # R_t from its own voltage and current, I_t from its voltage on R_t, and I_c as the harmonic mean
    # of the charge copy's currents at the ramp's quarter points, the mean rate of the ramp's charge
    r_t = LEVEL3 * oneshot["v_th"] / -parts["i_rt"]
    i_t = parts["v_thresh"] / r_t
    currents = [parts["i_c1"], parts["i_c2"], parts["i_c3"]]
    if min(currents) <= 0.0:
        raise BenchError(f"charge copy currents {currents} are not all positive")
    i_c = len(currents) / sum(1.0 / current for current in currents)
    c_total = parts["i_c0"] / oneshot["slope"]
    values = {
        "v_rise": comparator["rise_mv"] * 1e-3,
        "v_hyst": comparator["hysteresis_mv"] * 1e-3,
        "t_cmp": comparator["delay_us"] * 1e-6,
        "s_cmp": NODE_SLOPE * BLOCK_RATIO,
        "v_empty": comparator["empty_mv"] * 1e-3,
        "t_empty_det": comparator["empty_delay_us"] * 1e-6,
        "t_set": oneshot["t_set"],
        "ratio": i_t / i_c,
        "r_t": r_t,
        "c_t": oneshot["c_t"],
        "c_ramp": c_total - oneshot["c_t"],
        "t_os": parts["t_os"],
        "t_timeout": oneshot["t_timeout"],
        "t_holdoff": oneshot["t_holdoff"],
        # ready may rise before the supply passes the slow ramp's level, and is then ready at once
        "t_ready": max(oneshot["t_ready_rise"] - SUPPLY_RAMP * bias["sg_rise_v"] / vdd, 0.0),
        "v_good_rise": bias["sg_rise_v"],
        "v_good_fall": bias["sg_fall_v"],
        "i_idle": oneshot["i_idle_a"] + comparator["idle_na"] * 1e-9,
        "i_pulse": oneshot["i_pulse_a"] + comparator["awake_ua"] * 1e-6,
    }
    for name in SETTINGS:
        if name == "v_rise":
            continue
        if values[name] < 0.0:
            raise BenchError(f"parameter {name} came out negative ({values[name]:g})")
    return values


def write_settings(values, path, corner):
    with open(path, "w") as handle:
        handle.write(f"# controller model settings at {corner}, generated by model/model_bench.py from the block runs\n")
        for name in SETTINGS:
            handle.write(f"{name:<12} {values[name]:.6g}\n")


def run_model(folder, settings_path, vdd, sources=SOURCES, name="model", names=MODEL_FIGURES, extra=()):
    image = os.path.join(folder, name + ".vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog: " + (built.stdout + built.stderr).strip())
    result = subprocess.run(["vvp", "-n", image, "+blotrig_params=" + settings_path, f"+vdd={vdd}"] + list(extra),
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log:
        raise BenchError(f"{name} run failed: " + log.strip()[-400:])
    return figures(log, names, f"{name} run")


def gap_error_pct(model, transistors):
    if transistors <= 0.0:
        raise BenchError(f"transistor gap is {transistors:g} ms")
    return 100.0 * abs(model - transistors) / transistors


def width_error_pct(model, transistors):
    if transistors <= 0.0:
        raise BenchError(f"transistor width is {transistors:g} us")
    return 100.0 * abs(model - transistors) / transistors


def delay_us(trip_v, rise_mv, ratio):
    static = (1.2 + rise_mv * 1e-3) / ratio
    return (trip_v - static) / NODE_SLOPE * 1e6


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    with open(netlist) as handle:
        text = handle.read()
    r_line, c_line = copies(text)
    cells = netlist_cells(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    def run(name, source, names, title, replace=None):
        return figures(simulate(name, deck(source, header, netlist, replace, cells), folder), names, title)

    # block runs
    bias = run("bias", os.path.join(ROOT, "benches", "bias_block.spice"), BIAS, "bias block")
    comparator = run("comparator", os.path.join(ROOT, "benches", "comparator_block.spice"), COMPARATOR,
                     "comparator block")
    oneshot = run("oneshot", os.path.join(MODEL, "oneshot_params.spice"), ONESHOT, "one-shot block",
                  {"xrt": r_line, "xct": c_line})
    parts = run("parts", os.path.join(MODEL, "oneshot_parts.spice"), PARTS, "one-shot parts",
                parts_replace(r_line, oneshot))
    for name in ("armed_v", "gate_v"):
        if parts[name] < 0.5 * vdd:
            raise BenchError(f"one-shot parts: {name} is {parts[name]:g} V, so the shot was not running")
    values = settings(bias, comparator, oneshot, parts, vdd)
    settings_path = os.path.join(folder, "blotrig_params.txt")
    write_settings(values, settings_path, corner)

    # model and transistor chain
    model = run_model(folder, settings_path, vdd)
    chain = run("chain", os.path.join(MODEL, "chain.spice"), CHAIN, "transistor chain")
    if chain["pulses"] != 1:
        raise BenchError(f"transistor chain gave {chain['pulses']:g} pulses")
    # ngspice reports a failed write in its log and exits with 0
    if not os.path.isfile(os.path.join(folder, "chain.raw")):
        raise BenchError("transistor chain: chain.raw was not written (see chain.log)")

    ramp = values["ratio"] * values["r_t"] * (values["c_t"] + values["c_ramp"])
    tail = ramp + values["t_os"]
    print(f"width_error_pct = {width_error_pct(model['width_us'], chain['width_us']):.4g}")
    print(f"model_width_us = {model['width_us']:.6g}")
    print(f"chain_width_us = {chain['width_us']:.6g}")
    print(f"model_empty_us = {model['empty_us']:.6g}")
    print(f"chain_empty_us = {chain['empty_us']:.6g}")
    print(f"model_detect_us = {values['t_empty_det'] * 1e6:.6g}")
    print(f"model_ramp_us = {ramp * 1e6:.6g}")
    print(f"model_os_us = {values['t_os'] * 1e6:.6g}")
    print(f"model_tail_us = {tail * 1e6:.6g}")
    print(f"oneshot_tail_us = {oneshot['t_tail'] * 1e6:.6g}")
    print(f"tail_error_pct = {100.0 * (tail - oneshot['t_tail']) / oneshot['t_tail']:.4g}")
    print(f"model_ratio = {values['ratio']:.6g}")
    print(f"model_c_ramp_ff = {values['c_ramp'] * 1e15:.6g}")
    print(f"model_trip_v = {model['trip_v']:.6g}")
    print(f"chain_trip_v = {chain['trip_v']:.6g}")
    print(f"model_hysteresis_mv = {values['v_hyst'] * 1e3:.6g}")
    print(f"block_hysteresis_mv = {comparator['hysteresis_mv']:.6g}")
    print(f"model_delay_us = {delay_us(model['trip_v'], comparator['rise_mv'], BOARD_RATIO):.6g}")
    print(f"chain_delay_us = {delay_us(chain['trip_v'], comparator['rise_mv'], BOARD_RATIO):.6g}")
    print(f"model_idle_ua = {model['idle_ua']:.6g}")
    print(f"chain_idle_ua = {chain['idle_ua']:.6g}")
    print(f"model_pulse_ua = {model['pulse_ua']:.6g}")
    print(f"chain_pulse_ua = {chain['pulse_ua']:.6g}")

    # the powerup_high and open_switch stimuli, through the model and the transistors
    if corner not in STIMULUS_CORNERS:
        return
    for stimulus in ("powerup_high", "open_switch"):
        model_run = run_model(folder, settings_path, vdd, STIMULUS_SOURCES, "model_" + stimulus,
                              ["pulses"] if stimulus == "powerup_high" else STIMULUS, [f"+stimulus={stimulus}"])
        transistors = run(stimulus, os.path.join(ROOT, "benches", stimulus + ".spice"),
                          ["pulses"] if stimulus == "powerup_high" else STIMULUS, stimulus)
        print(f"model_{stimulus}_pulses = {model_run['pulses']:g}")
        print(f"chain_{stimulus}_pulses = {transistors['pulses']:g}")
        print(f"{stimulus}_pulse_difference = {model_run['pulses'] - transistors['pulses']:g}")
        if stimulus == "open_switch":
            print(f"model_open_switch_gap_ms = {model_run['gap_ms']:.6g}")
            print(f"chain_open_switch_gap_ms = {transistors['gap_ms']:.6g}")
            print(f"open_switch_gap_error_pct = {gap_error_pct(model_run['gap_ms'], transistors['gap_ms']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
