#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  divchain.py    wrong edges of a three-divider ripple chain
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bias  # noqa: E402
import div2  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CELL      = "stscl_div2"
PORTS     = ("CLK", "CLK_N", "Q", "Q_N", "VN", "VP", "VDD", "VSS")
BUFFER    = "stscl_buf"
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VN", "VP", "VDD", "VSS")
BIAS      = "stscl_bias"
BIAS_PORTS = ("IBIAS", "VREF", "VN", "VP", "VDD", "VSS")
FIXTURE   = os.path.join("build", "extracted", "stscl_bias.spice")
DRIVER    = os.path.join("build", "extracted", "stscl_buf.spice")
VSW       = 0.20

# clock plan at 1 nA, stretched by 1 nA / IBIAS; the ramp is 4 us from
# 20 to 80 % of the swing
PERIOD_1N = 200e-6
RAMP_1N   = 4e-6 / 0.6
STEPS_PER = 100
SETTLE    = 10
JUDGED    = 34
LEAST_JUDGED = 32
IBIAS_LOW, IBIAS_HIGH = 0.05e-9, 2e-9

# the fixture's source: IBIAS with a leak across it, VREF through a resistor
LEAK      = "10G"
VREF_R    = "1Meg"
DRIVE_R   = "100k"

# taps of the chain, each with its division ratio
TAPS      = (("div2", "q1", "q1_n", 2), ("div4", "q2", "q2_n", 4), ("div8", "q3", "q3_n", 8))

# An edge counts once Q - Q_N has gone from below -HYSTERESIS x VSW to
# above +HYSTERESIS x VSW, and is timed at its zero. An edge stands right
# when it comes K input periods after the one before, within TOLERANCE.
HYSTERESIS = 0.10
TOLERANCE  = 0.25

DECK = """* three stscl_div2 in a ripple chain at {ibias:.4g} A, {corner}
* ---------------------------------------------------------------------------
*  deck.sp    buffer-driven clock, three dividers, a buffer on the last
* ---------------------------------------------------------------------------
.include {header}
.include {netlist}
.include {driver_netlist}
.include {fixture_netlist}

* supply, and the bias fixture fed as a user would feed it
vdd    vdd    0      {vdd:.6g}
vrsrc  vrsrc  0      {vref:.6g}
rvref  vrsrc  vref   {vref_r}
iib    vdd    ibias  {ibias:.6g}
rleak  vdd    ibias  {leak}
xbias  ibias  vref  vn  vp  vdd  0  {bias}

* complementary ramps at STSCL levels into the clock buffer
vina   ina    0      pulse({low:.6g} {high:.6g} {half:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g})
vinan  inan   0      pulse({high:.6g} {low:.6g} {half:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g})
rina   ina    a      {drive_r}
rinan  inan   a_n    {drive_r}
xclock a  a_n  ck  ck_n  vn  vp  vdd  0  {buffer}

* each divider's Q and Q_N clock the next one
xd1    ck  ck_n  q1  q1_n  vn  vp  vdd  0  {cell}
xd2    q1  q1_n  q2  q2_n  vn  vp  vdd  0  {cell}
xd3    q2  q2_n  q3  q3_n  vn  vp  vdd  0  {cell}
xload  q3  q3_n  y  y_n  vn  vp  vdd  0  {buffer}

.option method=gear reltol=1e-4
.control
set num_threads = 1
set wr_singlescale
* 15 digits, so that the close time points near the end stay apart
set numdgt = 15
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata wave.txt {probes}
.endc
.end
"""

PROBES = ("v(ck)", "v(ck_n)", "v(q1)", "v(q1_n)", "v(q2)", "v(q2_n)", "v(q3)", "v(q3_n)")
NAMES  = ("ck", "ck_n", "q1", "q1_n", "q2", "q2_n", "q3", "q3_n")


class ChainError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Environment and netlists
# ---------------------------------------------------------------------------

# a SPICE number with an optional scale (1n, 100p, 1e-9), read as the bias bench reads it
def spice_number(text):
    try:
        return bias.spice_number(text)
    except bias.BiasError as error:
        raise ChainError(str(error))


def settings(environment, fixture_path, driver_path):
    for name in ("SIGNOFF_VDD", "SIGNOFF_IBIAS", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in environment:
            raise ChainError(f"{name} is not set: run as a signoff command bench with ibias in 'at'")
    vdd = spice_number(environment["SIGNOFF_VDD"])
    ibias = spice_number(environment["SIGNOFF_IBIAS"])
    if not 0 < VSW < vdd:
        raise ChainError(f"VSW of {VSW} V does not fit a supply of {vdd} V")
    if not IBIAS_LOW <= ibias <= IBIAS_HIGH:
        raise ChainError(f"IBIAS of {ibias:.3g} A lies outside {IBIAS_LOW:.3g} to {IBIAS_HIGH:.3g} A")
    paths = (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], driver_path, fixture_path)
    for path in paths:
        if not os.path.isfile(path):
            raise ChainError(f"no file {path}")
    return {"vdd": vdd, "ibias": ibias, "header": os.path.abspath(paths[0]),
            "netlist": os.path.abspath(paths[1]), "driver_netlist": os.path.abspath(paths[2]),
            "fixture_netlist": os.path.abspath(paths[3]), "folder": environment["SIGNOFF_DIR"],
            "corner": environment.get("SIGNOFF_CORNER", "?")}


