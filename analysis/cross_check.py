#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  cross_check.py    delay bench CL, bias error and loop margin at one point
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bias  # noqa: E402
import delay  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

OUT            = os.path.join("build", "analysis", "cross_check")
ARRAY          = os.path.join("build", "extracted", "stscl_dly4.spice")
SLICE          = os.path.join("build", "extracted", "stscl_bias.spice")
BUFFER         = os.path.join("build", "extracted", "stscl_buf.spice")
WORKERS        = 2
CL_TOLERANCE   = 0.10
BIAS_TOLERANCE = 0.003
NODE           = delay.LOAD
LOAD           = "dly4"
START          = "vn_high"
TERMINALS      = "dgsb"
INTRINSIC      = tuple(f"c{x}{y}" for x in TERMINALS for y in TERMINALS)
EXTRINSIC      = (("g", "s", "cgso"), ("g", "d", "cgdo"), ("g", "b", "cgbo"),
                  ("b", "d", "capbd"), ("b", "s", "capbs"))
PARAMETERS     = INTRINSIC + tuple(name for _, _, name in EXTRINSIC) + ("vds",)
REVERSED       = {"d": "s", "g": "g", "s": "d", "b": "b"}
SENSED         = ("vn", "vp", "pin", "nx")
STEP_UP        = 1.02
STEP_EDGE      = 1e-3
BEFORE         = 5
AFTER          = 30
TAIL_PERIODS   = 6
SAMPLES        = 200
SETTLED        = 0.10
LEAST_STEP     = 1e-4
FALLBACK_HZ    = 3e3

# The limit was set on the first stscl_bias (extracted at 31c538e), whose VN
# step overshot the second-order figure of its margin by 0.12 to 0.15 at tt,
# 0.3 to 0.5 V, 1 nA, with more than two poles near its crossover. The
# redesigned cell came after it and agrees within 0.05 at the same points. A
# margin off by 180 degrees, or that of a missing loop, predicts 1, more than
# 0.6 from every step of both cells.
LOOP_TOLERANCE = 0.20

# sign-off's own ngspice settings, less its source path
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

HEADER = """* {corner} models for the cross-checks
.lib {models} {corner}
.temp 25
"""

CL_CONTROL = """.control
set num_threads = 1
{runs}
.endc
.end
"""

CL_STATE = """alter iib dc = {ibias}
alter vina dc = {a:.6g}
alter vinan dc = {a_n:.6g}
op
{prints}"""

BIAS_CONTROL = """.control
set num_threads = 1
op
let vn_op = v(vn)
let vp_op = v(vp)
let pin_op = v(pin)
let nx_op = v(xbias.nx)
print vn_op vp_op pin_op nx_op > op.txt
.endc
.end
"""


LOOP_CONTROL = """.option reltol = 1e-5 abstol = 1e-15 vntol = 1e-8
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 15
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata wave.txt v(vn)
.endc
.end
"""


class CrossCheckError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Run folders and decks
# ---------------------------------------------------------------------------

# An inherited SPICE_USERINIT_DIR would take the place of the run folder's
# own settings, so it is pointed at them for every ngspice run of this process.
def run_folder(folder, corner):
    init = os.path.join(folder, "init")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(HEADER.format(corner=corner, models=spicerun.MODELS))
    os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(init)
    return os.path.abspath(header)


# the circuit of a bench deck, everything before its control section
def circuit_of(deck):
    parts = deck.split("\n.control\n")
    if len(parts) != 2:
        raise CrossCheckError(f"the bench deck has {len(parts) - 1} control sections, not one")
    return parts[0] + "\n"


# one line of a deck swapped for another, the line found by its first word
def swap_line(text, first, replacement):
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [first]]
    if len(found) != 1:
        raise CrossCheckError(f"the bench deck has {len(found)} lines of {first}, not one")
    lines[found[0]] = replacement
    return "\n".join(lines)


def instance_vector(name, model, parameter):
    return f"@m.{name.lower()}.m{model}[{parameter}]"


def value_name(name, parameter):
    return f"{name.lower()}_{parameter}"


def state_file(state):
    return f"op_{state}.txt"


