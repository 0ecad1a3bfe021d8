#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  div2.py    highest clock that stscl_div2 divides by two
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "char"))
import measure  # noqa: E402
import spicerun  # noqa: E402

CELL      = "stscl_div2"
PORTS     = ("CLK", "CLK_N", "Q", "Q_N", "VN", "VP", "VDD", "VSS")
NODES     = ("clk", "clk_n", "q", "q_n", "vn", "vp", "vdd", "vss")
CONFIG    = os.path.join("signoff", "stscl.toml")
FIXTURE   = os.path.join("build", "extracted", "stscl_bias.spice")
VSW       = 0.20

# clock plan, in clock periods
SETTLE    = 8
MEASURED  = 16
EDGE      = 0.1
STEPS_PER = 400

# search, in kHz: the lowest clock is tried first, then a bisection in
# log frequency over a fixed number of steps
LOWEST    = 16.0
HIGHEST   = 256.0
STEPS     = 7

# an output period passes within this many clock periods of two
TOLERANCE = 0.02

# An output edge counts once the difference Q - Q_N has gone from below
# -HYSTERESIS x VSW to above +HYSTERESIS x VSW; it is timed at its zero.
HYSTERESIS = 0.25

PROBES    = ("v(clk)", "v(clk_n)", "v(q)", "v(q_n)")
NAMES     = ("clk", "clk_n", "q", "q_n")

DECK = """* stscl_div2 clocked at {khz:.6g} kHz, {corner}
* ---------------------------------------------------------------------------
*  deck.sp    a lone divider and its bias fixture, differential clock
* ---------------------------------------------------------------------------
.include {header}
.include {netlist}
.include {fixture_netlist}

* supply and bias fixture
vdd    vdd    0      {vdd:.6g}
vvss   vss    0      0
{fixture}

* clock at STSCL levels, low for the first half period
vclk   clk    0      pulse({low:.6g} {high:.6g} {half:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})
vclkn  clk_n  0      pulse({high:.6g} {low:.6g} {half:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})

xdut   {nodes}  {cell}

* Q starts low, as signoff's start key sets it
.ic v(q) = {low:.6g} v(q_n) = {high:.6g}

.option method=gear reltol=1e-4
.control
set num_threads = 1
set wr_singlescale
tran {step:.6g} {stop:.6g}
wrdata wave.txt {probes}
.endc
.end
"""


class Div2Error(Exception):
    pass


# ---------------------------------------------------------------------------
#  Environment, configuration and netlists
# ---------------------------------------------------------------------------

def settings(environment, fixture_path):
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        folder = environment["SIGNOFF_DIR"]
    except KeyError as error:
        raise Div2Error(f"{error.args[0]} is not set: run as a signoff command bench")
    except ValueError:
        raise Div2Error(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}")
    if not math.isfinite(vdd) or not 0 < VSW < vdd:
        raise Div2Error(f"VSW of {VSW} V does not fit a supply of {vdd} V")
    for path in (header, netlist, fixture_path):
        if not os.path.isfile(path):
            raise Div2Error(f"no file {path}")
    return {"vdd": vdd, "header": os.path.abspath(header), "netlist": os.path.abspath(netlist),
            "fixture_netlist": os.path.abspath(fixture_path), "folder": folder,
            "corner": environment.get("SIGNOFF_CORNER", "?")}


# the cell's ports, in the order of its subcircuit line
def subcircuit_ports(path, cell=CELL):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
                return tuple(word.upper() for word in words[2:])
    raise Div2Error(f"{path} has no subcircuit {cell}")


def check_ports(path):
    found = subcircuit_ports(path)
    if found != PORTS:
        raise Div2Error(f"{CELL} in {path} has ports {' '.join(found)}, not {' '.join(PORTS)}")


# the bias fixture that signoff puts around the cell
def fixture_text(config_path, cell=CELL):
    if not os.path.isfile(config_path):
        raise Div2Error(f"no configuration {config_path}")
    try:
        with open(config_path, "rb") as handle:
            project = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise Div2Error(f"{config_path}: {error}")
    for entry in project.get("cell", []):
        if entry.get("name") == cell:
            if not str(entry.get("fixture", "")).strip():
                raise Div2Error(f"{cell} has no fixture in {config_path}")
            return entry["fixture"].strip()
    raise Div2Error(f"{cell} is not a cell of {config_path}")


# ---------------------------------------------------------------------------
#  Deck
# ---------------------------------------------------------------------------

