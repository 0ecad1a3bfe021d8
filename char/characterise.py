#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  characterise.py    Liberty of the STSCL cells from extracted netlists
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
import sequential  # noqa: E402
import spicerun  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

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
#  Latch and divider
# ---------------------------------------------------------------------------

SEQUENTIAL = (sequential.LATCH, sequential.DIVIDER)


# the pairs that a sequential cell's runs drive, by role
def cell_pairs(cell):
    return {role: cell[role] for role in ("data", "clock") if role in cell}


# Power-up values of the start key as an .ic line: ports by name, inner nets
# inside the instance.
def start_line(settings, vdd):
    start = settings.get("start", {})
    ports = {port.lower() for port in settings["ports"].split()}
    parts = []
    for net, text in start.items():
        node = net.lower() if net.lower() in ports else f"xdut.{net.lower()}"
        parts.append(f"v({node}) = {level(text, vdd):.6g}")
    return ".ic " + " ".join(parts) if parts else ""


def sequential_settings(project, cell, corner):
    settings = cell_settings(project, cell["name"])
    vdd = corner["vdd"]
    pins = [pin for pair in cell_pairs(cell).values() for pin in pair]
    levels = pin_levels(settings, pins[0], vdd)
    for pin in pins[1:]:
        if pin_levels(settings, pin, vdd) != levels:
            raise CharError(f"{cell['name']}: {pin} has other levels than {pins[0]}")
    return {"corner": corner, "levels": levels, "vdd": vdd, "models": spicerun.MODELS,
            "output_levels": pin_levels(settings, cell["outputs"][0], vdd),
            "ports": " ".join(port.lower() for port in settings["ports"].split()),
            "fixture": settings["fixture"].strip(), "start": start_line(settings, vdd),
            "netlist": os.path.join(ROOT, EXTRACTED.format(cell=cell["name"])),
            "fixture_netlist": os.path.join(ROOT, EXTRACTED.format(cell="stscl_bias"))}


# one grid run of a sequential cell: its deck and how to cut its waveform
def grid_run(settings, cell, run, slew, load):
    levels = settings["levels"]
    if run == "data":
        plan, what, title = sequential.data_plan, "data to output", "clock high, data up and down"
    elif cell["kind"] == "latch":
        plan, what = sequential.latch_clock_plan, "clock to output"
        title = "data changed while holding, then the clock opens the latch"
    else:
        plan, what = sequential.divider_plan, "clock to output"
        title = "two rising clock edges from the start state"
    roles, cuts, stop = plan(levels, slew, load)
    pairs = {cell[role]: points for role, points in roles.items() if role in cell}
    start = settings["start"] if cell["kind"] == "divider" else ""
    text = sequential.deck(settings, cell, what, title, pairs, start, stop, load, slew)
    return text, cuts, sequential.probes(cell, pairs)


# The two windows of a grid run, each holding one edge of its related pin,
# and the windows of their energies. A clock edge's energy is that of the
# whole clock period in which the output moves: the latch's clock pins are
# unequal, so its opening and closing edges move charge of opposite signs
# through the supply, and a window of the opening edge alone would count
# that charge on both of its arcs.
def grid_windows(wave, cell, run, cuts):
    end = wave["time"][-1] + 1
    if run == "data":
        spans = ((0.0, cuts[0]), (cuts[0], end))
        energy = spans
    elif cell["kind"] == "latch":
        spans = ((cuts[0], cuts[1]), (cuts[2], end))
        energy = ((0.0, cuts[3]), (cuts[3], end))
    else:
        spans = ((cuts[0], cuts[1]), (cuts[2], cuts[3]))
        energy = ((cuts[0], cuts[2]), (cuts[2], end))
    return ([sequential.window(wave, begin, stop) for begin, stop in spans],
            [sequential.window(wave, begin, stop) for begin, stop in energy])


