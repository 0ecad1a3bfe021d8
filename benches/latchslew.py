#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  latchslew.py    stscl_latch at its Liberty setup and hold
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np
from liberty.parser import parse_liberty

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import div2  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CELL      = "stscl_latch"
PORTS     = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VN", "VP", "VDD", "VSS")
CONFIG    = os.path.join("signoff", "stscl.toml")
FIXTURE   = os.path.join("build", "extracted", "stscl_bias.spice")
VSW       = 0.20

# the tables' slews (20 to 80 %) on clock and data, and the loads on each
# output
SLEWS     = (1e-6, 4e-6, 16e-6)
LOADS     = (2e-15, 40e-15)
CHECKS    = ("setup", "hold")
EDGES     = ("rise", "fall")

# Setup is taken at the tables' largest load, so it is tried there short of
# its value too: at SHORT of it, with clock and data edges of SHORT_SLEWS,
# the latch must not capture D.
SHORT       = 0.7
SHORT_SLEWS = (4e-6, 1e-6)
SHORT_LOAD  = 40e-15

# Each trial settles from its operating point for LEAD, and runs AFTER time
# constants RL (CL + INTRINSIC) past its last edge, in POINTS steps.
LEAD      = 2e-6
RL        = 200e6
INTRINSIC = 30e-15
AFTER     = 25
POINTS    = 1000

# Q and Q_N must end at least DECIDED x the output swing apart, and a held
# output moves by at most STANDS x the output swing, of 0.12 V.
OUTPUT_SWING = 0.12
DECIDED   = 0.25
STANDS    = 0.5

DECK = """* stscl_latch at its Liberty setup and hold, {corner}
* ---------------------------------------------------------------------------
*  deck.sp    one latch in its bias fixture, a trial per transient
* ---------------------------------------------------------------------------
.include {header}
.include {netlist}
.include {fixture_netlist}

* supply and bias fixture
vdd    vdd    0      {vdd:.6g}
vvss   vss    0      0
{fixture}

* complementary pairs at STSCL levels, moved by alter before each trial
vd     d      0      pwl(0 {low:.6g} 1 {low:.6g} 2 {low:.6g})
vdn    d_n    0      pwl(0 {high:.6g} 1 {high:.6g} 2 {high:.6g})
vclk   clk    0      pwl(0 {high:.6g} 1 {high:.6g} 2 {high:.6g})
vclkn  clk_n  0      pwl(0 {low:.6g} 1 {low:.6g} 2 {low:.6g})
cq     q      0      {load:.6g}
cqn    q_n    0      {load:.6g}

xdut   d d_n clk clk_n q q_n vn vp vdd vss  {cell}

.option method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.control
set num_threads = 1
set wr_singlescale
{trials}
.endc
.end
"""

TRIAL = """* trial {index}: {title}
alter @vd[pwl] = [ {data} ]
alter @vdn[pwl] = [ {data_n} ]
alter @vclk[pwl] = [ {clock} ]
alter @vclkn[pwl] = [ {clock_n} ]
alter @cq[capacitance] = {load:.6g}
alter @cqn[capacitance] = {load:.6g}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata trial_{index:02d}.txt v(d) v(d_n) v(clk) v(clk_n) v(q) v(q_n)
destroy all"""

NAMES = ("d", "d_n", "clk", "clk_n", "q", "q_n")


class SlewError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Environment and netlists
# ---------------------------------------------------------------------------

def settings(environment, fixture_path, libraries):
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        corner = environment["SIGNOFF_CORNER"]
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        folder = environment["SIGNOFF_DIR"]
    except KeyError as error:
        raise SlewError(f"{error.args[0]} is not set: run as a signoff command bench")
    except ValueError:
        raise SlewError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}")
    if not math.isfinite(vdd) or not 0 < VSW < vdd:
        raise SlewError(f"VSW of {VSW} V does not fit a supply of {vdd} V")
    for path in (header, netlist, fixture_path, *libraries):
        if not os.path.isfile(path):
            raise SlewError(f"no file {path}")
    return {"vdd": vdd, "corner": corner, "header": os.path.abspath(header),
            "netlist": os.path.abspath(netlist), "fixture_netlist": os.path.abspath(fixture_path),
            "folder": folder}


