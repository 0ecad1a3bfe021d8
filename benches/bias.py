#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  bias.py    replica bias start-up, error and overshoot under two loads
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

ARRAY        = os.path.join("build", "extracted", "stscl_dly4.spice")
BUFFER       = os.path.join("build", "extracted", "stscl_buf.spice")
MIM          = frozenset(("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"))
VSW          = 0.20
UT           = 0.02569
TOLERANCE    = 0.005
TAIL         = 0.2
DRIFT        = 0.2
ROW_US       = 200.0
MARGIN       = 2.5
RELEASE_US   = 1.0
STEP_LOW     = 0.5
STEP_SHARE   = 0.5
EDGE         = 1e-3
UNREAD       = 1.0
POINTS       = 4000
COPIES       = 4
SHARED       = 9
VN_ONLY      = 4
SENSED       = ("vn", "vp", "pin", "nx")
TRACK_NETS   = frozenset(("vn", "vp", "vdd", "vss"))
STARTS       = {"vn_low": ("VSS", "VDD"), "vn_high": ("VDD", "VSS")}
ENVIRONMENT  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_IBIAS", "SIGNOFF_CPIN")
ARRAY_PORTS  = {"a": "in_a", "a_n": "in_an", "y": "dly4_y", "y_n": "dly4_y_n",
                "vdd": "vdd", "vss": "0"}
ARRAY_PAIRS  = (("dly4_n1", "dly4_n1_n"), ("dly4_n2", "dly4_n2_n"),
                ("dly4_n3", "dly4_n3_n"), ("dly4_y", "dly4_y_n"))
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VN", "VP", "VDD", "VSS")
SUFFIX       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER       = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.I)
LOG_ERROR    = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                          r"no such command|unable to open|undefined parameter|"
                          r"too (few|many) parameters", re.I | re.M)

DECK = """* stscl_bias with the {load} load, VN from {vn0} and VP from {vp0}
.include {header}
.include {netlist}
{include}
* supply, reference and static chain input at STSCL levels
vdd    vdd    0      {vdd:.6g}
vref   vref   0      {vref:.6g}
vina   in_a   0      {vdd:.6g}
vinan  in_an  0      {vref:.6g}

* IBIAS from a PMOS-like source whose current falls to zero at the rail,
* stepped to {low:g} of its value and back once the start-up has settled
vscale scale  0      pwl(0 1 {down:.6g} 1 {down_end:.6g} {low:g} {up:.6g} {low:g} {up_end:.6g} 1)
bib    vdd    pin    i = {ibias:.6g} * v(scale) * (1 - exp(-max(v(vdd) - v(pin), -0.1) / {ut}))
{cpin}
xbias  pin  vref  vn  vp  vdd  0  stscl_bias

* load on the tracks
{body}

* VN and VP held at their start values until the release
.model hold sw vt = 0.5 vh = 0.1 ron = 1 roff = 1e16
vhold  hold   0      pwl(0 1 {release:.6g} 1 {release_end:.6g} 0)
vvn0   vn_s   0      {vn_start:.6g}
vvp0   vp_s   0      {vp_start:.6g}
shn    vn     vn_s   hold  0  hold
shp    vp     vp_s   hold  0  hold

.control
set num_threads = 1
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata wave.txt v(vn) v(vp) v(pin) v(xbias.nx)
let last = length(time) - 1
{swings}
print {names} > swing.txt
.endc
.end
"""


class BiasError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Settings from signoff
# ---------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(str(text).strip())
    if not match:
        raise BiasError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BiasError(f"{text!r} is not finite")
    return value