# The operating point of the delay bench's own AC circuit in each input
# state, with every capacitance of each device on the pair.
def cl_deck(ac_text, devices, vdd, ibias):
    runs = []
    for state in delay.STATES:
        a, a_n = (vdd, vdd - delay.VSW) if state == "high" else (vdd - delay.VSW, vdd)
        prints = []
        for k, (name, (_, model)) in enumerate(sorted(devices.items())):
            names = [value_name(name, parameter) for parameter in PARAMETERS]
            prints += [f"let {value} = {instance_vector(name, model, parameter)}"
                       for value, parameter in zip(names, PARAMETERS)]
            prints.append(f"print {' '.join(names)} {'>' if k == 0 else '>>'} {state_file(state)}")
        runs.append(CL_STATE.format(ibias=ibias, a=a, a_n=a_n, prints="\n".join(prints)))
    return circuit_of(ac_text) + CL_CONTROL.format(runs="\n".join(runs))


# The bias bench's deck with IBIAS at its full value and the start-up hold
# open, so that the operating point is that of the settled loop.
def bias_deck(tran_text):
    text = circuit_of(tran_text)
    text = swap_line(text, "vscale", "vscale scale  0      1")
    text = swap_line(text, "vhold", "vhold  hold   0      0")
    return text + BIAS_CONTROL


# ---------------------------------------------------------------------------
#  Capacitance of a node by parts
# ---------------------------------------------------------------------------

# +1 on the node, -1 on its complement, 0 on every net that holds still
def weight(net, node, complement):
    net = net.lower()
    return 1.0 if net == node else -1.0 if net == complement else 0.0


