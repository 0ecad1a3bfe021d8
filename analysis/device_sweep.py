#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  device_sweep.py    subthreshold device study across corners and temperatures
# ---------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from bias_startup import WaveError, read_wave  # noqa: E402

BOLTZMANN = 8.617333e-5
PREFIX    = "sky130_fd_pr__"
NFET      = "nfet_01v8"
LVT       = "nfet_01v8_lvt"
PFET      = "pfet_01v8"
SECTIONS  = ("slope", "stack", "window", "length", "cmos")
CORNERS   = ("tt", "ss", "ff")
TEMPS     = (-40, 25, 85)
SUPPLIES  = (0.3, 0.4, 0.5)
IBIAS     = 1e-9
HEADROOM  = 3.5

# Lower gmin: the default 1e-12 S across each junction adds 0.2 pA at 0.2 V,
# beside load floors of 1 to 15 pA and fit windows that start at 1 pA.
GMIN = 1e-15

# slope sweep and weak-inversion window
SLOPE_WIDTHS  = (0.42, 1, 4)
SLOPE_LENGTHS = (0.15, 0.25, 0.5, 1)
VGS_STOP      = 0.5
VGS_STEP      = 0.005
VDS           = 0.2
SQUARE_IT     = 100e-9
WINDOW_TOP    = 1e-2
WINDOW_FLOOR  = 1e-12
FIT_POINTS    = 20

# stack, load window, length and CMOS devices
STACK_SIZES   = ((4, 0.5), (8, 0.5), (8, 0.5))
STACK_WIDTHS  = (2, 4, 8, 12, 16, 24, 32)
STACK_LENGTHS = (0.5, 1)
LOAD_WIDTHS   = (1, 2, 5, 10)
LOAD_LENGTHS  = (0.15, 0.18, 0.25, 0.35)
LOAD_CURRENTS = (0.1e-9, 1e-9)
GATES         = ("vdd", "high", "low", "zero")
JUNCTIONS     = ("none", "layout")
SD_LENGTH     = 0.285
LENGTHS       = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1)
LENGTH_VGS    = 0.3
CMOS_LENGTHS  = (0.15, 0.25, 0.35, 0.5)
CMOS_POINTS   = (("ss", 0.3, 25), ("tt", 0.4, 25))

DECK = """* device sweep, {corner}, {temp} C
.lib {models} {corner}
.temp {temp}
.option gmin = {gmin}
vg     g     0    0
vsp    sp    0    {vgs_stop}
egp    gp    sp   g    0  -1
vdd    vdd   0    {vdd}
vhigh  high  vdd  {minus_four_ut}
vlow   low   0    {four_ut}
{devices}
.control
set num_threads = 1
{analyses}
.endc
.end
"""


class SweepError(Exception):
    pass


def device(name):
    return PREFIX + name


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15)


# ---------------------------------------------------------------------------
#  measures
# ---------------------------------------------------------------------------