def settings(environment, vsw=VSW):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BiasError(f"{', '.join(missing)} not set: run as a signoff command bench")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise BiasError(f"no file {environment[name]} ({name})")
    vdd   = spice_number(environment["SIGNOFF_VDD"])
    ibias = spice_number(environment["SIGNOFF_IBIAS"])
    cpin  = spice_number(environment["SIGNOFF_CPIN"])
    if not 0 < vsw < vdd:
        raise BiasError(f"VSW of {vsw} V does not fit a supply of {vdd} V")
    if ibias <= 0 or cpin < 0:
        raise BiasError(f"IBIAS {ibias:g} A must be positive and cpin {cpin:g} F not negative")
    return {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"],
            "folder": environment["SIGNOFF_DIR"], "vdd": vdd, "vref": vdd - vsw, "vsw": vsw,
            "ibias": ibias, "cpin": cpin}


# Start-up window of 2.5 times the row's settling bound, which scales as
# 1/IBIAS (200 us at 1 nA), then half a window at half IBIAS and half a
# window back at IBIAS.
def timeline(ibias):
    window  = MARGIN * ROW_US * 1e-6 * (1e-9 / ibias)
    release = RELEASE_US * 1e-6
    down    = release + window
    up      = down + STEP_SHARE * window
    stop    = up + STEP_SHARE * window
    return {"release": release, "down": down, "up": up, "stop": stop, "window": window,
            "edge": EDGE * window, "step": stop / POINTS}


# ---------------------------------------------------------------------------
#  Netlists of the loads
# ---------------------------------------------------------------------------

# one flat subcircuit
def read_subcircuit(path, cell):
    if not os.path.isfile(path):
        raise BiasError(f"no netlist {path}")
    lines = []
    for text in open(path):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BiasError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    ports, body, inside = None, [], False
    for text in lines:
        words = re.sub(r"\s*=\s*", "=", text).split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise BiasError(f"{path} defines {cell} twice")
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("."):
            raise BiasError(f"{path}: {cell} holds {words[0]}, so it is not a flat netlist")
        elif inside:
            body.append(words)
    if ports is None:
        raise BiasError(f"{path} has no subcircuit {cell}")
    if inside:
        raise BiasError(f"{path}: {cell} has no .ends")
    return ports, body


# nodes and model of a device
def element_nodes(words):
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 3 or not plain[-1].lower().startswith("sky130_fd_pr__"):
            raise BiasError(f"{words[0]} is not a kit device: {' '.join(words)}")
        if is_mos(plain[-1].lower()) and len(plain) != 5:
            raise BiasError(f"{words[0]} has {len(plain) - 1} nodes, not 4: {' '.join(words)}")
        return plain[:-1], plain[-1].lower()
    if letter in "cr" and len(words) >= 4:
        return words[1:3], None
    raise BiasError(f"unexpected element line {' '.join(words)!r}")


def is_mos(model):
    return model is not None and "fet_" in model


def mos_count(path, cell):
    return sum(is_mos(element_nodes(words)[1]) for words in read_subcircuit(path, cell)[1])


# A buffer's device always touches a chain net or a net of its own, so a
# device on tracks and rails alone (the VN diode) is the bias slice's.
def belongs_to_bias(nodes, model):
    names = {node.lower() for node in nodes}
    return (model in MIM or bool(names & {"ibias", "vref"})
            or any(name.startswith("xbias_") for name in names)
            or (is_mos(model) and names <= TRACK_NETS))


# capacitance between the bias slice's own track and rail nets
def slice_wiring(path, cell="stscl_bias"):
    wiring = {}
    for words in read_subcircuit(path, cell)[1]:
        if words[0][0].lower() != "c":
            continue
        nodes = frozenset(node.lower() for node in words[1:3])
        if len(nodes) == 2 and nodes <= TRACK_NETS:
            wiring[nodes] = wiring.get(nodes, 0.0) + spice_number(words[3])
    return wiring