def check_value(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossCheckError(f"{name} is not a finite number: {value!r}")
    return float(value)


# The wiring at the node, each capacitor as the differential drive sees it:
# once to a still net, twice to the complement, which moves the other way.
def wiring_sum(capacitors, node, complement):
    total = 0.0
    for name, first, second, value in capacitors:
        value = check_value(value, name)
        ends = [weight(first, node, complement), weight(second, node, complement)]
        for here, there in (ends, ends[::-1]):
            if here == 1.0:
                total += value * (1.0 - there)
    return total


# Charge of each terminal on the node, for the node and its complement moving
# by +1 and -1: the intrinsic C_xy = dQx/dVy of the BSIM4 instance, then the
# overlaps and the source and drain junctions, which ngspice keeps apart.
# ngspice gives the intrinsic part with the drain at the higher channel
# potential, so with vds below zero its drain and source are swapped back.
def device_sum(terminals, values, node, complement, name="device"):
    if len(terminals) != len(TERMINALS):
        raise CrossCheckError(f"{name} has {len(terminals)} terminals, not d g s b")
    weights = dict(zip(TERMINALS, (weight(net, node, complement) for net in terminals)))
    missing = [parameter for parameter in PARAMETERS if parameter not in values]
    if missing:
        raise CrossCheckError(f"{name} has no {', '.join(missing)}")
    value = {parameter: check_value(values[parameter], f"{name} {parameter}")
             for parameter in PARAMETERS}
    frame = REVERSED if value["vds"] < 0 else {t: t for t in TERMINALS}
    total = 0.0
    for x in TERMINALS:
        if weights[x] == 1.0:
            total += sum(value[f"c{frame[x]}{frame[y]}"] * weights[y] for y in TERMINALS)
    for first, second, parameter in EXTRINSIC:
        for here, there in ((first, second), (second, first)):
            if weights[here] == 1.0:
                total += value[parameter] * (1.0 - weights[there])
    return total


# capacitors and kit devices of the flat cell, nets in lower case
def cell_elements(path, cell=delay.CELL):
    try:
        _, body = bias.read_subcircuit(path, cell)
        capacitors, devices = [], {}
        for words in body:
            nodes, model = bias.element_nodes(words)
            nets = [net.lower() for net in nodes]
            if words[0][0].lower() == "c":
                capacitors.append((words[0], nets[0], nets[1], bias.spice_number(words[3])))
            elif words[0][0].lower() == "x":
                devices[words[0]] = (nets, model)
            else:
                raise CrossCheckError(f"{path}: {words[0]} is neither a capacitor nor a device")
    except bias.BiasError as error:
        raise CrossCheckError(str(error))
    return capacitors, devices


def devices_on(devices, nets):
    found = {}
    for name, (terminals, model) in devices.items():
        if set(terminals) & set(nets):
            if not bias.is_mos(model):
                raise CrossCheckError(f"{name} ({model}) sits on {' or '.join(nets)} and has "
                                      f"no capacitance read for it")
            found[name] = (terminals, model)
    if not found:
        raise CrossCheckError(f"no device sits on {' or '.join(nets)}")
    return found


def terminals_on(terminals, node):
    return " ".join(t for t, net in zip(TERMINALS, terminals) if net == node)


# parts of one node in one state
def hand_sum(capacitors, devices, values, node, complement):
    parts = [("wiring", wiring_sum(capacitors, node, complement))]
    for name, (terminals, model) in sorted(devices.items()):
        if node not in terminals:
            continue
        device = {parameter: values[value_name(name, parameter)] for parameter in PARAMETERS
                  if value_name(name, parameter) in values}
        label = f"{name} {model.replace('sky130_fd_pr__', '')} ({terminals_on(terminals, node)})"
        parts.append((label, device_sum(terminals, device, node, complement, name)))
    return parts


# ---------------------------------------------------------------------------
#  Comparison
# ---------------------------------------------------------------------------

# deviation of each row: the ratio less one, or the difference
def compare(rows, tolerance, relative):
    result = []
    for name, first, second in rows:
        first, second = check_value(first, name), check_value(second, name)
        if relative:
            if not (first > 0 and second > 0):
                raise CrossCheckError(f"{name}: {first:g} and {second:g} are not both positive")
            deviation = first / second - 1.0
        else:
            deviation = first - second
        result.append((name, first, second, deviation, abs(deviation) <= tolerance))
    if not result:
        raise CrossCheckError("no row to compare")
    return result


def worst(result):
    if not result:
        raise CrossCheckError("no row to compare")
    return max(result, key=lambda row: abs(row[3]))


# ---------------------------------------------------------------------------
#  CL of the delay bench
# ---------------------------------------------------------------------------

def check_cl(corner, vdd, ibias, netlist, out):
    folder = os.path.abspath(os.path.join(out, f"cl_{corner}_{vdd:g}_{ibias}"))
    environment = {"SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_HEADER": run_folder(folder, corner),
                   "SIGNOFF_NETLIST": os.path.abspath(netlist), "SIGNOFF_DIR": folder,
                   "SIGNOFF_CORNER": corner}
    setup = delay.settings(environment)
    capacitors, devices = cell_elements(setup["netlist"])
    devices = devices_on(devices, NODE)

    # the bench's AC deck at one current, and its circuit's operating point
    ac_text = delay.ac_deck(setup, delay.array_text(setup["netlist"]),
                            currents=((ibias, bias.spice_number(ibias)),))
    jobs = [(os.path.join(folder, "ac"), ac_text),
            (os.path.join(folder, "op"), cl_deck(ac_text, devices, setup["vdd"], ibias))]
    for run in spicerun.run_all(jobs, WORKERS):
        bias.checked_log(run)

    table, rows = cl_rows(folder, ibias, capacitors, devices)
    return folder, table, compare(rows, CL_TOLERANCE, relative=True)


# hand sums and AC values of both nodes in both states, then their means
def cl_rows(folder, ibias, capacitors, devices):
    names = [value_name(name, parameter) for name in devices for parameter in PARAMETERS]
    table, measured = [], []
    for state in delay.STATES:
        try:
            values = read_printed(os.path.join(folder, "op", state_file(state)), names)
        except PrintedError as error:
            raise CrossCheckError(str(error))
        path = os.path.join(folder, "ac", delay.ac_name(ibias, state))
        alternating = delay.load_capacitance(path)
        measured.append(alternating)
        for node, complement, ac in ((NODE[0], NODE[1], alternating[0]),
                                     (NODE[1], NODE[0], alternating[1])):
            parts = hand_sum(capacitors, devices, values, node, complement)
            table.append((state, node, parts, sum(value for _, value in parts), ac))
    hand_mean = sum(row[3] for row in table) / len(table)
    rows = [(f"{state} {node}", hand, ac) for state, node, _, hand, ac in table]
    rows.append(("mean, the bench's CL", hand_mean, delay.mean_capacitance(measured)))
    return table, rows


def print_cl(corner, vdd, ibias, netlist, table, result):
    print(f"cl: {delay.CELL} {corner} {vdd:g} V {ibias}A, no mismatch, {netlist}")
    print("  wiring counts a capacitor to the complement twice, as the differential drive sees it")
    for state, node, parts, hand, ac in table:
        print(f"  input {state}, {node}: hand {hand * 1e15:.3f} fF, AC {ac * 1e15:.3f} fF")
        for label, value in parts:
            print(f"      {label:34s} {value * 1e15:8.3f} fF")
    print_result(result, CL_TOLERANCE, "hand/fF", "AC/fF", 1e15, "hand/AC - 1",
                 lambda value: f"{value:+.1%}")


# ---------------------------------------------------------------------------
#  Error of the bias bench
# ---------------------------------------------------------------------------

# tail means over the bench's own judging window, after IBIAS is back
def settled_values(time, nodes, plan):
    last = bias.segment(time, plan["up"], plan["stop"])
    tail = last & (time >= plan["up"] + (1 - bias.TAIL) * (plan["stop"] - plan["up"]))
    values, spans = {}, {}
    for name in SENSED:
        values[name] = check_value(float(np.mean(nodes[name][tail])), f"{name} tail mean")
        spans[name] = float(np.ptp(nodes[name][tail]))
    return values, spans


def bias_rows(transient, operating, bench_error, vref):
    rows = [(name, transient[name], operating[name]) for name in SENSED]
    rows += [(f"{name} - VREF", transient[name] - vref, operating[name] - vref)
             for name in ("pin", "nx")]
    rows.append(("error_v", bench_error,
                 max(abs(operating[name] - vref) for name in ("pin", "nx"))))
    return rows


def check_bias(corner, vdd, ibias, cpin, netlist, array, buffer, out):
    folder = os.path.abspath(os.path.join(out, f"bias_{corner}_{vdd:g}_{ibias}_{cpin}"))
    netlist = os.path.abspath(netlist)
    environment = {"SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_HEADER": run_folder(folder, corner),
                   "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder, "SIGNOFF_IBIAS": ibias,
                   "SIGNOFF_CPIN": cpin}
    try:
        setting = bias.settings(environment)
        plan = bias.timeline(setting["ibias"])
        body = bias.array_load(array, bias.mos_count(netlist, "stscl_bias"),
                               bias.mos_count(buffer, "stscl_buf"),
                               wiring=bias.slice_wiring(netlist))
    except bias.BiasError as error:
        raise CrossCheckError(str(error))
    tran_text = bias.deck(LOAD, START, body, bias.ARRAY_PAIRS, setting, plan)
    jobs = [(os.path.join(folder, "tran"), tran_text),
            (os.path.join(folder, "op"), bias_deck(tran_text))]
    tran, op = spicerun.run_all(jobs, WORKERS)

    try:
        for run in (tran, op):
            bias.checked_log(run)
        time, nodes = bias.read_wave(os.path.join(tran, "wave.txt"))
        run = bias.measure_run(time, nodes, setting["vref"], plan)
        operating = read_printed(os.path.join(op, "op.txt"), [f"{name}_op" for name in SENSED])
    except (bias.BiasError, PrintedError) as error:
        raise CrossCheckError(str(error))
    operating = {name: operating[f"{name}_op"] for name in SENSED}
    transient, spans = settled_values(time, nodes, plan)
    rows = bias_rows(transient, operating, run["error_v"], setting["vref"])
    return folder, run, spans, compare(rows, BIAS_TOLERANCE, relative=False)


def print_bias(corner, vdd, ibias, cpin, run, spans, result):
    print(f"bias: stscl_bias {corner} {vdd:g} V {ibias}A cpin {cpin}, {LOAD} load from "
          f"{START}, no mismatch")
    print(f"  transient settles in {run['settle_us']:.1f} us (settled {run['settled']:.0f}), "
          f"values are means over the bench's last window")
    print("  peak to peak over that window: "
          + ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in spans.items()))
    print_result(result, BIAS_TOLERANCE, "transient/V", "op/V", 1.0, "difference",
                 lambda value: f"{value * 1e3:+.2f} mV")