# Setup or hold of the latch's data against the closing clock edge, for a
# rising or a falling data edge: a table over the clock's (rows) and the
# data's (columns) transition. Every trial runs in one ngspice session,
# its sources altered between transients.
def constraint_table(settings, cell, kind, edge, folder):
    old, new = (0, 1) if edge == "rise" else (1, 0)
    load = LOADS[sequential.CHECK_LOAD[kind]]
    levels = settings["levels"]
    roles, stop = sequential.constraint_plan(levels, SLEWS[0], SLEWS[0], load, 0.0, old, new, kind)
    pairs = {cell[role]: points for role, points in roles.items()}
    text = sequential.deck(settings, cell, f"{kind} search", f"data {edge} against the closing edge",
                           pairs, "", stop, load, SLEWS[0], sequential.TRIAL, session=True)
    names = [name.lower() for pair in pairs for name in pair] + [pin.lower() for pin in cell["outputs"]]
    count = [0]

    def trial(session, clock_slew, data_slew, offset):
        roles, stop = sequential.constraint_plan(levels, clock_slew, data_slew, load, offset, old, new, kind)
        lines = sequential.alter_lines({cell[role]: points for role, points in roles.items()}, levels)
        path = f"trial_{count[0]:03d}.txt"
        count[0] += 1
        step = stop / sequential.TRIAL
        session.command(lines + [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                                 f"wrdata {path} {' '.join(f'v({name})' for name in names)}",
                                 "destroy all"])
        wave = measure.read_wave(os.path.join(folder, path), tuple(names))
        value = sequential.stored(wave, levels)
        if kind == "setup":
            return value == new
        return value == old and sequential.stands(wave, settings["output_levels"])

    table = []
    with spicerun.Session(folder, text) as session:
        for clock_slew in SLEWS:
            row = []
            for data_slew in SLEWS:
                reach = sequential.search_reach(clock_slew, data_slew, load)
                found = sequential.boundary(lambda offset: trial(session, clock_slew, data_slew, offset), reach)
                row.append(sequential.constraint_value(found))
            table.append(row)
    return table


def sequential_cell(cell, settings, runs, constraints, area):
    vdd = settings["vdd"]
    outputs = cell["outputs"]
    clock, clock_n = cell["clock"]
    senses = {"data": ("positive_unate", "negative_unate"), "clock": (None, None)}
    caps, leak, arcs = {}, {}, {output: [] for output in outputs}
    for run, grid in runs.items():
        related = cell[run][0]
        for edges in grid.values():
            for edge in edges:
                for pin, value in edge["caps"].items():
                    caps.setdefault(pin, []).append(value)
        first = grid[0, 0]
        if run == "data":
            leak[f"{clock} & !{related}"] = [edges[0]["static_before"] for edges in grid.values()]
            leak[f"{clock} & {related}"] = [edges[0]["static_after"] for edges in grid.values()]
        elif cell["kind"] == "divider":
            leak[f"!{clock}"] = [edges[0]["static_before"] for edges in grid.values()]
            leak[clock] = [edges[0]["static_after"] for edges in grid.values()]
        if not first[0]["rises"]:
            raise CharError(f"{cell['name']}: the first edge of {related} is not a rise")
        edge_type = None if run == "data" else "rising_edge"
        made = sequential.arc_tables(grid, outputs, LOADS, vdd, related, senses[run], edge_type)
        for index, output in enumerate(outputs):
            if index:
                del made[output]["rise_power"], made[output]["fall_power"]
            arcs[output].append(made[output])
    functions = {outputs[0]: "IQ", outputs[1]: "IQN"}
    states = [(when, float(np.mean(values))) for when, values in leak.items()]
    inputs = [pin for role in ("data", "clock") if role in cell for pin in cell[role]]
    return {
        "name": cell["name"], "area": area, "bias_pins": cell["bias"], "state": cell["state"],
        "clocks": (clock,), "inputs": [(pin, float(np.mean(caps[pin]))) for pin in inputs],
        "leakage": float(np.mean([power for _, power in states])), "leakage_states": states,
        "constraints": constraints,
        "outputs": [{"name": output, "function": functions[output], "arcs": arcs[output]}
                    for output in outputs],
    }


def sequential_runs(cell):
    return ("data", "clock") if cell["kind"] == "latch" else ("clock",)


# ---------------------------------------------------------------------------
#  Main
# ---------------------------------------------------------------------------