def check_ports(path):
    try:
        found = div2.subcircuit_ports(path, CELL)
    except div2.Div2Error as error:
        raise SlewError(str(error))
    if found != PORTS:
        raise SlewError(f"{CELL} in {path} has ports {' '.join(found)}, not {' '.join(PORTS)}")


def fixture_text(config_path):
    try:
        return div2.fixture_text(config_path, CELL)
    except div2.Div2Error as error:
        raise SlewError(str(error))


# ---------------------------------------------------------------------------
#  Liberty
# ---------------------------------------------------------------------------

def unquote(value):
    return str(value).strip().strip('"')


def attribute(group, name, where):
    if name not in group:
        raise SlewError(f"{where} has no {name}")
    return unquote(group[name])


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SlewError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise SlewError(f"{what} is not finite: {text!r}")
    return value


def read_library(path):
    try:
        with open(path) as handle:
            return parse_liberty(handle.read())
    except OSError as error:
        raise SlewError(f"{path}: {error}")
    except Exception as error:
        raise SlewError(f"{path} does not parse: {error}")


# seconds of the library's time unit ("1ns")
def time_unit(library, path):
    text = attribute(library, "time_unit", path)
    scales = {"1ps": 1e-12, "1ns": 1e-9, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
    if text not in scales:
        raise SlewError(f"{path}: time_unit {text!r} is not handled")
    return scales[text]


# the one library whose operating point is the corner's
def library_of(paths, corner, vdd):
    found = []
    for path in paths:
        library = read_library(path)
        conditions = [unquote(group.args[0]) for group in library.get_groups("operating_conditions")]
        voltage = number(attribute(library, "nom_voltage", path), f"{path} nom_voltage")
        if corner in conditions and abs(voltage - vdd) < 1e-6:
            found.append((path, library))
    if len(found) != 1:
        raise SlewError(f"{len(found)} of the Liberty files {' '.join(paths)} are for corner "
                        f"{corner} at {vdd} V, not one")
    return found[0]


# The ramp from 0 to 100 % of a straight edge whose slew the library
# measures between its thresholds, and a check that delays and constraints
# start at the 50 % point.
def ramp_factor(library, path):
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall"):
        if number(attribute(library, name, path), name) != 50:
            raise SlewError(f"{path}: {name} is not 50")
    shares = []
    for edge in ("rise", "fall"):
        lower = number(attribute(library, f"slew_lower_threshold_pct_{edge}", path), "threshold")
        upper = number(attribute(library, f"slew_upper_threshold_pct_{edge}", path), "threshold")
        if not 0 <= lower < upper <= 100:
            raise SlewError(f"{path}: slew thresholds {lower} and {upper} % of {edge}")
        shares.append((upper - lower) / 100)
    if shares[0] != shares[1]:
        raise SlewError(f"{path}: rise and fall slews have other thresholds")
    derate = number(attribute(library, "slew_derate_from_library", path), "slew derate")
    return derate / shares[0]


def index_values(group, name):
    if name not in group:
        return None
    text = unquote(group[name][0] if isinstance(group[name], list) else group[name])
    return [number(word, name) for word in text.replace(",", " ").split()]


# One table's entry at a clock (related pin) and data (constrained pin)
# transition, in the library's units; a scalar table holds at every one.
def table_entry(library, table, clock, data, where):
    template = unquote(table.args[0])
    values = np.asarray(table.get_array("values"), dtype=float)
    if template == "scalar":
        if values.size != 1:
            raise SlewError(f"{where}: a scalar table holds {values.size} values")
        return float(values.flat[0])
    templates = {unquote(group.args[0]): group for group in library.get_groups("lu_table_template")}
    if template not in templates:
        raise SlewError(f"{where}: no lu_table_template {template}")
    shape, indices = templates[template], {}
    for position in ("1", "2"):
        variable = attribute(shape, f"variable_{position}", f"template {template}")
        values_of = index_values(table, f"index_{position}") or index_values(shape, f"index_{position}")
        if values_of is None:
            raise SlewError(f"template {template} has no index_{position}")
        indices[variable] = (int(position) - 1, values_of)
    wanted = {"related_pin_transition": clock, "constrained_pin_transition": data}
    if set(indices) != set(wanted):
        raise SlewError(f"{where}: template {template} is indexed by {' and '.join(indices)}")
    position = [0, 0]
    for variable, value in wanted.items():
        axis, points = indices[variable]
        hits = [k for k, point in enumerate(points) if abs(point - value) <= 1e-6 * abs(value)]
        if len(hits) != 1:
            raise SlewError(f"{where}: {variable} has no index at {value:g}")
        position[axis] = hits[0]
    if values.ndim != 2:
        raise SlewError(f"{where}: table {template} is not two-dimensional")
    return float(values[position[0], position[1]])


# setup or hold of D against CLK falling, for a rising or falling D, at a
# clock and data slew (s)
def constraint(library, path, check, edge, clock_slew, data_slew):
    unit = time_unit(library, path)
    cells = [cell for cell in library.get_groups("cell") if unquote(cell.args[0]) == CELL]
    if len(cells) != 1:
        raise SlewError(f"{path} has {len(cells)} cells {CELL}")
    pins = [pin for pin in cells[0].get_groups("pin") if unquote(pin.args[0]) == "D"]
    if len(pins) != 1:
        raise SlewError(f"{path}: {CELL} has {len(pins)} pins D")
    timings = [timing for timing in pins[0].get_groups("timing")
               if unquote(timing.get("timing_type", "")) == f"{check}_falling"
               and unquote(timing.get("related_pin", "")) == "CLK"]
    if len(timings) != 1:
        raise SlewError(f"{path}: D of {CELL} has {len(timings)} {check}_falling checks against CLK")
    where = f"{path}: {check}_falling {edge}_constraint"
    tables = timings[0].get_groups(f"{edge}_constraint")
    if len(tables) != 1:
        raise SlewError(f"{where} is missing")
    value = table_entry(library, tables[0], clock_slew / unit, data_slew / unit, where)
    return value * unit


# ---------------------------------------------------------------------------
#  Trials
# ---------------------------------------------------------------------------

def pwl_text(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


# the complement of a pin, mirrored about the middle of the swing
def mirrored(points, low, high):
    return [(time, low + high - value) for time, value in points]


# A trial's waveforms: data from old to new with its 50 % point shift (s)
# from the 50 % point of the clock's falling edge.
def plan(vdd, clock_slew, data_slew, ramp_share, load, shift, old):
    low, high = vdd - VSW, vdd
    clock_ramp, data_ramp = clock_slew * ramp_share, data_slew * ramp_share
    ramp = max(clock_ramp, data_ramp)
    closing = LEAD + ramp + max(0.0, -shift)
    data_edge = closing + shift
    stop = max(closing, data_edge) + ramp / 2 + AFTER * RL * (INTRINSIC + load)
    level = {0: low, 1: high}
    start, end = level[old], level[1 - old]
    data = [(0.0, start), (data_edge - data_ramp / 2, start), (data_edge + data_ramp / 2, end)]
    clock = [(0.0, high), (closing - clock_ramp / 2, high), (closing + clock_ramp / 2, low)]
    return {"data": data, "data_n": mirrored(data, low, high), "clock": clock,
            "clock_n": mirrored(clock, low, high),
            "closing": closing, "stop": stop}


# Every trial of a corner: check, data edge, slews, load and the data shift.
# A short trial moves D at SHORT of the setup value.
def trials(library, path):
    found = []
    for check in CHECKS:
        for edge in EDGES:
            for slew in SLEWS:
                value = constraint(library, path, check, edge, slew, slew)
                for load in LOADS:
                    shift = -value if check == "setup" else value
                    found.append({"check": check, "edge": edge, "clock_slew": slew, "data_slew": slew,
                                  "load": load, "value": value, "shift": shift,
                                  "old": 0 if edge == "rise" else 1})
    for edge in EDGES:
        value = constraint(library, path, "setup", edge, *SHORT_SLEWS)
        found.append({"check": "short", "edge": edge, "clock_slew": SHORT_SLEWS[0],
                      "data_slew": SHORT_SLEWS[1], "load": SHORT_LOAD, "value": value,
                      "shift": -SHORT * value, "old": 0 if edge == "rise" else 1})
    return found


def title(trial):
    what = {"setup": "setup of", "hold": "hold of", "short": f"{SHORT:g} of the setup of"}[trial["check"]]
    return (f"{what} {trial['value'] * 1e9:.6g} ns, D {trial['edge']}, clock and data edges "
            f"{trial['clock_slew'] * 1e6:g} and {trial['data_slew'] * 1e6:g} us, "
            f"{trial['load'] * 1e15:g} fF")


def deck(setup, fixture, planned, ramp_share):
    blocks = []
    for index, trial in enumerate(planned):
        waves = plan(setup["vdd"], trial["clock_slew"], trial["data_slew"], ramp_share, trial["load"],
                     trial["shift"], trial["old"])
        blocks.append(TRIAL.format(index=index, title=title(trial), data=pwl_text(waves["data"]),
                                   data_n=pwl_text(waves["data_n"]), clock=pwl_text(waves["clock"]),
                                   clock_n=pwl_text(waves["clock_n"]), load=trial["load"],
                                   step=waves["stop"] / POINTS, stop=waves["stop"]))
    vdd = setup["vdd"]
    return DECK.format(corner=setup["corner"], header=setup["header"], netlist=setup["netlist"],
                       fixture_netlist=setup["fixture_netlist"], vdd=vdd, fixture=fixture,
                       low=vdd - VSW, high=vdd, load=LOADS[0], cell=CELL, trials="\n".join(blocks))


# ---------------------------------------------------------------------------
#  Judgement
# ---------------------------------------------------------------------------

# the stored value at the end of a trial, None when neither state is
def stored(wave):
    difference = wave["q"][-1] - wave["q_n"][-1]
    if abs(difference) < DECIDED * OUTPUT_SWING:
        return None
    return int(difference > 0)


# the largest move of either output from its first value
def largest_move(wave):
    return max(float(np.max(np.abs(wave[key] - wave[key][0]))) for key in ("q", "q_n"))


# A setup trial passes when the latch ends holding the new D, a short one
# when it ends holding the old D, and a hold trial when it ends holding the
# old D and neither output moved past STANDS.
def verdict(trial, wave):
    value = stored(wave)
    if value is None:
        return False, "undecided"
    if trial["check"] == "setup":
        return value == 1 - trial["old"], f"holds {value}"
    if trial["check"] == "short":
        return value == trial["old"], f"holds {value}"
    move = largest_move(wave)
    kept = value == trial["old"] and move <= STANDS * OUTPUT_SWING
    return kept, f"holds {value}, moved {move * 1e3:.3g} mV"


def read_wave(path):
    try:
        return measure.read_wave(path, NAMES)
    except measure.MeasureError as error:
        raise SlewError(str(error))


def run(setup, fixture, paths, log=sys.stderr):
    path, library = library_of(paths, setup["corner"], setup["vdd"])
    planned = trials(library, path)
    folder = os.path.join(setup["folder"], "trials")
    spicerun.run_deck(folder, deck(setup, fixture, planned, ramp_factor(library, path)))
    misses = {check: 0 for check in CHECKS + ("short",)}
    for index, trial in enumerate(planned):
        passed, state = verdict(trial, read_wave(os.path.join(folder, f"trial_{index:02d}.txt")))
        misses[trial["check"]] += 0 if passed else 1
        print(f"latchslew: {title(trial)}: {state}: {'pass' if passed else 'miss'}", file=log)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="stscl_latch at its Liberty setup and hold")
    parser.add_argument("--fixture", default=FIXTURE, help="stscl_bias netlist of the fixture")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--libs", nargs="+", required=True, help="Liberty files, one a corner")
    args = parser.parse_args(argv)
    try:
        setup = settings(os.environ, args.fixture, args.libs)
        check_ports(setup["netlist"])
        misses = run(setup, fixture_text(args.config), args.libs)
    except (SlewError, spicerun.RunError) as error:
        print(f"latchslew: {error}", file=sys.stderr)
        return 1
    for check in CHECKS:
        print(f"{check}_misses = {misses[check]}")
    print(f"misses = {sum(misses[check] for check in CHECKS)}")
    print(f"short_misses = {misses['short']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