# Magic gives one capacitor for each pair of nets, so the array's capacitor
# between two shared nets holds the bias slice's share too: take it off.
def less_wiring(kept, wiring):
    left = dict(wiring)
    for k, words in enumerate(kept):
        if words[0][0].lower() != "c":
            continue
        nodes = frozenset(node.lower() for node in words[1:3])
        if nodes not in left:
            continue
        value = spice_number(words[3]) - left.pop(nodes)
        if value <= 0:
            raise BiasError(f"{words[0]} between {' and '.join(sorted(nodes))} holds less than "
                            f"the bias slice's own wiring")
        kept[k] = words[:3] + [f"{value:.6g}"] + words[4:]
    if left:
        pairs = ", ".join(" and ".join(sorted(nodes)) for nodes in left)
        raise BiasError(f"the array has no capacitor between {pairs} to take the bias slice's "
                        f"wiring from")
    return kept


# the array less its bias slice, devices and wiring
def array_load(path, bias_mos, buffer_mos, copies=COPIES, cell="stscl_dly4", wiring=None):
    ports, body = read_subcircuit(path, cell)
    if {port.lower() for port in ports} != set(ARRAY_PORTS) | {"ibias", "vref"}:
        raise BiasError(f"{cell} has ports {' '.join(ports)}, not IBIAS VREF A A_N Y Y_N VDD VSS")
    kept, removed, left, nets = [], 0, 0, set()
    for words in body:
        nodes, model = element_nodes(words)
        if belongs_to_bias(nodes, model):
            removed += is_mos(model)
            continue
        left += is_mos(model)
        kept.append(words)
    kept = less_wiring(kept, wiring or {})
    lines = []
    for words in kept:
        nodes, _ = element_nodes(words)
        renamed = [rename(node) for node in nodes]
        nets.update(renamed)
        rest = words[1 + len(nodes):]
        lines.append(" ".join([words[0][0] + "dly4_" + words[0][1:]] + renamed + rest))
    if left != copies * buffer_mos:
        raise BiasError(f"{left} MOS devices left in {cell} after removing the bias slice, "
                        f"not {copies} x {buffer_mos} of stscl_buf")
    if removed != bias_mos:
        raise BiasError(f"{removed} MOS devices removed from {cell} as its bias slice, "
                        f"not the {bias_mos} of stscl_bias")
    for net in ("vn", "vp") + tuple(net for pair in ARRAY_PAIRS for net in pair):
        if net not in nets:
            raise BiasError(f"the load left of {cell} has no net {net}")
    return "\n".join(lines)


def rename(node):
    name = node.lower()
    if name in ("vn", "vp"):
        return name
    return ARRAY_PORTS.get(name, "dly4_" + name)


