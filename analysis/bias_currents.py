#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  bias_currents.py    stscl_bias branch currents over IBIAS, in lock
# ---------------------------------------------------------------------------

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

VSW      = 0.20
CORNERS  = ("tt", "ss")
SUPPLIES = (0.30, 0.40, 0.50)
CURRENTS = ("1n", "100p")
SUFFIX   = {"n": 1e-9, "p": 1e-12}

# branch name, device, model
BRANCHES = (
    ("copy",      "xmbd", "pfet_01v8_lvt"),
    ("vn_tail",   "xant", "pfet_01v8_lvt"),
    ("vn_output", "xanq", "pfet_01v8_lvt"),
    ("vn_diode",  "xanl", "nfet_01v8_lvt"),
    ("vp_tail",   "xapt", "pfet_01v8_lvt"),
    ("vp_output", "xaps", "pfet_01v8_lvt"),
    ("pin_clamp", "xsup", "pfet_01v8"),
    ("kick",      "xsuk", "nfet_01v8_lvt"),
)
VOLTAGES = ("pin_error", "nx_error", "vn", "vp")

DECK = """* stscl_bias branch currents, {corner} {vdd} V, IBIAS {ibias}
.lib {models} {corner}
.temp 25
{cell}
vdd    vdd    0      {vdd}
vref   vref   0      {vref:.6g}
iib    vdd    pin    {ibias}
xbias  pin    vref   vn  vp  vdd  0  stscl_bias
.control
set num_threads = 1
op
{lets}
print {names} > currents.txt
.endc
.end
"""


class CurrentsError(Exception):
    pass


def ibias_value(text):
    if len(text) < 2 or text[-1] not in SUFFIX:
        raise CurrentsError(f"IBIAS {text!r} is not a number of n or p")
    try:
        return float(text[:-1]) * SUFFIX[text[-1]]
    except ValueError:
        raise CurrentsError(f"IBIAS {text!r} is not a number of n or p")


def names():
    return [name for name, _, _ in BRANCHES] + list(VOLTAGES)


def deck(corner, vdd, ibias, cell):
    vref = vdd - VSW
    lets = [f"let {name} = abs(@m.xbias.{device}.msky130_fd_pr__{model}[id])"
            for name, device, model in BRANCHES]
    lets += [f"let pin_error = v(pin) - {vref:.6g}", f"let nx_error = v(xbias.nx) - {vref:.6g}",
             "let vn = v(vn)", "let vp = v(vp)"]
    return DECK.format(corner=corner, vdd=vdd, ibias=ibias, models=spicerun.MODELS, cell=cell,
                       vref=vref, lets="\n".join(lets), names=" ".join(names()))


# currents over IBIAS, voltages in V
def read_point(path, ibias):
    try:
        values = read_printed(path, names())
    except PrintedError as error:
        raise CurrentsError(str(error))
    ratios = {name: values[name] / ibias for name, _, _ in BRANCHES}
    ratios.update({name: values[name] for name in VOLTAGES})
    return ratios


# least and greatest of each figure over the points
def spread(points):
    if not points:
        raise CurrentsError("no point to take the spread of")
    return {name: (min(point[name] for point in points), max(point[name] for point in points))
            for name in points[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="stscl_bias branch currents over IBIAS")
    parser.add_argument("--out", default="build/analysis/bias_currents")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        cell = spicerun.schematic_text()
        keys = [(corner, vdd, ibias) for corner in CORNERS for vdd in SUPPLIES
                for ibias in CURRENTS]
        jobs = [(os.path.join(args.out, f"{corner}_{vdd:g}_{ibias}"), deck(corner, vdd, ibias, cell))
                for corner, vdd, ibias in keys]
        folders = spicerun.run_all(jobs, args.workers)
        points = [read_point(os.path.join(folder, "currents.txt"), ibias_value(ibias))
                  for folder, (_, _, ibias) in zip(folders, keys)]
    except (CurrentsError, spicerun.RunError) as error:
        print(f"bias_currents: {error}", file=sys.stderr)
        return 1
    header = ["corner", "vdd", "ibias"] + names()
    print(" ".join(f"{word:>10}" for word in header))
    for (corner, vdd, ibias), point in zip(keys, points):
        cells = [corner, f"{vdd:g}", ibias] + [f"{point[name]:.4g}" for name in names()]
        print(" ".join(f"{word:>10}" for word in cells))
    for name, (low, high) in spread(points).items():
        print(f"{name} from {low:.4g} to {high:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