# a subcircuit's ports, in the order of its line, read as the div2 bench reads them
def subcircuit_ports(path, cell):
    try:
        return div2.subcircuit_ports(path, cell)
    except div2.Div2Error as error:
        raise ChainError(str(error))


def check_ports(setup):
    for key, cell, ports in (("netlist", CELL, PORTS), ("driver_netlist", BUFFER, BUFFER_PORTS),
                             ("fixture_netlist", BIAS, BIAS_PORTS)):
        found = subcircuit_ports(setup[key], cell)
        if found != ports:
            raise ChainError(f"{cell} in {setup[key]} has ports {' '.join(found)}, "
                             f"not {' '.join(ports)}")


# ---------------------------------------------------------------------------
#  Deck
# ---------------------------------------------------------------------------

def plan(ibias):
    stretch = 1e-9 / ibias
    return PERIOD_1N * stretch, RAMP_1N * stretch


def deck(setup):
    vdd = setup["vdd"]
    period, ramp = plan(setup["ibias"])
    return DECK.format(ibias=setup["ibias"], corner=setup["corner"], header=setup["header"],
                       netlist=setup["netlist"], driver_netlist=setup["driver_netlist"],
                       fixture_netlist=setup["fixture_netlist"], vdd=vdd, vref=vdd - VSW,
                       vref_r=VREF_R, leak=LEAK, bias=BIAS, low=vdd - VSW, high=vdd,
                       half=period / 2, ramp=ramp, width=period / 2 - ramp, period=period,
                       drive_r=DRIVE_R, buffer=BUFFER, cell=CELL, step=period / STEPS_PER,
                       stop=(SETTLE + JUDGED) * period, probes=" ".join(PROBES))


# ---------------------------------------------------------------------------
#  Edges
# ---------------------------------------------------------------------------

# rising edges of a difference, by the div2 bench's reader with this bench's band
def rising_edges(time, difference, vsw=VSW, share=HYSTERESIS):
    return div2.rising_edges(time, difference, vsw, share)


# Wrong edges of a tap in the window [begin, end], whose rising edges are due
# every interval: each edge that comes less than interval - tolerance after
# the one before, and for every gap longer than interval + tolerance (the
# window's ends included) each edge that would fill it.
def wrong_edges(edges, begin, end, interval, tolerance):
    if not begin < end or not 0 < tolerance < interval:
        raise ChainError(f"no judgement over {begin:.4g} to {end:.4g} s with an interval "
                         f"of {interval:.4g} s and a tolerance of {tolerance:.4g} s")
    inside = np.sort(edges[(edges >= begin) & (edges <= end)])
    gaps = np.diff(np.concatenate(([begin], inside, [end])))
    extra = int(np.sum(np.diff(inside) < interval - tolerance))
    long_gaps = gaps[gaps > interval + tolerance]
    missing = int(np.sum(np.ceil((long_gaps - interval - tolerance) / interval)))
    return extra + missing


# the least swing of any tap in the judged window: half the peak-to-peak of
# Q - Q_N, which is VSW for a tap that switches fully
def least_swing(wave, period, settle=SETTLE, judged=JUDGED):
    time = wave["time"]
    inside = (time >= settle * period) & (time <= (settle + judged) * period)
    if np.count_nonzero(inside) < 2:
        raise ChainError("the judged window holds no samples")
    return min(float(np.ptp(wave[q][inside] - wave[q_n][inside])) / 2 for _, q, q_n, _ in TAPS)


# wrong edges of every tap, over the judged window of a run
def judge(wave, period, settle=SETTLE, judged=JUDGED):
    if judged < LEAST_JUDGED:
        raise ChainError(f"{judged} input periods judged, fewer than {LEAST_JUDGED}")
    time = wave["time"]
    begin, end = settle * period, (settle + judged) * period
    if time[-1] < end * (1 - 1e-9):
        raise ChainError(f"the run stops at {time[-1]:.4g} s, before the window's end at {end:.4g} s")
    counts = {}
    for name, q, q_n, ratio in TAPS:
        edges = rising_edges(time, wave[q] - wave[q_n])
        counts[name] = wrong_edges(edges, begin, end, ratio * period, TOLERANCE * period)
    return counts


def read_wave(path):
    try:
        return measure.read_wave(path, NAMES)
    except measure.MeasureError as error:
        raise ChainError(str(error))


def run(setup, log=sys.stderr):
    folder = os.path.join(setup["folder"], "chain")
    spicerun.run_deck(folder, deck(setup))
    period, _ = plan(setup["ibias"])
    wave = read_wave(os.path.join(folder, "wave.txt"))
    counts = judge(wave, period)
    for name, count in counts.items():
        print(f"divchain: {name} tap, {count} wrong edges over {JUDGED} input periods", file=log)
    return counts, least_swing(wave, period)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wrong edges of a three-divider ripple chain")
    parser.add_argument("--fixture", default=FIXTURE, help="stscl_bias netlist of the fixture")
    parser.add_argument("--driver", default=DRIVER, help="stscl_buf netlist of the clock and load")
    args = parser.parse_args(argv)
    try:
        setup = settings(os.environ, args.fixture, args.driver)
        check_ports(setup)
        counts, swing = run(setup)
    except (ChainError, spicerun.RunError) as error:
        print(f"divchain: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name}_wrong = {count}")
    print(f"wrong_edges = {sum(counts.values())}")
    print(f"swing_min = {swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