# The four buffers that stand for the d2s tails take VP from a controlled
# copy, so that their load gates stay off the VP track.
def macro_load(path):
    ports, _ = read_subcircuit(path, "stscl_buf")
    if sorted(port.upper() for port in ports) != sorted(BUFFER_PORTS):
        raise BiasError(f"stscl_buf has ports {' '.join(ports)}, not {' '.join(BUFFER_PORTS)}")
    lines, pairs = ["evp    vp_copy  0  vp  0  1"], []
    previous = ("in_a", "in_an")
    for k in range(1, SHARED + 1):
        pair = (f"macro_y{k}", f"macro_y{k}_n")
        nets = {"A": previous[0], "A_N": previous[1], "Y": pair[0], "Y_N": pair[1],
                "VN": "vn", "VP": "vp", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xmacro{k} " + " ".join(nets[port.upper()] for port in ports) + " stscl_buf")
        pairs.append(pair)
        previous = pair
    for k in range(1, VN_ONLY + 1):
        nets = {"A": "in_a", "A_N": "in_an", "Y": f"macro_d{k}", "Y_N": f"macro_d{k}_n",
                "VN": "vn", "VP": "vp_copy", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xtail{k} " + " ".join(nets[port.upper()] for port in ports) + " stscl_buf")
    return "\n".join(lines), tuple(pairs)


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

def deck(load, start, body, pairs, setting, plan, include=""):
    vn0, vp0 = STARTS[start]
    level = {"VSS": 0.0, "VDD": setting["vdd"]}
    names = [f"swing_{k}" for k in range(1, len(pairs) + 1)]
    swings = "\n".join(f"let {name} = v({high})[last] - v({low})[last]"
                       for name, (high, low) in zip(names, pairs))
    cpin = (f"cpin   pin    0      {setting['cpin']:.6g}" if setting["cpin"] > 0
            else "* no capacitance on the pin")
    return DECK.format(
        load=load, vn0=vn0, vp0=vp0,
        header=setting["header"], netlist=setting["netlist"], include=include,
        vdd=setting["vdd"], vref=setting["vref"], ibias=setting["ibias"], ut=UT, cpin=cpin,
        low=STEP_LOW, down=plan["down"], down_end=plan["down"] + plan["edge"], up=plan["up"],
        up_end=plan["up"] + plan["edge"], body=body, release=plan["release"],
        release_end=plan["release"] + 1e-9, vn_start=level[vn0], vp_start=level[vp0],
        step=plan["step"], stop=plan["stop"], swings=swings, names=" ".join(names))


# ---------------------------------------------------------------------------
#  Waveforms
# ---------------------------------------------------------------------------

# wrdata waveform, time and value pairs
def read_wave(path, names=SENSED):
    if not os.path.isfile(path):
        raise BiasError(f"no waveform {path}")
    if os.path.getsize(path) == 0:
        raise BiasError(f"empty waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BiasError(f"unreadable waveform {path}: {error}")
    if data.shape[0] < 3 or data.shape[1] != 2 * len(names):
        raise BiasError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not {2 * len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BiasError(f"{path}: time not rising or values not finite")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


# one segment of the run
def segment(time, begin, end):
    slack = 1e-9 * (time[-1] - time[0])
    inside = (time >= begin - slack) & (time <= end + slack)
    if inside.sum() < 10:
        raise BiasError(f"{inside.sum()} samples from {begin:.4g} s to {end:.4g} s, too few")
    return inside


# Time after the first sample until the node stays within the tolerance of
# its last value, or None while the last fifth of the segment still moves
# by more than a fifth of the tolerance (a drift or a limit cycle).
def settle_time(time, value, tolerance=TOLERANCE):
    tail = time >= time[0] + (1 - TAIL) * (time[-1] - time[0])
    if np.ptp(value[tail]) > DRIFT * tolerance:
        return None
    outside = np.nonzero(np.abs(value - value[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1] + 1] - time[0])


# Largest excursion past the last value, over the size of the step. A step
# smaller than the tolerance counts as the tolerance, so that a node that
# barely moves gives no ratio of two numerical residues.
def overshoot(value, start, tolerance=TOLERANCE):
    step = value[-1] - start
    beyond = (value - value[-1]) * (1.0 if step >= 0 else -1.0)
    return max(0.0, float(beyond.max())) / max(abs(step), tolerance)


# An overshoot is read against the value at the end of its segment, so a
# segment whose VN or VP has not settled gives at least a full step.
def segment_overshoot(time, nodes, part):
    ratios = []
    for name in ("vn", "vp"):
        value = nodes[name][part]
        ratio = overshoot(value, value[0])
        if settle_time(time[part], value) is None:
            ratio = max(ratio, UNREAD)
        ratios.append(ratio)
    return max(ratios)


# figures of one run
def measure_run(time, nodes, vref, plan):
    if time[-1] < plan["stop"] * (1 - 1e-6):
        raise BiasError(f"the run ends at {time[-1]:.4g} s, "
                        f"before its stop at {plan['stop']:.4g} s")
    start = segment(time, plan["release"], plan["down"])
    steps = [segment(time, plan["down"], plan["up"]), segment(time, plan["up"], plan["stop"])]
    last = steps[-1]
    tail = last & (time >= plan["up"] + (1 - TAIL) * (plan["stop"] - plan["up"]))
    settles = [settle_time(time[start], nodes[name][start]) for name in SENSED]
    settled = None not in settles
    settle_us = 1e6 * (max(settles) if settled else plan["window"])
    first = segment_overshoot(time, nodes, start)
    later = max(segment_overshoot(time, nodes, part) for part in steps)
    error = max(float(np.abs(nodes[name][tail] - vref).max()) for name in ("pin", "nx"))
    half = last & (time >= plan["up"] + 0.5 * (plan["stop"] - plan["up"]))
    ripple = max(float(np.ptp(nodes[name][half])) for name in ("vn", "vp"))
    return {"error_v": error, "settle_us": settle_us, "overshoot": max(first, later),
            "overshoot_start": first, "overshoot_step": later, "settled": float(settled),
            "ripple_mv": 1e3 * ripple, "vn_final": float(nodes["vn"][tail].mean()),
            "vp_final": float(nodes["vp"][tail].mean())}


def swing_error(path, pairs, vsw):
    names = [f"swing_{k}" for k in range(1, len(pairs) + 1)]
    try:
        swings = read_printed(path, names)
    except PrintedError as error:
        raise BiasError(str(error))
    return max(abs(abs(swings[name]) - vsw) for name in names)


# worst over loads and runs
def worst(runs):
    if not runs:
        raise BiasError("no run to judge")
    return {name: max(run[name] for run in runs.values())
            for name in ("error_v", "settle_us", "overshoot", "gate_swing_err_v")}


# ---------------------------------------------------------------------------
#  Bench
# ---------------------------------------------------------------------------

# ngspice log
def checked_log(folder):
    path = os.path.join(folder, "ngspice.out")
    if not os.path.isfile(path):
        raise BiasError(f"no ngspice log in {folder}")
    text = open(path).read()
    found = LOG_ERROR.search(text)
    if found:
        raise BiasError(f"ngspice reported {found.group(0).strip()!r} in {folder}; see ngspice.out")


# both loads from both starts
def run_bench(environment, array, buffer, vsw, workers):
    setting = settings(environment, vsw)
    plan = timeline(setting["ibias"])
    bias_mos = mos_count(setting["netlist"], "stscl_bias")
    buffer_mos = mos_count(buffer, "stscl_buf")
    macro_body, macro_pairs = macro_load(buffer)
    wiring = slice_wiring(setting["netlist"])
    loads = {"dly4": (array_load(array, bias_mos, buffer_mos, wiring=wiring), ARRAY_PAIRS, ""),
             "macro": (macro_body, macro_pairs, f".include {os.path.abspath(buffer)}")}
    jobs, keys = [], []
    for load, (body, pairs, include) in loads.items():
        for start in STARTS:
            folder = os.path.join(setting["folder"], f"{load}_{start}")
            jobs.append((folder, deck(load, start, body, pairs, setting, plan, include)))
            keys.append((load, start, pairs))
    folders = spicerun.run_all(jobs, workers)
    runs = {}
    for folder, (load, start, pairs) in zip(folders, keys):
        checked_log(folder)
        time, nodes = read_wave(os.path.join(folder, "wave.txt"))
        run = measure_run(time, nodes, setting["vref"], plan)
        run["gate_swing_err_v"] = swing_error(os.path.join(folder, "swing.txt"), pairs, vsw)
        runs[f"{load}_{start}"] = run
    return worst(runs), runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="replica bias start-up, error and overshoot")
    parser.add_argument("--array", default=ARRAY, help="extracted stscl_dly4 netlist")
    parser.add_argument("--buffer", default=BUFFER, help="extracted stscl_buf netlist")
    parser.add_argument("--vsw", type=float, default=VSW)
    # signoff already runs one point on each core, so the runs of a point go one at a time
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        figures, runs = run_bench(os.environ, args.array, args.buffer, args.vsw, args.workers)
    except (BiasError, spicerun.RunError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for key, run in runs.items():
        for name in ("vn_final", "vp_final", "settle_us", "settled", "overshoot_start",
                     "overshoot_step", "error_v", "ripple_mv"):
            print(f"{name}_{key} = {run[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