# ---------------------------------------------------------------------------
#  Margin of the loop bench against a step response
# ---------------------------------------------------------------------------

# tan PM = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), solved for zeta
def damping(margin_deg):
    margin = check_value(margin_deg, "phase margin")
    if not 0 < margin < 90:
        raise CrossCheckError(f"a margin of {margin:g} degrees has no second-order damping")
    angle = math.radians(margin)
    return math.sin(angle) / (2 * math.sqrt(math.cos(angle)))


# A margin of zero or less stands for an unstable loop, which counts as
# overshooting by the whole step.
def second_order_overshoot(margin_deg):
    margin = check_value(margin_deg, "phase margin")
    if margin <= 0:
        return 1.0
    if margin >= 90:
        return 0.0
    zeta = damping(margin)
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# Overshoot of VN past its new level, over the step. A response that is not
# quiet before the step or still moves by a tenth of the step at the end
# counts as 1, as an unstable loop does.
def step_overshoot(time, value, step_at, period):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise CrossCheckError("the step response is not a finite waveform")
    before = (time >= step_at - 2 * period) & (time <= step_at)
    after = time >= step_at
    tail = time >= time[-1] - TAIL_PERIODS * period
    if before.sum() < 10 or tail.sum() < 10 or time[-1] < step_at + 2 * TAIL_PERIODS * period:
        raise CrossCheckError("the step response has too few samples before or after the step")
    start = float(np.interp(step_at, time, value))
    final = float(np.mean(value[tail]))
    step = final - start
    quiet = max(np.ptp(value[before]), np.ptp(value[tail]))
    if quiet > SETTLED * max(abs(step), LEAST_STEP):
        return 1.0, step
    if abs(step) < LEAST_STEP:
        raise CrossCheckError(f"VN moves by {step * 1e3:.3f} mV on the step, less than "
                              f"{LEAST_STEP * 1e3:.1f} mV")
    beyond = (value[after] - final) * math.copysign(1.0, step)
    return min(1.0, max(0.0, float(beyond.max())) / abs(step)), step


