#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  delay.py    stage delay of stscl_dly4 against ln(2) VSW CL / ISS
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import spicerun  # noqa: E402

CELL     = "stscl_dly4"
VSW      = 0.20
CURRENTS = (("1n", 1e-9), ("100p", 1e-10))
PORTS    = {"IBIAS": "ibias", "VREF": "vref", "A": "in_a", "A_N": "in_an", "Y": "out_y",
            "Y_N": "out_y_n", "VDD": "vdd", "VSS": "0"}
CHAIN    = (("n1", "n1_n"), ("n2", "n2_n"), ("n3", "n3_n"))
LOAD     = ("n2", "n2_n")

# time plan in us at 1 nA, stretched by 1 nA / IBIAS
SETTLE   = 400.0
HOLD     = 100.0
EDGE     = 0.1
STEP     = 0.05

# Each edge kicks VN by a few mV, so the measuring window allows 10 mV
# against 1 mV over the last quarter before the first edge.
QUIET     = 0.25
QUIET_V   = 0.001
WINDOW_V  = 0.010
LEVEL     = 0.10
LEVEL_V   = 0.002

# tail ammeter
TAIL_BUFFER  = "xb2"
TAIL_FINGERS = 6
TAIL_MODEL   = "nfet_01v8_lvt"
METER        = "tail_meter"

# small-signal run
FREQUENCY = 10e6
DECADE    = 10.0
AGREE     = 0.02
STATES    = ("high", "low")

PROBES    = ["v(n1)", "v(n1_n)", "v(n2)", "v(n2_n)", "v(n3)", "v(n3_n)", "v(vn)", "i(vtail)"]

TRAN_DECK = """* stscl_dly4 stage delay at {ibias}A, {corner}
.include {header}

* supply and reference
vdd    vdd    0      {vdd:.6g}
vref   vref   0      {vref:.6g}

* IBIAS steps from half to full at the start, so that a bias loop that
* cannot settle shows it before the first edge instead of resting on its
* operating point
iib    vdd    ibias  pwl(0 {half:.6g} {edge:.6g} {full:.6g})

* input low, then high, then low again
vina   in_a   0      pwl(0 {low:.6g} {rise:.6g} {low:.6g} {rise_end:.6g} {high:.6g}
+                        {fall:.6g} {high:.6g} {fall_end:.6g} {low:.6g})
vinan  in_an  0      pwl(0 {high:.6g} {rise:.6g} {high:.6g} {rise_end:.6g} {low:.6g}
+                        {fall:.6g} {low:.6g} {fall_end:.6g} {high:.6g})

* the array at the top level, one buffer's tail through an ammeter
{array}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g}
wrdata wave.txt {probes}
.endc
.end
"""

