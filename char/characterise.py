#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  characterise.py    Liberty of the STSCL buffer from extracted netlists
# ---------------------------------------------------------------------------

import argparse
import ast
import operator
import os
import re
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import liberty_writer  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CONFIG     = "signoff/stscl.toml"
EXTRACTED  = "build/extracted/{cell}.spice"
LEF        = "lef/{cell}.lef"
SLEWS      = (1000e-9, 4000e-9, 16000e-9)
LOADS      = (2e-15, 10e-15, 40e-15)
RL         = 200e6
INTRINSIC  = 10e-15
SETTLE     = 25
POINTS     = 4000
PROBES     = ("a", "a_n", "y", "y_n", "ia", "ia_n", "ivdd")
CELL       = {
    "name":    "stscl_buf",
    "inputs":  ("A", "A_N"),
    "bias":    ("VN", "VP"),
    "arcs":    (("Y", "A", "positive_unate"), ("Y_N", "A", "negative_unate")),
    "pair":    {"A": "A_N"},
}


class CharError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Configuration
# ---------------------------------------------------------------------------

def read_toml(path):
    if not os.path.isfile(path):
        raise CharError(f"no configuration {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}")


# corners of the locked limits joined with the project's Liberty paths
def corners(config_path):
    project = read_toml(config_path)
    limits = read_toml(os.path.join(os.path.dirname(config_path) or ".",
                                    os.path.basename(project.get("include", ""))))
    paths = {}
    for entry in project.get("corner", []):
        for path in entry.get("lib", []):
            paths[entry["name"]] = path
    found = []
    for entry in limits.get("corner", []):
        name = entry["name"]
        if name not in paths:
            raise CharError(f"corner {name} has no Liberty path in {config_path}")
        found.append({"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                      "temp": float(entry["temp"]), "lib": paths[name]})
    if not found:
        raise CharError(f"{config_path} names no corner")
    return project, found


def cell_settings(project, name):
    for entry in project.get("cell", []):
        if entry.get("name") == name:
            for key in ("fixture", "levels", "ports"):
                if key not in entry:
                    raise CharError(f"cell {name} has no {key} in the configuration")
            return entry
    raise CharError(f"cell {name} is not in the configuration")


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv}


# a level such as "vdd - 0.2"
def level(text, vdd):
    def value(node):
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        raise CharError(f"level {text!r} is not arithmetic in vdd")
    try:
        return value(ast.parse(str(text), mode="eval").body)
    except SyntaxError:
        raise CharError(f"level {text!r} does not parse")


def pin_levels(settings, pin, vdd):
    if pin not in settings["levels"]:
        raise CharError(f"pin {pin} has no levels in the configuration")
    low, high = (level(text, vdd) for text in settings["levels"][pin])
    if not 0 <= low < high <= vdd:
        raise CharError(f"levels of {pin} ({low:.3g}, {high:.3g}) do not lie in 0 to {vdd} V")
    return low, high


# current of the fixture's IBIAS source
def fixture_current(fixture):
    sources = re.findall(r"^\s*i\S*\s+\S+\s+\S+\s+(\S+)\s*$", fixture, re.M | re.I)
    if len(sources) != 1:
        raise CharError(f"the bias fixture has {len(sources)} current sources, not one")
    return sources[0] + "A"


def lef_area(path):
    if not os.path.isfile(path):
        raise CharError(f"no LEF {path}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", open(path).read(), re.M)
    if len(sizes) != 1:
        raise CharError(f"{path} has {len(sizes)} SIZE statements, not one")
    return float(sizes[0][0]) * float(sizes[0][1])


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

DECK = """* {cell} characterisation at {corner}, slew {slew_ns:g} ns, load {load_ff:g} fF
* ---------------------------------------------------------------------------
*  deck.sp    one rise and one fall of the input pair
* ---------------------------------------------------------------------------
.lib {models} {process}
.temp {temp}
.param vdd = {vdd}
.include {netlist}
.include {fixture_netlist}

xdut {ports} {cell}
vvdd  vdd  0  {vdd}
vvss  vss  0  0
{fixture}
va    a    0  pwl(0 {low} {t1} {low} {t2} {high} {t3} {high} {t4} {low})
va_n  a_n  0  pwl(0 {high} {t1} {high} {t2} {low} {t3} {low} {t4} {high})
cy    y    0  {load}
cy_n  y_n  0  {load}

.option method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.control
set num_threads = 1
set wr_singlescale
tran {step} {stop} 0 {step}
let ia = i(va)
let ia_n = i(va_n)
let ivdd = i(vvdd)
wrdata wave.txt v(a) v(a_n) v(y) v(y_n) ia ia_n ivdd
.endc
.end
"""


def windows(slew, load):
    ramp = slew / 0.6
    settle = SETTLE * RL * (INTRINSIC + load)
    lead = 0.2 * ramp
    t1 = lead
    t2 = t1 + ramp
    t3 = t2 + settle
    t4 = t3 + ramp
    stop = t4 + settle
    return t1, t2, t3, t4, stop


def deck(corner, settings, slew, load):
    vdd = corner["vdd"]
    low, high = pin_levels(settings, "A", vdd)
    if pin_levels(settings, "A_N", vdd) != (low, high):
        raise CharError("A and A_N have different levels")
    ports = " ".join(port.lower() for port in settings["ports"].split())
    t1, t2, t3, t4, stop = windows(slew, load)
    return DECK.format(cell=CELL["name"], corner=corner["name"], slew_ns=slew * 1e9,
                       load_ff=load * 1e15, models=spicerun.MODELS, process=corner["process"],
                       temp=corner["temp"], vdd=vdd,
                       netlist=os.path.join(ROOT, EXTRACTED.format(cell=CELL["name"])),
                       fixture_netlist=os.path.join(ROOT, EXTRACTED.format(cell="stscl_bias")),
                       ports=ports, fixture=settings["fixture"].strip(), low=low, high=high,
                       t1=t1, t2=t2, t3=t3, t4=t4, load=load, step=stop / POINTS, stop=stop)


# ---------------------------------------------------------------------------
#  Measurement of one run
# ---------------------------------------------------------------------------

def split(wave, slew, load):
    t1, t2, t3, t4, stop = windows(slew, load)
    cut = t3
    first = {key: value[wave["time"] < cut] for key, value in wave.items()}
    second = {key: value[wave["time"] >= cut] for key, value in wave.items()}
    return first, second


def measure_run(wave, levels, vdd):
    low, high = levels
    time = wave["time"]
    rises = measure.edge_rises(wave["a"])
    result = {"rises": rises}
    for output in ("y", "y_n"):
        result[output] = {
            "delay": measure.edge_delay(time, wave["a"], wave[output], (low, high)),
            "slew": measure.edge_slew(time, wave[output]),
            "out_rises": measure.edge_rises(wave[output]),
        }
    result["cap_a"] = measure.pin_capacitance(time, wave["ia"], high - low)
    result["cap_a_n"] = measure.pin_capacitance(time, wave["ia_n"], high - low)
    result["energy"] = measure.edge_energy(time, wave["ivdd"], vdd)
    result["static_before"] = measure.static_power(wave["ivdd"], vdd, 0)
    result["static_after"] = measure.static_power(wave["ivdd"], vdd, -1)
    return result


# ---------------------------------------------------------------------------
#  Tables
# ---------------------------------------------------------------------------

# The whole cell's energy of an edge goes in the first output's table, less
# half of C VDD^2 for each output's load, which STA adds as net switching.
def cell_tables(runs, area, vdd):
    shape = (len(SLEWS), len(LOADS))
    grid = {}
    caps = {"A": [], "A_N": []}
    leak = {"A": [], "!A": []}
    for (i, j), (rise, fall) in runs.items():
        if not rise["rises"] or fall["rises"]:
            raise CharError("the input's edges are not a rise then a fall")
        for edge in (rise, fall):
            caps["A"].append(edge["cap_a"])
            caps["A_N"].append(edge["cap_a_n"])
        leak["!A"] += [rise["static_before"], fall["static_after"]]
        leak["A"] += [rise["static_after"], fall["static_before"]]
        grid[i, j] = (rise, fall)
    outputs = []
    for pin, related, sense in CELL["arcs"]:
        key = pin.lower()
        arc = {"related": related, "sense": sense}
        tables = {name: np.zeros(shape) for name in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                   "rise_power", "fall_power")}
        for (i, j), (rise, fall) in grid.items():
            for edge in (rise, fall):
                out = edge[key]
                expected = edge["rises"] == (sense == "positive_unate")
                if out["out_rises"] != expected:
                    raise CharError(f"{pin} moves against its {sense} arc")
                word = "rise" if out["out_rises"] else "fall"
                tables[f"cell_{word}"][i, j] = out["delay"]
                tables[f"{word}_transition"][i, j] = out["slew"]
                tables[f"{word}_power"][i, j] = edge["energy"] - LOADS[j] * vdd ** 2
        for name, values in tables.items():
            arc[name] = values.tolist()
        if outputs:
            del arc["rise_power"], arc["fall_power"]
        function = related if sense == "positive_unate" else f"!{related}"
        outputs.append({"name": pin, "function": function, "arcs": [arc]})
    states = [(when, float(np.mean(values))) for when, values in leak.items()]
    return {
        "name": CELL["name"], "area": area, "bias_pins": CELL["bias"],
        "inputs": [(pin, float(np.mean(values))) for pin, values in caps.items()],
        "leakage": float(np.mean([power for _, power in states])),
        "leakage_states": states, "outputs": outputs,
    }