def loop_rows(margin_deg, overshoot):
    return [("VN overshoot", overshoot, second_order_overshoot(margin_deg))]


# event times of the step: a few crossover periods before it, many after
def step_plan(crossing_hz, ibias):
    period = 1.0 / (crossing_hz if crossing_hz > 0 else FALLBACK_HZ * ibias / 1e-9)
    step_at = BEFORE * period
    return {"period": period, "step_at": step_at, "edge": STEP_EDGE * period,
            "stop": step_at + AFTER * period, "step": period / SAMPLES}


def check_loop(corner, vdd, ibias, cpin, netlist, buffer, out):
    folder = os.path.abspath(os.path.join(out, f"loop_{corner}_{vdd:g}_{ibias}_{cpin}"))
    environment = {"SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_HEADER": run_folder(folder, corner),
                   "SIGNOFF_NETLIST": os.path.abspath(netlist), "SIGNOFF_DIR": folder,
                   "SIGNOFF_IBIAS": ibias, "SIGNOFF_CPIN": cpin}
    try:
        setting = bias.settings(environment)
        elements = loop.inline_cell(setting["netlist"])
        load, _ = bias.macro_load(buffer)
        ac_text = loop.deck(setting, elements, load, buffer, "vn")
    except bias.BiasError as error:
        raise CrossCheckError(str(error))

    # the bench's VN deck first, whose crossover sets the time scale of the step
    ac = spicerun.run_deck(os.path.join(folder, "ac"), ac_text)
    try:
        operating, figures = loop.read_loop(ac, "vn", setting["vref"])
    except bias.BiasError as error:
        raise CrossCheckError(str(error))
    plan = step_plan(figures["crossing_hz"], setting["ibias"])
    scale = (f"pwl(0 1 {plan['step_at']:.6g} 1 {plan['step_at'] + plan['edge']:.6g} "
             f"{STEP_UP:g})")
    tran_text = (loop.circuit(setting, elements, load, buffer, None, scale)
                 + LOOP_CONTROL.format(step=plan["step"], stop=plan["stop"]))
    tran = spicerun.run_deck(os.path.join(folder, "tran"), tran_text)
    overshoot, step = read_step(tran, plan)
    rows = loop_rows(figures["margin_deg"], overshoot)
    return folder, figures, operating, step, compare(rows, LOOP_TOLERANCE, relative=False)


# VN's overshoot and step in a transient run folder
def read_step(folder, plan):
    try:
        bias.checked_log(folder)
        data = delay.read_table(os.path.join(folder, "wave.txt"), "time", ["v(vn)"])
    except (bias.BiasError, delay.DelayError) as error:
        raise CrossCheckError(str(error))
    # the deck gives the stop time to six digits, so half a step of shortfall is rounding
    if data[-1, 0] < plan["stop"] - 0.5 * plan["step"]:
        raise CrossCheckError(f"the step response ends at {data[-1, 0]:.4g} s, before its "
                              f"stop at {plan['stop']:.4g} s")
    return step_overshoot(data[:, 0], data[:, 1], plan["step_at"], plan["period"])