# ln(ID) = ln(I0) + VGS / (n UT), least squares over the points given
def slope_fit(vgs, current, ut):
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise SweepError(f"a slope fit needs at least 3 points, not {vgs.size}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))) or ut <= 0:
        raise SweepError("slope fit on non-finite values or a non-positive UT")
    if np.any(current <= 0):
        raise SweepError("slope fit on a current that is not positive")
    if np.ptp(vgs) == 0:
        raise SweepError("slope fit over a single VGS")
    slope, intercept = np.polyfit(vgs, np.log(current), 1)
    if slope <= 0:
        raise SweepError("current does not rise with VGS")
    return 1 / (slope * ut), math.exp(intercept)


# Points from WINDOW_FLOOR up to WINDOW_TOP of the threshold current. The
# floor is absolute because every device's drain leaks about 0.01 pA with its
# channel off, at any width and temperature.
def weak_window(current, squares):
    current = np.asarray(current, float)
    inside = (current >= WINDOW_FLOOR) & (current <= WINDOW_TOP * SQUARE_IT * squares)
    index = np.nonzero(inside)[0]
    if np.any(np.diff(index) != 1):
        raise SweepError("the weak-inversion window is not one run of points")
    return index


def fits(current, first, second):
    if not all(math.isfinite(value) for value in (current, first, second)):
        raise SweepError("window test on a non-finite current")
    return min(first, second) <= current <= max(first, second)


def meets_headroom(current, ibias=IBIAS):
    if not math.isfinite(current):
        raise SweepError("headroom test on a non-finite current")
    return current >= HEADROOM * ibias


# least stack and tail width whose current meets the headroom rule
def least_width(rows, ibias=IBIAS):
    passing = [width for width, current in rows if meets_headroom(current, ibias)]
    return min(passing) if passing else None


# temperatures at which every point fits, and their least and greatest
def temperature_range(points):
    temps = sorted({temp for temp, _ in points})
    good = [temp for temp in temps if all(ok for t, ok in points if t == temp)]
    if not good:
        return good, None
    return good, (good[0], good[-1])


# ---------------------------------------------------------------------------
#  result files
# ---------------------------------------------------------------------------

def read_sweep(path, columns, grid):
    try:
        sweep, values = read_wave(path, columns)
    except WaveError as error:
        raise SweepError(str(error))
    if len(sweep) != len(grid) or not np.allclose(sweep, grid, atol=1e-6):
        raise SweepError(f"{path}: swept values {sweep.tolist()} are not the expected grid")
    return np.array(values)


def vgs_grid():
    return np.round(np.arange(0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)


# ---------------------------------------------------------------------------
#  devices of each section and their netlist lines
# ---------------------------------------------------------------------------

def slope_devices():
    entries = []
    for kind in (NFET, LVT, PFET):
        for width, length in itertools.product(SLOPE_WIDTHS, SLOPE_LENGTHS):
            entries.append((kind, width, length))
    return entries


def vgs_lines(prefix, entries):
    lines = []
    for k, (kind, width, length) in enumerate(entries):
        name = f"{prefix}{k}"
        if kind == PFET:
            lines.append(f"x{name}  d{name}  gp  sp  sp  {device(kind)}  W={width:g} L={length:g}")
            lines.append(f"v{name}  sp  d{name}  {VDS}")
        else:
            lines.append(f"x{name}  d{name}  g  0  0  {device(kind)}  W={width:g} L={length:g}")
            lines.append(f"v{name}  d{name}  0  {VDS}")
    return lines


# The candidates, then stack and tail widened under the first candidate's
# pair, then the first release's strip family (one pair finger, two each
# for stack and tail, one length).
def stack_candidates(candidates):
    entries = [("candidate",) + tuple(sizes) for sizes in candidates]
    pair = candidates[0][0]
    for length, width in itertools.product(STACK_LENGTHS, STACK_WIDTHS):
        entries.append(("stack and tail", pair, (width, length), (width, length)))
    for length, width in itertools.product(STACK_LENGTHS, STACK_WIDTHS):
        entries.append(("strip", (width / 2, length), (width, length), (width, length)))
    return entries


def stack_lines(entries, vsw):
    lines = []
    for k, (_, pair, stack, tail) in enumerate(entries):
        model = device(LVT)
        lines.append(f"xs{k}p  t{k}   vdd  s{k}a  0  {model}  W={pair[0]:g} L={pair[1]:g}")
        lines.append(f"xs{k}s  s{k}a  vdd  s{k}b  0  {model}  W={stack[0]:g} L={stack[1]:g}")
        lines.append(f"xs{k}t  s{k}b  vdd  0     0  {model}  W={tail[0]:g} L={tail[1]:g}")
        lines.append(f"vs{k}   vdd   t{k}  {vsw}")
    return lines


def load_sizes():
    return [(junction, width, length) for junction in JUNCTIONS
            for width, length in itertools.product(LOAD_WIDTHS, LOAD_LENGTHS)]


def load_devices():
    return [size + (gate,) for size in load_sizes() for gate in GATES]


# Each load twice, with no junction areas as in the CDL, and with the areas
# that extraction gives the drawn load (SD_LENGTH of diffusion either side).
# Without areas the source junction carries a current that is the same for
# every size and corner and grows as the temperature falls.
def load_lines(entries, vsw):
    gate_node = {"vdd": "vdd", "high": "high", "low": "low", "zero": "0"}
    lines = []
    for k, (junction, width, length, gate) in enumerate(entries):
        areas = ""
        if junction == "layout":
            area, perimeter = SD_LENGTH * width, 2 * (width + SD_LENGTH)
            areas = f" as={area:g} ad={area:g} ps={perimeter:g} pd={perimeter:g}"
        lines.append(f"xw{k}  dw{k}  {gate_node[gate]}  vdd  bw{k}  {device(PFET)}  "
                     f"W={width:g} L={length:g}{areas}")
        lines.append(f"vw{k}  vdd  dw{k}  {vsw}")
        lines.append(f"vb{k}  bw{k}  dw{k}  0")
    return lines


def cmos_devices():
    return [(kind, length) for kind in (LVT, PFET) for length in CMOS_LENGTHS]


def cmos_lines(entries):
    lines = []
    for k, (kind, length) in enumerate(entries):
        if kind == PFET:
            lines.append(f"xc{k}  dc{k}  0  vdd  vdd  {device(kind)}  W=1 L={length:g}")
            lines.append(f"vc{k}  dc{k}  0  0")
        else:
            lines.append(f"xc{k}  dc{k}  vdd  0  0  {device(kind)}  W=1 L={length:g}")
            lines.append(f"vc{k}  vdd  dc{k}  0")
    return lines


# ---------------------------------------------------------------------------
#  one deck per corner and temperature
# ---------------------------------------------------------------------------

# ngspice reads a source's current positive from its + node through it
def readings(prefix, count, sign):
    return [(f"i(v{prefix}{k})", sign) for k in range(count)]


# every section's devices, the currents it reads with their signs, its sweep
def plan(sections, candidates, vsw):
    parts = {}
    if "slope" in sections:
        entries = slope_devices()
        parts["slope"] = (entries, vgs_lines("m", entries), readings("m", len(entries), -1), "vg")
    if "length" in sections:
        entries = [(LVT, 1, length) for length in LENGTHS]
        parts["length"] = (entries, vgs_lines("r", entries), readings("r", len(entries), -1), "vg")
    if "stack" in sections:
        entries = stack_candidates(candidates)
        parts["stack"] = (entries, stack_lines(entries, vsw), readings("s", len(entries), 1), "vdd")
    if "window" in sections:
        entries = load_devices()
        vectors = readings("w", len(entries), -1) + readings("b", len(entries), 1)
        parts["window"] = (entries, load_lines(entries, vsw), vectors, "vdd")
    if "cmos" in sections:
        entries = cmos_devices()
        parts["cmos"] = (entries, cmos_lines(entries), readings("c", len(entries), 1), "vdd")
    return parts


def deck(corner, temp, parts):
    four_ut = 4 * thermal_voltage(temp)
    devices, analyses = [], []
    for name, (_, lines, _, _) in parts.items():
        devices += [f"* {name}"] + lines + [""]
    for sweep, command in (("vg", f"dc vg 0 {VGS_STOP} {VGS_STEP}"),
                           ("vdd", f"dc vdd {SUPPLIES[0]} {SUPPLIES[-1]} 0.1")):
        names = [name for name in parts if parts[name][3] == sweep]
        if not names:
            continue
        analyses.append(command)
        for name in names:
            vectors = " ".join(vector for vector, _ in parts[name][2])
            analyses.append(f"wrdata {name}.txt {vectors}")
    return DECK.format(corner=corner, temp=temp, models=spicerun.MODELS, gmin=GMIN,
                       vgs_stop=VGS_STOP, vdd=SUPPLIES[0], minus_four_ut=f"{-four_ut:.6f}",
                       four_ut=f"{four_ut:.6f}", devices="\n".join(devices),
                       analyses="\n".join(analyses))


def read_results(folder, parts):
    results = {}
    for name, (_, _, vectors, sweep) in parts.items():
        grid = vgs_grid() if sweep == "vg" else np.array(SUPPLIES)
        signs = np.array([sign for _, sign in vectors], float)[:, None]
        values = signs * read_sweep(os.path.join(folder, f"{name}.txt"), len(vectors), grid)
        if sweep == "vdd" and np.any(values <= 0):
            raise SweepError(f"{folder}: a {name} current is not positive")
        results[name] = values
    return results


def folder_name(corner, temp):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}"


# ---------------------------------------------------------------------------
#  sections
# ---------------------------------------------------------------------------

def slope_rows(runs, parts):
    rows = []
    grid = vgs_grid()
    entries = parts["slope"][0]
    for (corner, temp), results in runs.items():
        ut = thermal_voltage(temp)
        for (kind, width, length), current in zip(entries, results["slope"]):
            row = {"device": kind, "w": width, "l": length, "corner": corner, "temp": temp,
                   "ut": ut, "n": "", "i0": "", "i0_square": "", "vgs_low": "", "vgs_high": "",
                   "n_lower_half": "", "n_upper_half": "", "points": 0,
                   "id_0v3": current[round(0.3 / VGS_STEP)], "id_0v5": current[-1], "note": ""}
            index = weak_window(current, width / length)
            if index.size:
                row.update(vgs_low=grid[index[0]], vgs_high=grid[index[-1]], points=index.size)
            if index.size < FIT_POINTS:
                row["note"] = f"no fit: {index.size} points in the window, {FIT_POINTS} needed"
            else:
                n, i0 = slope_fit(grid[index], current[index], ut)
                half = index.size // 2
                lower, _ = slope_fit(grid[index[:half]], current[index[:half]], ut)
                upper, _ = slope_fit(grid[index[half:]], current[index[half:]], ut)
                row.update(n=n, i0=i0, i0_square=i0 * length / width, n_lower_half=lower,
                           n_upper_half=upper)
            rows.append(row)
    return rows


def sweep_rows(runs, parts):
    grid = vgs_grid()
    return [{"device": kind, "w": width, "l": length, "corner": corner, "temp": temp, "vgs": vgs,
             "id": current}
            for (corner, temp), results in runs.items()
            for (kind, width, length), currents in zip(parts["slope"][0], results["slope"])
            for vgs, current in zip(grid, currents)]


def print_slope(rows, corners, temps):
    columns = [(c, t) for c in corners for t in temps]
    print(f"\nslope factor n, fit from {WINDOW_FLOOR * 1e12:g} pA to {WINDOW_TOP:g} of "
          f"{SQUARE_IT * 1e9:g} nA W/L at VDS {VDS} V (- where fewer than {FIT_POINTS} points lie there)")
    print("device          W/um  L/um  " + "  ".join(f"{c}{t:>4d}" for c, t in columns)
          + "   I0 L/W tt 25 C")
    table = {(r["device"], r["w"], r["l"], r["corner"], r["temp"]): r for r in rows}
    for kind, width, length in slope_devices():
        cells = [table[(kind, width, length, c, t)]["n"] for c, t in columns]
        typical = table.get((kind, width, length, "tt", 25))
        square = "-" if not typical or typical["n"] == "" else f"{typical['i0_square']:.3g} A"
        print(f"{kind:14s}  {width:4g}  {length:4g}  "
              + "  ".join("     -" if n == "" else f"{n:6.3f}" for n in cells) + f"   {square:>10s}")


def stack_rows(runs, parts):
    rows = []
    entries = parts["stack"][0]
    for (corner, temp), results in runs.items():
        for (family, pair, stack, tail), currents in zip(entries, results["stack"]):
            for vdd, current in zip(SUPPLIES, currents):
                rows.append({"corner": corner, "temp": temp, "vdd": vdd, "family": family,
                             "pair": f"{pair[0]:g}/{pair[1]:g}",
                             "stack": f"{stack[0]:g}/{stack[1]:g}",
                             "tail": f"{tail[0]:g}/{tail[1]:g}",
                             "current": current, "ratio": current / IBIAS,
                             "headroom": meets_headroom(current)})
    return rows


def print_stack(rows, candidates, corners, temps):
    for pair, stack, tail in candidates:
        sizes = (f"{pair[0]:g}/{pair[1]:g}", f"{stack[0]:g}/{stack[1]:g}", f"{tail[0]:g}/{tail[1]:g}")
        print(f"\nstack current / nA (= ratio to 1 nA), pair {sizes[0]}, stack {sizes[1]}, "
              f"tail {sizes[2]}, lvt, top at VDD - VSW")
        print("corner  temp/C  " + "  ".join(f"{v:.1f} V" for v in SUPPLIES))
        for corner, temp in itertools.product(corners, temps):
            picked = {r["vdd"]: r["ratio"] for r in rows if r["corner"] == corner and r["temp"] == temp
                      and r["family"] == "candidate" and (r["pair"], r["stack"], r["tail"]) == sizes}
            print(f"{corner:6s}  {temp:6d}  " + "  ".join(f"{picked[v]:6.2f}" for v in SUPPLIES))
    point = [r for r in rows if (r["corner"], r["vdd"], r["temp"]) == ("ss", 0.3, 25)]
    if not point:
        return
    pair = f"{candidates[0][0][0]:g}/{candidates[0][0][1]:g}"
    print(f"\nstack current / nA at ss, 0.3 V, 25 C against stack and tail W (limit {HEADROOM} nA)")
    print("family                    L/um  " + "  ".join(f"{w:>5g}" for w in STACK_WIDTHS) + "  least W")
    for family, label in (("stack and tail", f"stack and tail, pair {pair}"),
                          ("strip", "strip, pair W/2")):
        for length in STACK_LENGTHS:
            widths = [(float(r["stack"].split("/")[0]), r["current"]) for r in point
                      if r["family"] == family and float(r["stack"].split("/")[1]) == length]
            least = least_width(widths)
            print(f"{label:24s}  {length:4g}  " + "  ".join(f"{c * 1e9:5.2f}" for _, c in widths)
                  + f"  {'none' if least is None else f'{least:g}'}")


def window_rows(runs, parts):
    rows = []
    entries = parts["window"][0]
    for (corner, temp), results in runs.items():
        total = dict(zip(entries, results["window"][:len(entries)]))
        bulk = dict(zip(entries, results["window"][len(entries):]))
        for size in load_sizes():
            for v, vdd in enumerate(SUPPLIES):
                at = {gate: total[size + (gate,)][v] for gate in GATES}
                row = {"junction": size[0], "w": size[1], "l": size[2], "corner": corner,
                       "temp": temp, "vdd": vdd, "iss_min": at["vdd"], "i_vdd_4ut": at["high"],
                       "i_4ut": at["low"], "iss_max": at["zero"],
                       "bulk_at_vdd": bulk[size + ("vdd",)][v],
                       "bulk_at_zero": bulk[size + ("zero",)][v]}
                for target in LOAD_CURRENTS:
                    tag = f"{target * 1e9:g}n"
                    row[f"fit_{tag}"] = fits(target, at["vdd"], at["zero"])
                    row[f"fit4ut_{tag}"] = fits(target, at["high"], at["low"])
                rows.append(row)
    return rows


def window_ranges(rows, corners=None):
    ranges = []
    for junction, width, length in load_sizes():
        picked = [r for r in rows if (r["junction"], r["w"], r["l"]) == (junction, width, length)
                  and (corners is None or r["corner"] in corners)]
        for kind in ("fit", "fit4ut"):
            points = [(r["temp"], all(r[f"{kind}_{t * 1e9:g}n"] for t in LOAD_CURRENTS))
                      for r in picked]
            good, span = temperature_range(points)
            ranges.append({"junction": junction, "w": width, "l": length,
                           "window": "rails" if kind == "fit" else "4 UT",
                           "corners": " ".join(corners or sorted({r["corner"] for r in picked})),
                           "temps": " ".join(f"{t:g}" for t in good) or "none",
                           "least": "" if span is None else span[0],
                           "greatest": "" if span is None else span[1]})
    return ranges


def print_window(rows, ranges, temps):
    sets = list(dict.fromkeys(r["corners"] for r in ranges))
    print("\nload window over every corner and supply run: largest ISS_min and least ISS_max / nA, "
          "and the temperatures / C at which 0.1 nA and 1 nA both fit")
    print("junction  load W/L  " + "  ".join(f"{t:>4d} C min      max" for t in temps)
          + "".join(f"  {corners + ': rails':>18s}  {'4 UT':>10s}" for corners in sets))
    for size in load_sizes():
        picked = [r for r in rows if (r["junction"], r["w"], r["l"]) == size]
        cells = []
        for temp in temps:
            at = [r for r in picked if r["temp"] == temp]
            cells.append(f"{max(r['iss_min'] for r in at) * 1e9:8.3g} "
                         f"{min(r['iss_max'] for r in at) * 1e9:8.3g}")
        found = {(r["corners"], r["window"]): r["temps"] for r in ranges
                 if (r["junction"], r["w"], r["l"]) == size}
        print(f"{size[0]:8s}  {size[1]:4g}/{size[2]:<4g}  " + "  ".join(cells)
              + "".join(f"  {found[(c, 'rails')]:>18s}  {found[(c, '4 UT')]:>10s}" for c in sets))


def length_rows(runs):
    rows = []
    column = round(LENGTH_VGS / VGS_STEP)
    for (corner, temp), results in runs.items():
        currents = results["length"][:, column]
        for length, current in zip(LENGTHS, currents):
            rows.append({"corner": corner, "temp": temp, "l": length, "id": current,
                         "ratio": current / currents[0]})
    return rows


def print_length(rows):
    print(f"\nnfet_01v8_lvt W 1 um, VGS {LENGTH_VGS} V, VDS {VDS} V: ID / nA and ratio to L 0.15 um")
    for corner, temp in sorted({(r["corner"], r["temp"]) for r in rows}):
        at = [r for r in rows if (r["corner"], r["temp"]) == (corner, temp)]
        print(f"{corner} {temp:>3d} C  " + "  ".join(f"L {r['l']:g}: {r['id'] * 1e9:.3g} ({r['ratio']:.2f})"
                                                for r in at))


def cmos_rows(runs, parts):
    rows = []
    entries = parts["cmos"][0]
    for (corner, temp), results in runs.items():
        for (kind, length), currents in zip(entries, results["cmos"]):
            for vdd, current in zip(SUPPLIES, currents):
                rows.append({"corner": corner, "temp": temp, "vdd": vdd, "device": kind,
                             "w": 1, "l": length, "current": current})
    return rows


# pfet to nfet width ratio for equal on-currents, at every pair of lengths
def width_ratios(rows, corner, vdd, temp):
    at = {(r["device"], r["l"]): r["current"] for r in rows
          if (r["corner"], r["vdd"], r["temp"]) == (corner, vdd, temp)}
    return {(ln, lp): at[(LVT, ln)] / at[(PFET, lp)] for ln in CMOS_LENGTHS for lp in CMOS_LENGTHS}


def print_cmos(rows):
    for corner, vdd, temp in CMOS_POINTS:
        if not any((r["corner"], r["vdd"], r["temp"]) == (corner, vdd, temp) for r in rows):
            continue
        at = {(r["device"], r["l"]): r["current"] for r in rows
              if (r["corner"], r["vdd"], r["temp"]) == (corner, vdd, temp)}
        print(f"\nCMOS devices W 1 um at {corner}, {vdd} V, {temp} C: on-current / nA")
        for kind in (LVT, PFET):
            print(f"{kind:14s}  " + "  ".join(f"L {l:g}: {at[(kind, l)] * 1e9:8.3f}" for l in CMOS_LENGTHS))
        ratios = width_ratios(rows, corner, vdd, temp)
        print("W pfet / W nfet for equal currents (rows nfet L, columns pfet L "
              + " ".join(f"{l:g}" for l in CMOS_LENGTHS) + ")")
        for ln in CMOS_LENGTHS:
            print(f"nfet L {ln:<5g} " + "  ".join(f"{ratios[(ln, lp)]:7.3f}" for lp in CMOS_LENGTHS))


def write_csv(path, rows):
    if not rows:
        raise SweepError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def size_pair(text):
    try:
        width, length = (float(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"size {text!r} is not W/L in um")
    return width, length


# ---------------------------------------------------------------------------
#  main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="subthreshold device study of the STSCL cells")
    parser.add_argument("--section", nargs="+", choices=SECTIONS, default=list(SECTIONS))
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--temp", nargs="+", type=int, default=list(TEMPS))
    parser.add_argument("--candidate", nargs=3, type=size_pair, action="append",
                        metavar=("PAIR", "STACK", "TAIL"))
    parser.add_argument("--vsw", type=float, default=0.2)
    parser.add_argument("--out", default="build/analysis/device_sweep")
    parser.add_argument("--workers", type=int, default=spicerun.default_workers())
    args = parser.parse_args(argv)
    candidates = args.candidate or [STACK_SIZES]

    parts = plan(args.section, candidates, args.vsw)
    points = list(itertools.product(args.corner, args.temp))
    jobs = [(os.path.join(args.out, folder_name(corner, temp)), deck(corner, temp, parts))
            for corner, temp in points]
    try:
        folders = spicerun.run_all(jobs, args.workers)
        runs = {point: read_results(folder, parts) for point, folder in zip(points, folders)}
        tables = {}
        if "slope" in parts:
            tables["slope"] = slope_rows(runs, parts)
            tables["slope_sweep"] = sweep_rows(runs, parts)
        if "stack" in parts:
            tables["stack"] = stack_rows(runs, parts)
        if "window" in parts:
            tables["window"] = window_rows(runs, parts)
            tables["window_range"] = window_ranges(tables["window"])
            if {"tt", "ss"} <= set(args.corner) and len(args.corner) > 2:
                tables["window_range"] += window_ranges(tables["window"], ["ss", "tt"])
        if "length" in parts:
            tables["length"] = length_rows(runs)
        if "cmos" in parts:
            tables["cmos"] = cmos_rows(runs, parts)
        for name, rows in tables.items():
            write_csv(os.path.join(args.out, f"{name}.csv"), rows)
    except (spicerun.RunError, SweepError) as error:
        print(f"device_sweep: {error}", file=sys.stderr)
        return 1

    print(f"device sweep: corners {' '.join(args.corner)}, temperatures "
          f"{' '.join(str(t) for t in args.temp)} C, no mismatch, VSW {args.vsw} V, "
          f"CSV files in {args.out}")
    if "slope" in tables:
        print_slope(tables["slope"], args.corner, args.temp)
    if "stack" in tables:
        print_stack(tables["stack"], candidates, args.corner, args.temp)
    if "window" in tables:
        print_window(tables["window"], tables["window_range"], args.temp)
    if "length" in tables:
        print_length(tables["length"])
    if "cmos" in tables:
        print_cmos(tables["cmos"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