def characterise(config_path, out, lib_dir, workers, only=None):
    project, found = corners(config_path)
    settings = cell_settings(project, CELL["name"])
    found = [corner for corner in found if not only or corner["name"] in only]
    names = [CELL["name"]] + [cell["name"] for cell in SEQUENTIAL]
    areas = {name: lef_area(os.path.join(ROOT, LEF.format(cell=name))) for name in names}
    for cell in names + ["stscl_bias"]:
        path = os.path.join(ROOT, EXTRACTED.format(cell=cell))
        if not os.path.isfile(path):
            raise CharError(f"no extracted netlist {path}: run make extract first")

    # grid runs of every cell
    jobs, keys = [], []
    for corner in found:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                folder = os.path.join(out, corner["name"], f"s{i}_l{j}")
                jobs.append((folder, deck(corner, settings, slew, load)))
                keys.append((corner, CELL["name"], None, i, j, None))
        for cell in SEQUENTIAL:
            cell_set = sequential_settings(project, cell, corner)
            for run in sequential_runs(cell):
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(LOADS):
                        folder = os.path.join(out, corner["name"], cell["name"], f"{run}_s{i}_l{j}")
                        text, cuts, probes = grid_run(cell_set, cell, run, slew, load)
                        jobs.append((folder, text))
                        keys.append((corner, cell["name"], run, i, j, (cuts, probes)))
    folders = spicerun.run_all(jobs, workers)

    # setup and hold tables of the latch, each in a thread of its own
    latch = sequential.LATCH
    searches = [(corner, kind, edge) for corner in found for kind in ("setup", "hold")
                for edge in ("rise", "fall")]

    def search(item):
        corner, kind, edge = item
        folder = os.path.join(out, corner["name"], latch["name"], f"{kind}_{edge}")
        return constraint_table(sequential_settings(project, latch, corner), latch, kind, edge, folder)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        values = list(pool.map(search, searches))
    constraints = {}
    for (corner, kind, edge), value in zip(searches, values):
        entry = constraints.setdefault(corner["name"], {}).setdefault(kind, {})
        entry[edge] = value

    # measurements
    runs = {}
    for (corner, name, run, i, j, extra), folder in zip(keys, folders):
        try:
            if name == CELL["name"]:
                wave = measure.read_wave(os.path.join(folder, "wave.txt"), PROBES)
                levels = pin_levels(settings, "A", corner["vdd"])
                first, second = split(wave, SLEWS[i], LOADS[j])
                runs.setdefault((corner["name"], name), {})[i, j] = (
                    measure_run(first, levels, corner["vdd"]),
                    measure_run(second, levels, corner["vdd"]))
                continue
            cell = next(entry for entry in SEQUENTIAL if entry["name"] == name)
            cuts, probes = extra
            cell_set = sequential_settings(project, cell, corner)
            wave = measure.read_wave(os.path.join(folder, "wave.txt"), probes)
            source = cell[run][0].lower()
            charged = cell[run]
            timed, spent = grid_windows(wave, cell, run, cuts)
            edges = []
            for part, period in zip(timed, spent):
                edge = sequential.measure_edge(part, source, cell_set["levels"], corner["vdd"],
                                               cell["outputs"], charged)
                if run != "data":
                    edge["energy"] = sequential.segmented_energy(
                        period, source, cell_set["levels"], corner["vdd"], sequential.ramp_of(SLEWS[i]))
                edges.append(edge)
            runs.setdefault((corner["name"], name), {}).setdefault(run, {})[i, j] = edges
        except (measure.MeasureError, sequential.SequentialError) as error:
            raise CharError(f"{folder}: {error}")

    # Liberty, one file a corner
    written = []
    for corner in found:
        name = os.path.splitext(os.path.basename(corner["lib"]))[0]
        cells = [cell_tables(runs[corner["name"], CELL["name"]], areas[CELL["name"]], corner["vdd"])]
        for cell in SEQUENTIAL:
            checks = {}
            if cell["kind"] == "latch":
                entry = constraints[corner["name"]]
                clock = cell["clock"][0]
                checks[cell["data"][0]] = [
                    {"related": clock, "type": "setup_falling", **entry["setup"]},
                    {"related": clock, "type": "hold_falling", **entry["hold"]}]
            try:
                cells.append(sequential_cell(cell, sequential_settings(project, cell, corner),
                                             runs[corner["name"], cell["name"]], checks,
                                             areas[cell["name"]]))
            except sequential.SequentialError as error:
                raise CharError(f"{cell['name']} at {corner['name']}: {error}")
        low, high = pin_levels(settings, "A", corner["vdd"])
        text = liberty_writer.HEADER.format(file=os.path.basename(corner["lib"]),
                                     process=corner["process"], temp=corner["temp"],
                                     vdd=corner["vdd"], vsw=high - low,
                                     ibias=fixture_current(settings["fixture"]))
        text += liberty_writer.library(name, corner, cells, (SLEWS, LOADS))
        path = os.path.join(lib_dir, os.path.basename(corner["lib"]))
        os.makedirs(lib_dir, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the STSCL cells")
    parser.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "char"))
    parser.add_argument("--lib-dir", default=os.path.join(ROOT, "build", "lib"))
    parser.add_argument("--corner", nargs="*", default=None)
    parser.add_argument("--workers", type=int, default=spicerun.default_workers())
    args = parser.parse_args(argv)
    try:
        written = characterise(args.config, args.out, args.lib_dir, args.workers, args.corner)
    except (CharError, measure.MeasureError, sequential.SequentialError, liberty_writer.LibertyError,
            spicerun.RunError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"characterise: wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