def print_loop(corner, vdd, ibias, cpin, figures, operating, step, result):
    print(f"loop: stscl_bias {corner} {vdd:g} V {ibias}A cpin {cpin}, macro load, no mismatch")
    print(f"  VN loop from the loop bench's deck: margin {figures['margin_deg']:.1f} deg at "
          f"{figures['crossing_hz']:.4g} Hz, DC gain {figures['dc_gain_db']:.1f} dB")
    print(f"  operating point: VN {operating['vn']:.4f} V, VP {operating['vp']:.4f} V, "
          f"pin {operating['pin']:.4f} V, nx {operating['nx']:.4f} V")
    print(f"  IBIAS stepped up by {STEP_UP - 1:.0%} with the loops closed: VN moves by "
          f"{step * 1e3:.3f} mV")
    print_result(result, LOOP_TOLERANCE, "transient", "2nd order", 1.0, "difference",
                 lambda value: f"{value:+.3f}")


# ---------------------------------------------------------------------------
#  Table and command line
# ---------------------------------------------------------------------------

def print_result(result, tolerance, first, second, scale, deviation, style):
    print(f"  {'row':22s} {first:>12s} {second:>12s} {deviation:>14s}  agrees")
    for name, one, other, apart, agrees in result:
        print(f"  {name:22s} {one * scale:12.4f} {other * scale:12.4f} {style(apart):>14s}  "
              f"{'yes' if agrees else 'no'}")
    name, _, _, apart, _ = worst(result)
    verdict = "agree" if all(row[4] for row in result) else "disagree"
    print(f"  worst {name}, {style(apart)}; limit {style(tolerance).lstrip('+')}: "
          f"the two methods {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="one-point cross-checks of the delay, bias "
                                                 "and loop benches")
    commands = parser.add_subparsers(dest="command", required=True)
    cl = commands.add_parser("cl", help="hand sum of n2's capacitance against the AC method")
    cl.add_argument("--corner", default="tt")
    cl.add_argument("--vdd", type=float, default=0.4)
    cl.add_argument("--ibias", default="1n")
    cl.add_argument("--netlist", default=ARRAY, help="extracted stscl_dly4 netlist")
    cl.add_argument("--out", default=OUT)
    settle = commands.add_parser("bias", help="transient end values against an operating point")
    settle.add_argument("--corner", default="tt")
    settle.add_argument("--vdd", type=float, default=0.3)
    settle.add_argument("--ibias", default="1n")
    settle.add_argument("--cpin", default="0")
    settle.add_argument("--netlist", default=SLICE, help="extracted stscl_bias netlist")
    settle.add_argument("--array", default=ARRAY, help="extracted stscl_dly4 netlist")
    settle.add_argument("--buffer", default=BUFFER, help="extracted stscl_buf netlist")
    settle.add_argument("--out", default=OUT)
    margin = commands.add_parser("loop", help="VN overshoot against the loop bench's margin")
    margin.add_argument("--corner", default="tt")
    margin.add_argument("--vdd", type=float, default=0.4)
    margin.add_argument("--ibias", default="1n")
    margin.add_argument("--cpin", default="0")
    margin.add_argument("--netlist", default=SLICE, help="extracted stscl_bias netlist")
    margin.add_argument("--buffer", default=BUFFER, help="extracted stscl_buf netlist")
    margin.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)

    try:
        if args.command == "cl":
            _, table, result = check_cl(args.corner, args.vdd, args.ibias, args.netlist, args.out)
            print_cl(args.corner, args.vdd, args.ibias, args.netlist, table, result)
        elif args.command == "loop":
            _, figures, operating, step, result = check_loop(
                args.corner, args.vdd, args.ibias, args.cpin, args.netlist, args.buffer, args.out)
            print_loop(args.corner, args.vdd, args.ibias, args.cpin, figures, operating, step,
                       result)
        else:
            _, run, spans, result = check_bias(args.corner, args.vdd, args.ibias, args.cpin,
                                               args.netlist, args.array, args.buffer, args.out)
            print_bias(args.corner, args.vdd, args.ibias, args.cpin, run, spans, result)
    except (CrossCheckError, delay.DelayError, bias.BiasError, spicerun.RunError) as error:
        print(f"cross_check: {error}", file=sys.stderr)
        return 2
    return 0 if all(row[4] for row in result) else 1


if __name__ == "__main__":
    sys.exit(main())
