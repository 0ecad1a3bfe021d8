#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  butterfly.py    noise margin of the buffer against itself
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SQRT2   = math.sqrt(2.0)
GRID    = 4001
STEP    = 0.002
REACH   = 1.25
IBIAS   = ("1n", "100p")
FIXTURE = os.path.join("build", "extracted", "stscl_bias.spice")

DECK = """* stscl_buf butterfly noise margin, {corner}
.include {header}
.include {netlist}
.include {fixture}

* supply, reference and IBIAS into the bias fixture
vdd    vdd    0      {vdd:.6g}
vref   vref   0      {vref:.6g}
iib    vdd    ibias  {first}

* differential input about the mid level of the swing
vcm    cm     0      {cm:.6g}
vid    dx     0      0
ea     a      cm     dx  0   0.5
ean    a_n    cm     dx  0  -0.5

xbias  ibias  vref  vn  vp  vdd  0  stscl_bias
xdut   a  a_n  y  y_n  vn  vp  vdd  0  stscl_buf

.control
set num_threads = 1
{sweeps}
.endc
.end
"""

SWEEP = """alter iib dc = {ibias}
dc vid {low:.6f} {high:.6f} {step:.6f}
wrdata {name} v(y_n)-v(y)"""


class ButterflyError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Transfer curves
# ---------------------------------------------------------------------------

# input and inverted output of one DC sweep, as wrdata writes them
def read_sweep(path):
    if not os.path.isfile(path):
        raise ButterflyError(f"no sweep {path}: the ngspice run wrote nothing")
    rows = []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            words = text.split()
            if not words:
                continue
            if len(words) != 2:
                raise ButterflyError(f"{path}:{number}: expected input and output, "
                                     f"found {text.strip()!r}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ButterflyError(f"{path}:{number}: not a number in {text.strip()!r}")
    if len(rows) < 3:
        raise ButterflyError(f"{path}: {len(rows)} points, too few for a transfer curve")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1]


# rotated coordinates, u along the curve and v across it
def rotate(x, y):
    return (x - y) / SQRT2, (x + y) / SQRT2


def checked_curve(x, y, name):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise ButterflyError(f"{name}: input and output must be equal rows of 3 points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ButterflyError(f"{name}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise ButterflyError(f"{name}: the input does not rise")
    if np.any(np.diff(x - y) <= 0):
        raise ButterflyError(f"{name}: the output rises faster than the input, "
                             f"so the curve is not an inverting transfer")
    return x, y


# ---------------------------------------------------------------------------
#  Largest square in each lobe
# ---------------------------------------------------------------------------

# gate 1 as drawn, gate 2 mirrored about y = x; sides of the largest squares
def noise_margin(x1, y1, x2=None, y2=None, points=GRID):
    x1, y1 = checked_curve(x1, y1, "gate 1")
    if x2 is None and y2 is None:
        x2, y2 = x1, y1
    x2, y2 = checked_curve(x2, y2, "gate 2")
    if points < 11:
        raise ButterflyError(f"{points} grid points are too few")

    u1, v1 = rotate(x1, y1)
    u2, v2 = rotate(y2, x2)
    u2, v2 = u2[::-1], v2[::-1]
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise ButterflyError("the two curves do not overlap in rotated coordinates")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    # the lobes part at the crossing nearest the line y = x
    crossings = np.nonzero(np.signbit(gap[:-1]) != np.signbit(gap[1:]))[0]
    if len(crossings):
        middle = crossings[np.argmin(np.abs(grid[crossings]))] + 1
    else:
        middle = int(np.searchsorted(grid, 0.0))
    if middle < 1 or middle > points - 1:
        raise ButterflyError("the curves do not cross the line y = x inside the sweep")

    upper = gap[:middle]
    lower = -gap[middle:]
    if np.argmax(upper) == 0 or np.argmax(lower) == len(lower) - 1:
        raise ButterflyError("a lobe reaches the end of the sweep: widen the input range")
    upper_left  = float(upper.max()) / SQRT2
    lower_right = float(lower.max()) / SQRT2
    return {"upper_left": upper_left, "lower_right": lower_right,
            "nm": min(upper_left, lower_right)}


# noise margin of an ideal-load gate, Ultra-Low-Power Digital Circuit Design, equation 2.3
def ideal_noise_margin(gain, vsw):
    if not gain > 1:
        raise ButterflyError(f"a gain of {gain} has no noise margin")
    root = math.sqrt(1 - 1 / gain)
    return vsw * (root - math.atanh(root) / gain)


# small-signal gain at the middle of the curve
def middle_gain(x, y):
    x, y = checked_curve(x, y, "gate")
    slope = np.gradient(y, x)
    return float(-slope[np.argmin(np.abs(x))])


# ---------------------------------------------------------------------------
#  Bench on the extracted buffer
# ---------------------------------------------------------------------------

def sweep_name(ibias):
    return f"sweep_{ibias}.txt"


def bench_deck(environment, fixture, vsw, currents):
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ButterflyError(f"{error.args[0]} is not set: run as a signoff command bench")
    except ValueError:
        raise ButterflyError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}")
    for path in (header, netlist, fixture):
        if not os.path.isfile(path):
            raise ButterflyError(f"no file {path}")
    if not 0 < vsw < vdd:
        raise ButterflyError(f"VSW of {vsw} V does not fit a supply of {vdd} V")
    sweeps = "\n".join(SWEEP.format(ibias=ibias, low=-REACH * vsw, high=REACH * vsw, step=STEP,
                                    name=sweep_name(ibias)) for ibias in currents)
    return DECK.format(corner=environment.get("SIGNOFF_CORNER", "?"), header=header,
                       netlist=netlist, fixture=os.path.abspath(fixture), vdd=vdd, vref=vdd - vsw,
                       first=currents[0], cm=vdd - vsw / 2, sweeps=sweeps)


def run_bench(environment, fixture, vsw, currents):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise ButterflyError("SIGNOFF_DIR is not set: run as a signoff command bench")
    spicerun.run_deck(folder, bench_deck(environment, fixture, vsw, currents))
    figures = {}
    for ibias in currents:
        x, y = read_sweep(os.path.join(folder, sweep_name(ibias)))
        lobes = noise_margin(x, y)
        figures[f"nm_{ibias}"] = lobes["nm"]
        figures[f"gain_{ibias}"] = middle_gain(x, y)
    figures["nm_min"] = min(figures[f"nm_{ibias}"] for ibias in currents)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise margin of the buffer against itself")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="signoff command bench on the extracted buffer")
    bench.add_argument("--fixture", default=FIXTURE, help="extracted stscl_bias netlist")
    bench.add_argument("--vsw", type=float, default=0.20)
    bench.add_argument("--ibias", nargs="+", default=list(IBIAS))
    curve = commands.add_parser("curve", help="noise margin of a sweep file")
    curve.add_argument("sweep", nargs="+", help="one file, or two for gate 1 against gate 2")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            figures = run_bench(os.environ, args.fixture, args.vsw, args.ibias)
        else:
            curves = [read_sweep(path) for path in args.sweep[:2]]
            figures = noise_margin(*curves[0], *(curves[1] if len(curves) > 1 else (None, None)))
    except (ButterflyError, spicerun.RunError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