# ---------------------------------------------------------------------------
#  Main
# ---------------------------------------------------------------------------

def characterise(config_path, out, lib_dir, workers, only=None):
    project, found = corners(config_path)
    settings = cell_settings(project, CELL["name"])
    area = lef_area(os.path.join(ROOT, LEF.format(cell=CELL["name"])))
    for cell in (CELL["name"], "stscl_bias"):
        path = os.path.join(ROOT, EXTRACTED.format(cell=cell))
        if not os.path.isfile(path):
            raise CharError(f"no extracted netlist {path}: run make extract first")
    jobs, keys = [], []
    for corner in found:
        if only and corner["name"] not in only:
            continue
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                folder = os.path.join(out, corner["name"], f"s{i}_l{j}")
                jobs.append((folder, deck(corner, settings, slew, load)))
                keys.append((corner, i, j))
    folders = spicerun.run_all(jobs, workers)
    runs = {}
    for (corner, i, j), folder in zip(keys, folders):
        wave = measure.read_wave(os.path.join(folder, "wave.txt"), PROBES)
        levels = pin_levels(settings, "A", corner["vdd"])
        first, second = split(wave, SLEWS[i], LOADS[j])
        try:
            runs.setdefault(corner["name"], {})[i, j] = (
                measure_run(first, levels, corner["vdd"]),
                measure_run(second, levels, corner["vdd"]))
        except measure.MeasureError as error:
            raise CharError(f"{folder}: {error}")
    written = []
    for corner in found:
        if corner["name"] not in runs:
            continue
        name = os.path.splitext(os.path.basename(corner["lib"]))[0]
        cell = cell_tables(runs[corner["name"]], area, corner["vdd"])
        low, high = pin_levels(settings, "A", corner["vdd"])
        text = liberty_writer.HEADER.format(file=os.path.basename(corner["lib"]),
                                     process=corner["process"], temp=corner["temp"],
                                     vdd=corner["vdd"], vsw=high - low,
                                     ibias=fixture_current(settings["fixture"]))
        text += liberty_writer.library(name, corner, [cell], (SLEWS, LOADS))
        path = os.path.join(lib_dir, os.path.basename(corner["lib"]))
        os.makedirs(lib_dir, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the STSCL buffer")
    parser.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "char"))
    parser.add_argument("--lib-dir", default=os.path.join(ROOT, "build", "lib"))
    parser.add_argument("--corner", nargs="*", default=None)
    parser.add_argument("--workers", type=int, default=spicerun.default_workers())
    args = parser.parse_args(argv)
    try:
        written = characterise(args.config, args.out, args.lib_dir, args.workers, args.corner)
    except (CharError, measure.MeasureError, liberty_writer.LibertyError, spicerun.RunError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"characterise: wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