AC_DECK = """* stscl_dly4 capacitance of n2 and n2_n, {corner}
.include {header}

* supply and reference
vdd    vdd    0      {vdd:.6g}
vref   vref   0      {vref:.6g}
iib    vdd    ibias  {first}

* static input, set for each state below
vina   in_a   0      {high:.6g}
vinan  in_an  0      {low:.6g}

* +1 into n2 and -1 into n2_n
iacp   0      n2     dc 0  ac 1
iacn   n2_n   0      dc 0  ac 1

{array}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

AC_RUN = """alter iib dc = {ibias}
alter vina dc = {a:.6g}
alter vinan dc = {a_n:.6g}
ac dec 1 {low:.6g} {high:.6g}
wrdata {name} v(n2) v(n2_n)"""


class DelayError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Environment and netlist
# ---------------------------------------------------------------------------

def settings(environment):
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        folder = environment["SIGNOFF_DIR"]
    except KeyError as error:
        raise DelayError(f"{error.args[0]} is not set: run as a signoff command bench")
    except ValueError:
        raise DelayError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}")
    if not math.isfinite(vdd) or not 0 < VSW < vdd:
        raise DelayError(f"VSW of {VSW} V does not fit a supply of {vdd} V")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise DelayError(f"no file {path}")
    return {"vdd": vdd, "header": os.path.abspath(header), "netlist": os.path.abspath(netlist),
            "folder": folder, "corner": environment.get("SIGNOFF_CORNER", "?")}


# The source terminal of every tail finger of one buffer moves to a node of
# its own, which a 0 V source returns to VSS. Extraction names either
# channel terminal the drain, so a finger is a device with its gate on vn and
# one terminal on the tail drain, the other on VSS.
def with_tail_ammeter(text, buffer=TAIL_BUFFER, fingers=TAIL_FINGERS):
    drain, lines, found = f"{buffer}_nt", [], 0
    if METER in text.lower().split():
        raise DelayError(f"the netlist already holds a net named {METER}")
    for line in text.splitlines():
        words = line.split()
        names = [word.lower() for word in words]
        if (len(words) > 5 and names[0].startswith("x") and names[2] == "vn"
                and drain in (names[1], names[3])):
            other = names[3] if names[1] == drain else names[1]
            if other != "0" or not names[5].endswith(TAIL_MODEL):
                raise DelayError(f"{words[0]} has its gate on vn and a terminal on {drain}, "
                                 f"but is no {TAIL_MODEL} finger to VSS")
            words[1 if names[1] == "0" else 3] = METER
            found += 1
        lines.append(" ".join(words))
    if found != fingers:
        raise DelayError(f"found {found} tail fingers of {buffer} (gate vn, {drain} to VSS), "
                         f"not {fingers}")
    return "\n".join(lines + [f"vtail  {METER}  0  0"])


def array_text(netlist):
    return with_tail_ammeter(spicerun.top_level(CELL, PORTS, netlist))


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

# event times in seconds at one bias current
def plan(ibias):
    scale = 1e-6 * 1e-9 / ibias
    rise = SETTLE * scale
    return {"edge": EDGE * scale, "rise": rise, "fall": rise + HOLD * scale,
            "stop": rise + 2 * HOLD * scale, "step": STEP * scale}


def tran_deck(setup, array, name, ibias):
    times, vdd = plan(ibias), setup["vdd"]
    return TRAN_DECK.format(ibias=name, corner=setup["corner"], header=setup["header"], vdd=vdd,
                            vref=vdd - VSW, half=ibias / 2, full=ibias, edge=times["edge"],
                            low=vdd - VSW, high=vdd, rise=times["rise"],
                            rise_end=times["rise"] + times["edge"], fall=times["fall"],
                            fall_end=times["fall"] + times["edge"], array=array,
                            step=times["step"], stop=times["stop"], probes=" ".join(PROBES))


def ac_name(name, state):
    return f"ac_{name}_{state}.txt"


def ac_deck(setup, array, currents=CURRENTS):
    vdd, runs = setup["vdd"], []
    for name, _ in currents:
        for state in STATES:
            a, a_n = (vdd, vdd - VSW) if state == "high" else (vdd - VSW, vdd)
            runs.append(AC_RUN.format(ibias=name, a=a, a_n=a_n, low=FREQUENCY,
                                      high=FREQUENCY * DECADE, name=ac_name(name, state)))
    return AC_DECK.format(corner=setup["corner"], header=setup["header"], vdd=vdd,
                          vref=vdd - VSW, first=currents[0][0], high=vdd, low=vdd - VSW,
                          array=array, runs="\n".join(runs))


# ---------------------------------------------------------------------------
#  Tables written by wrdata
# ---------------------------------------------------------------------------

# one scale column, then the named columns, as wr_singlescale and wr_vecnames write them
def read_table(path, scale, names):
    if not os.path.isfile(path):
        raise DelayError(f"no table {path}: the ngspice run wrote nothing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DelayError(f"{path} is empty")
    expected = [scale] + list(names)
    if [word.lower() for word in lines[0]] != expected:
        raise DelayError(f"{path}: columns {' '.join(lines[0])}, not {' '.join(expected)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(expected):
            raise DelayError(f"{path}:{number}: {len(words)} values, not {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DelayError(f"{path}:{number}: not a number in {' '.join(words)!r}")
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DelayError(f"{path}: fewer than two rows, a value not finite, or {scale} not rising")
    return data


# ---------------------------------------------------------------------------
#  Delay
# ---------------------------------------------------------------------------

# zero crossings by linear interpolation, and whether each one rises
def crossings(time, value):
    above = value >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] - value[index] / slope, above[index + 1]


# one crossing of the differential in each edge window, the right way
def edge_times(time, difference, name, edges):
    times, rising = crossings(time, difference)
    if len(times) != len(edges):
        raise DelayError(f"{name} crosses zero {len(times)} times, not once at each of "
                         f"{len(edges)} edges")
    for (start, end, up), moment, moved_up in zip(edges, times, rising):
        edge = "rising" if up else "falling"
        if not start <= moment <= end:
            raise DelayError(f"{name} crosses zero at {moment * 1e6:.3f} us, outside the "
                             f"{edge} edge from {start * 1e6:.3f} to {end * 1e6:.3f} us")
        if moved_up != up:
            raise DelayError(f"{name} moves the wrong way at the {edge} edge")
    return times


# delay of each stage at each edge; waves are the differentials, input first
def stage_delays(time, waves, names, edges):
    moments = [edge_times(time, wave, name, edges) for wave, name in zip(waves, names)]
    delays = []
    for k in range(len(edges)):
        for before, after, name in zip(moments, moments[1:], names[1:]):
            delay = after[k] - before[k]
            if delay <= 0:
                raise DelayError(f"{name} crosses {-delay * 1e6:.3f} us before its input")
            delays.append(delay)
    return delays


# ---------------------------------------------------------------------------
#  Bias, swing and tail current
# ---------------------------------------------------------------------------

def span(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise DelayError(f"fewer than two samples from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return float(np.ptp(value[inside]))


def settled_level(time, value, start, end, name):
    moved = span(time, value, end - LEVEL * (end - start), end)
    if moved > LEVEL_V:
        raise DelayError(f"{name} still moves {moved * 1e3:.2f} mV over the last "
                         f"{LEVEL:.0%} of its hold, more than {LEVEL_V * 1e3:g} mV")
    return float(np.interp(end, time, value))


# The swing of a net is the distance between its two settled levels, so the
# pair's VSW is the mean of the single-ended swings of n2 and n2_n.
def load_swing(time, true, complement, times):
    low, high = (0.0, times["rise"]), (times["rise"], times["fall"])
    levels = {}
    for state, (start, end) in (("low", low), ("high", high)):
        levels[state] = [settled_level(time, wave, start, end, f"{name} with the input {state}")
                         for wave, name in ((true, LOAD[0]), (complement, LOAD[1]))]
    swings = [levels["high"][0] - levels["low"][0], levels["low"][1] - levels["high"][1]]
    if min(swings) <= 0:
        raise DelayError(f"{LOAD[0]} and {LOAD[1]} do not follow the input: swings "
                         f"{swings[0] * 1e3:.1f} and {swings[1] * 1e3:.1f} mV")
    return sum(swings) / 2


# VN still before the first edge, and moving only by the edges' own kick after it
def bias_check(time, vn, times):
    quiet = span(time, vn, times["rise"] * (1 - QUIET), times["rise"])
    if quiet > QUIET_V:
        raise DelayError(f"VN moves {quiet * 1e3:.2f} mV peak to peak over the last {QUIET:.0%} "
                         f"before the first edge, more than {QUIET_V * 1e3:g} mV: the bias has "
                         f"not settled")
    window = span(time, vn, times["rise"], times["stop"])
    if window > WINDOW_V:
        raise DelayError(f"VN moves {window * 1e3:.1f} mV peak to peak over the measuring "
                         f"window, more than {WINDOW_V * 1e3:g} mV: the bias loop does not hold")
    return quiet, window


# Tail current of the settled gate, the mean over the last part of the
# interval before the first edge and of the hold after it. It leaves out the
# dip while the pair switches, which the delay itself carries.
def tail_current(time, current, times):
    samples = []
    for start, end in ((0.0, times["rise"]), (times["rise"], times["fall"])):
        inside = (time >= end - LEVEL * (end - start)) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise DelayError(f"fewer than two tail current samples before {end * 1e6:.3f} us")
        samples.append(float(np.trapezoid(current[inside], time[inside])
                             / (time[inside][-1] - time[inside][0])))
    mean = sum(samples) / len(samples)
    if not mean > 0:
        raise DelayError(f"the tail current is {mean * 1e9:.4g} nA, not positive")
    return mean


def measure_wave(path, ibias):
    data = read_table(path, "time", PROBES)
    time, times = data[:, 0], plan(ibias)
    if time[-1] < times["stop"] * (1 - 1e-6):
        raise DelayError(f"{path} ends at {time[-1] * 1e6:.3f} us, before "
                         f"{times['stop'] * 1e6:.3f} us")
    column = {name: data[:, k + 1] for k, name in enumerate(PROBES)}
    waves = [column[f"v({true})"] - column[f"v({complement})"] for true, complement in CHAIN]
    names = [f"v({true})-v({complement})" for true, complement in CHAIN]
    edges = [(times["rise"], times["fall"], True), (times["fall"], times["stop"], False)]
    quiet, window = bias_check(time, column["v(vn)"], times)
    delays = stage_delays(time, waves, names, edges)
    return {"td": sum(delays) / len(delays), "delays": delays,
            "vsw": load_swing(time, column["v(n2)"], column["v(n2_n)"], times),
            "iss": tail_current(time, column["i(vtail)"], times),
            "vn_quiet": quiet, "vn_window": window}


# ---------------------------------------------------------------------------
#  Load capacitance
# ---------------------------------------------------------------------------

# The load is the node's total capacitance, Im(I / V) / (2 pi f), with +1 A
# into n2 and -1 A into n2_n, so the pair's coupling counts twice as it does
# in a switching event. At 10 MHz, some 250 times 1 / (2 pi RL CL) at 1 nA,
# the conductances are small beside the capacitance and every neighbouring
# net holds its voltage. Below a few hundred kHz the slower responses of the
# neighbours and the bias loops add a part that changes with frequency.
def node_capacitance(frequency, true, complement):
    omega = 2 * math.pi * frequency
    return (1 / true).imag / omega, (-1 / complement).imag / omega


def load_capacitance(path, frequency=FREQUENCY):
    data = read_table(path, "frequency", [f"v({LOAD[0]})", f"v({LOAD[0]})",
                                          f"v({LOAD[1]})", f"v({LOAD[1]})"])
    wanted = np.array([frequency, frequency * DECADE])
    if data.shape[0] != 2 or not np.allclose(data[:, 0], wanted, rtol=1e-6):
        raise DelayError(f"{path}: frequencies {' '.join(f'{f:g}' for f in data[:, 0])}, "
                         f"not {wanted[0]:g} and {wanted[1]:g}")
    values = [node_capacitance(row[0], complex(row[1], row[2]), complex(row[3], row[4]))
              for row in data]
    for name, base, upper in zip(LOAD, values[0], values[1]):
        if not base > 0 or abs(upper / base - 1) > AGREE:
            raise DelayError(f"{name}: {base * 1e15:.3f} fF at {wanted[0]:g} Hz against "
                             f"{upper * 1e15:.3f} fF at {wanted[1]:g} Hz, apart by more than "
                             f"{AGREE:.0%}")
    return values[0]


# mean over the two static states and the two nets of the pair
def mean_capacitance(per_state):
    values = [value for pair in per_state for value in pair]
    return sum(values) / len(values)


# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

def formula_ratio(td, vsw, cl, iss):
    if not (td > 0 and vsw > 0 and cl > 0 and iss > 0):
        raise DelayError("delay, swing, capacitance and tail current must all be positive")
    return td / (math.log(2) * vsw * cl / iss)


def figures(points):
    result = {}
    for name, point in points.items():
        result[f"td_{name}_us"] = point["td"] * 1e6
        result[f"cl_{name}_ff"] = point["cl"] * 1e15
        result[f"iss_{name}_na"] = point["iss"] * 1e9
        result[f"vsw_{name}"] = point["vsw"]
        result[f"formula_ratio_{name}"] = formula_ratio(point["td"], point["vsw"], point["cl"],
                                                        point["iss"])
    result["scaling"] = points["100p"]["td"] / points["1n"]["td"]
    return result


def summary(name, point):
    return (f"delay: {name}A  td {point['td'] * 1e6:.4g} us, CL {point['cl'] * 1e15:.4g} fF, "
            f"ISS {point['iss'] * 1e9:.4g} nA, VSW {point['vsw']:.4g} V, "
            f"VN {point['vn_window'] * 1e3:.3g} mV p-p over the window")


def run_bench(environment):
    setup = settings(environment)
    array = array_text(setup["netlist"])
    folder = setup["folder"]
    spicerun.run_deck(os.path.join(folder, "ac"), ac_deck(setup, array))
    points, failures = {}, []
    for name, ibias in CURRENTS:
        run = os.path.join(folder, f"tran_{name}")
        spicerun.run_deck(run, tran_deck(setup, array, name, ibias))
        try:
            point = measure_wave(os.path.join(run, "wave.txt"), ibias)
            states = [load_capacitance(os.path.join(folder, "ac", ac_name(name, state)))
                      for state in STATES]
        except DelayError as error:
            failures.append(f"{name}A: {error}")
            continue
        point["cl"] = mean_capacitance(states)
        points[name] = point
        print(summary(name, point), file=sys.stderr)
    if failures:
        raise DelayError("; ".join(failures))
    return figures(points)


def main():
    try:
        result = run_bench(os.environ)
    except (DelayError, spicerun.RunError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
