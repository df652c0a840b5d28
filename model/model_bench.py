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

COMPARATOR = ["rise_mv", "hysteresis_mv", "delay_us", "empty_mv", "empty_delay_us", "idle_na", "awake_ua"]
ONESHOT = ["t_set", "v_th", "slope", "t_tail", "t_holdoff", "t_timeout", "t_ready", "r_t", "c_t",
           "i_idle_a", "i_pulse_a"]
CHAIN = ["ramp_v_ms", "trip_v", "width_us", "empty_us", "idle_ua", "pulse_ua", "pulses"]
MODEL_FIGURES = ["width_us", "empty_us", "trip_v", "idle_ua", "pulse_ua"]
SETTINGS = ["v_rise", "v_hyst", "t_cmp", "s_cmp", "v_empty", "t_empty_det", "t_set", "r_t", "c_t", "k",
            "t_os", "t_timeout", "t_holdoff", "t_ready", "i_idle", "i_pulse"]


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


def deck(source, header, netlist, replace=None):
    with open(source) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        if replace and words and words[0] in replace:
            line = replace[words[0]]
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


def settings(comparator, oneshot):
    ramp = oneshot["v_th"] / oneshot["slope"]
    k = (oneshot["v_th"] / oneshot["r_t"]) / (oneshot["slope"] * oneshot["c_t"])
    values = {
        "v_rise": comparator["rise_mv"] * 1e-3,
        "v_hyst": comparator["hysteresis_mv"] * 1e-3,
        "t_cmp": comparator["delay_us"] * 1e-6,
        "s_cmp": NODE_SLOPE * BLOCK_RATIO,
        "v_empty": comparator["empty_mv"] * 1e-3,
        "t_empty_det": comparator["empty_delay_us"] * 1e-6,
        "t_set": oneshot["t_set"],
        "r_t": oneshot["r_t"],
        "c_t": oneshot["c_t"],
        "k": k,
        "t_os": oneshot["t_tail"] - ramp,
        "t_timeout": oneshot["t_timeout"],
        "t_holdoff": oneshot["t_holdoff"],
        # at fast corners ready rises before the supply passes the model's v_good, so it is ready at once
        "t_ready": max(oneshot["t_ready"], 0.0),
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


def run_model(folder, settings_path, vdd):
    image = os.path.join(folder, "tb_width.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog: " + (built.stdout + built.stderr).strip())
    result = subprocess.run(["vvp", "-n", image, "+blotrig_params=" + settings_path, f"+vdd={vdd}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log:
        raise BenchError("model run failed: " + log.strip()[-400:])
    return figures(log, MODEL_FIGURES, "model run")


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
        r_line, c_line = copies(handle.read())
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # block runs
    comparator = figures(simulate("comparator", deck(os.path.join(ROOT, "benches", "comparator_block.spice"),
                                                     header, netlist), folder), COMPARATOR, "comparator block")
    oneshot = figures(simulate("oneshot", deck(os.path.join(MODEL, "oneshot_params.spice"), header, netlist,
                                               {"xrt": r_line, "xct": c_line}), folder), ONESHOT, "one-shot block")
    values = settings(comparator, oneshot)
    settings_path = os.path.join(folder, "blotrig_params.txt")
    write_settings(values, settings_path, corner)

    # model and transistor chain
    model = run_model(folder, settings_path, vdd)
    chain = figures(simulate("chain", deck(os.path.join(MODEL, "chain.spice"), header, netlist), folder),
                    CHAIN, "transistor chain")
    if chain["pulses"] != 1:
        raise BenchError(f"transistor chain gave {chain['pulses']:g} pulses")

    print(f"width_error_pct = {width_error_pct(model['width_us'], chain['width_us']):.4g}")
    print(f"model_width_us = {model['width_us']:.6g}")
    print(f"chain_width_us = {chain['width_us']:.6g}")
    print(f"model_empty_us = {model['empty_us']:.6g}")
    print(f"chain_empty_us = {chain['empty_us']:.6g}")
    print(f"model_tail_us = {(values['k'] * values['r_t'] * values['c_t'] + values['t_os']) * 1e6:.6g}")
    print(f"model_k = {values['k']:.6g}")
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