def deck(setup, fixture, khz):
    if not khz > 0:
        raise Div2Error(f"a clock of {khz} kHz is not positive")
    vdd = setup["vdd"]
    period = 1e-3 / khz
    edge = EDGE * period
    return DECK.format(khz=khz, corner=setup["corner"], header=setup["header"],
                       netlist=setup["netlist"], fixture_netlist=setup["fixture_netlist"],
                       vdd=vdd, fixture=fixture, low=vdd - VSW, high=vdd, half=period / 2,
                       edge=edge, width=period / 2 - edge, period=period,
                       nodes=" ".join(NODES), cell=CELL, step=period / STEPS_PER,
                       stop=(SETTLE + MEASURED) * period, probes=" ".join(PROBES))


# ---------------------------------------------------------------------------
#  Waveform and periods
# ---------------------------------------------------------------------------

# time and Q - Q_N of a run
def read_wave(path):
    try:
        wave = measure.read_wave(path, NAMES)
    except measure.MeasureError as error:
        raise Div2Error(str(error))
    return wave["time"], wave["q"] - wave["q_n"]


# Rising output edges: the zero of Q - Q_N on each pass from below -h to
# above +h, interpolated between samples.
def rising_edges(time, difference, vsw=VSW, share=HYSTERESIS):
    high, state, last_zero, edges = share * vsw, None, None, []
    for k in range(len(time)):
        value = difference[k]
        if k and (difference[k - 1] < 0) != (value < 0):
            v0, v1 = difference[k - 1], value
            last_zero = time[k - 1] + (0 - v0) * (time[k] - time[k - 1]) / (v1 - v0)
        if value < -high:
            state = "low"
        elif value > high:
            if state == "low":
                edges.append(last_zero)
            state = "high"
    return np.array(edges, dtype=float)


# Output periods whose two edges lie in the measured window, in clock periods
def output_periods(edges, period, settle=SETTLE, measured=MEASURED):
    begin, end = settle * period, (settle + measured) * period
    inside = edges[(edges >= begin) & (edges <= end)]
    return np.diff(inside) / period


# The least number of full output periods that the window must hold: one
# fewer than its clock periods over two, for an edge at either boundary.
def least_periods(measured=MEASURED):
    return measured // 2 - 1


# worst distance of any output period from two clock periods, and the count
def judge(periods, measured=MEASURED):
    if len(periods) < least_periods(measured):
        return math.inf, len(periods)
    return float(np.max(np.abs(periods - 2.0))), len(periods)


def divides(periods, measured=MEASURED):
    worst, _ = judge(periods, measured)
    return worst <= TOLERANCE


# ---------------------------------------------------------------------------
#  Search
# ---------------------------------------------------------------------------

# The highest passing clock in kHz: 0 when the lowest clock fails. trial(khz)
# returns True where the divider divides.
def search(trial, lowest=LOWEST, highest=HIGHEST, steps=STEPS):
    if not 0 < lowest < highest or steps < 1:
        raise Div2Error(f"no search from {lowest} to {highest} kHz in {steps} steps")
    if not trial(lowest):
        return 0.0
    low, high = lowest, highest
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return low


def run_point(setup, fixture, khz, log=sys.stderr):
    folder = os.path.join(setup["folder"], f"clock_{khz:.4f}kHz")
    spicerun.run_deck(folder, deck(setup, fixture, khz))
    time, difference = read_wave(os.path.join(folder, "wave.txt"))
    period = 1e-3 / khz
    periods = output_periods(rising_edges(time, difference), period)
    worst, count = judge(periods)
    verdict = worst <= TOLERANCE
    print(f"div2: {khz:9.4f} kHz  {count} output periods, worst {worst:.4g} clock periods "
          f"from 2: {'divides' if verdict else 'fails'}", file=log)
    return verdict


def fmax(setup, fixture):
    return search(lambda khz: run_point(setup, fixture, khz))


def main(argv=None):
    parser = argparse.ArgumentParser(description="highest clock that stscl_div2 divides")
    parser.add_argument("--fixture", default=FIXTURE, help="stscl_bias netlist of the fixture")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        setup = settings(os.environ, args.fixture)
        check_ports(setup["netlist"])
        found = fmax(setup, fixture_text(args.config))
    except (Div2Error, spicerun.RunError) as error:
        print(f"div2: {error}", file=sys.stderr)
        return 1
    if found == 0:
        print(f"div2: no division at the lowest clock of {LOWEST:g} kHz", file=sys.stderr)
    print(f"fmax_khz = {found:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
