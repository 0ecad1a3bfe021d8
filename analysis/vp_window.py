#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  vp_window.py    VP distance from the rails against load width
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

UT     = 0.02569
POINTS = [("ss", 0.30, "1n"), ("ss", 0.30, "100p"), ("tt", 0.40, "1n"),
          ("tt", 0.40, "100p"), ("tt", 0.50, "1n"), ("tt", 0.50, "100p")]
LOADS  = re.compile(r"^(XM(?:LA|LB|PL)\s.*\sW=)(\S+)", re.MULTILINE)
VALUE  = re.compile(r"^\s*(vp|nx)\s*=\s*(\S+)\s*$")

DECK = """* VP window, load W {width} um, {corner} {vdd} V {ibias} A
.lib {models} {corner}
.temp 25
{cells}
.param vdd = {vdd}
.param vsw = {vsw}
vdd    vdd    0  {{vdd}}
vref   vref   0  {{vdd - vsw}}
iib    vdd    ibias  {ibias}
vina   in_a   0  {{vdd}}
vinan  in_an  0  {{vdd - vsw}}
{array}
.control
set num_threads = 1
op
let vp = v(vp)
let nx = v(xbias.nx)
print vp nx > window.txt
.endc
.end
"""
PORTS = {"IBIAS": "ibias", "VREF": "vref", "A": "in_a", "A_N": "in_an", "Y": "out_y",
         "Y_N": "out_y_n", "VDD": "vdd", "VSS": "0"}


class WindowError(Exception):
    pass


def read_window(path):
    if not os.path.isfile(path):
        raise WindowError(f"no result {path}")
    values = {}
    for number, line in enumerate(open(path), 1):
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise WindowError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise WindowError(f"{path}:{number}: not a number: {match.group(2)!r}")
    if set(values) != {"vp", "nx"}:
        raise WindowError(f"{path}: expected vp and nx, found {', '.join(sorted(values)) or 'nothing'}")
    return values


# VP's distance from the nearer rail
def rail_margin(vp, vdd):
    if vdd <= 0:
        raise WindowError(f"supply {vdd} V is not positive")
    return min(vp, vdd - vp)


# widths whose nearest approach to a rail, over every point, meets the limit
def widths_in_window(margins, limit):
    worst = {}
    for width, margin in margins:
        worst[width] = min(worst.get(width, margin), margin)
    return [width for width in worst if worst[width] >= limit]


def with_load_width(text, width):
    if len(LOADS.findall(text)) != 3:
        raise WindowError("expected three load devices (XMLA, XMLB, XMPL) in the schematics")
    return LOADS.sub(lambda match: match.group(1) + f"{width:g}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="VP distance from the rails against load width")
    parser.add_argument("--width", nargs="+", type=float, default=[2, 3, 5, 8, 12, 20])
    parser.add_argument("--vsw", type=float, default=0.2)
    parser.add_argument("--limit", type=float, default=4 * UT)
    parser.add_argument("--out", default="build/analysis/vp_window")
    parser.add_argument("--workers", type=int, default=spicerun.default_workers())
    args = parser.parse_args(argv)
    jobs, keys = [], []
    try:
        base = spicerun.schematic_text()
        array = spicerun.top_level("stscl_dly4", PORTS)
        for width in args.width:
            cells = with_load_width(base, width)
            for corner, vdd, ibias in POINTS:
                deck = DECK.format(width=width, corner=corner, vdd=vdd, ibias=ibias, vsw=args.vsw,
                                   models=spicerun.MODELS, cells=cells, array=array)
                jobs.append((os.path.join(args.out, f"w{width:g}_{corner}_{vdd}_{ibias}"), deck))
                keys.append((width, corner, vdd, ibias))
        folders = spicerun.run_all(jobs, args.workers)
        results = [read_window(os.path.join(folder, "window.txt")) for folder in folders]
    except (spicerun.RunError, WindowError) as error:
        print(f"vp_window: {error}", file=sys.stderr)
        return 1
    print(f"load W/um  corner  vdd/V  ibias  VP/V   margin/mV  swing error/mV  (limit {args.limit * 1e3:.0f} mV)")
    margins = []
    for (width, corner, vdd, ibias), values in zip(keys, results):
        margin = rail_margin(values["vp"], vdd)
        error = (vdd - values["nx"]) - args.vsw
        margins.append((width, margin))
        print(f"{width:9g}  {corner:6s}  {vdd:5.2f}  {ibias:5s}  {values['vp']:.3f}  {margin * 1e3:9.0f}"
              f"  {error * 1e3:15.1f}")
    fits = widths_in_window(margins, args.limit)
    print("widths meeting the window at every point: " + (" ".join(f"{w:g}" for w in fits) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
