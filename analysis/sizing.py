#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  sizing.py    least-area buffer and replica sizes under the rules
# ---------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

# ---------------------------------------------------------------------------
#  strip and slice dimensions, um
# ---------------------------------------------------------------------------

DIFFUSION_END = 0.285
GATE_SPACE    = 0.28
SIDE_KEEPOUT  = 1.0
OUTPUT_VIA    = 0.8
SITE          = 0.46
HEIGHT        = 13.6

# ---------------------------------------------------------------------------
#  candidates, conditions and limits
# ---------------------------------------------------------------------------

FINGERS       = (2, 3, 4)
STACK_FINGERS = (1, 3, 5)
TAIL_FINGERS  = (1, 3, 5)
LENGTHS       = (0.5, 0.6, 0.75, 1.0)
LOAD_WIDTHS   = (4, 5)
LOAD_LENGTH   = 0.15

BOLTZMANN     = 8.617333e-5
TEMP          = 25
UT            = BOLTZMANN * (TEMP + 273.15)
VSW           = 0.20
IBIAS         = 1e-9
HEADROOM      = 3.5
UT_MARGIN     = 4
SETTLE        = 3.8e-6
FREQUENCY     = 1e6
CAPACITIVE    = 2
SLOW          = ("ss", 0.30, "1n")
WINDOW_POINTS = [(corner, vdd, ibias) for corner in ("tt", "ss") for vdd in (0.30, 0.40, 0.50)
                 for ibias in ("100p", "1n")]
BINDING       = ("headroom_current", "headroom_vn")
COEFFICIENTS  = ("cn", "cb", "cp", "n", "k_os")

# Candidates whose stack currents differ by less than this share count as
# tied, so that solver noise between two decks of the same stack (candidates
# that differ in load width only) does not decide the pick. The pick then
# goes by the noise-margin margin, or by the listed order.
TIE = 1e-6

LVT   = "sky130_fd_pr__nfet_01v8_lvt"
TAIL  = "@m.xb1.xmtl.msky130_fd_pr__nfet_01v8_lvt[id]"
PORTS = {"IBIAS": "ibias", "VREF": "vref", "A": "in_a", "A_N": "in_an", "Y": "out_y",
         "Y_N": "out_y_n", "VDD": "vdd", "VSS": "0"}

# devices of each role, in the bias replicas and in the buffer
REPLICA = {"pair": ("XMNP", "XMPP"), "stack": ("XMNS", "XMPS"), "tail": ("XMNT", "XMPT"),
           "load": ("XMPL",)}
BUFFER  = {"pair": ("XMPA", "XMPB"), "stack": ("XMST",), "tail": ("XMTL",),
           "load": ("XMLA", "XMLB")}

# ---------------------------------------------------------------------------
#  decks
# ---------------------------------------------------------------------------

SUPPLY = """.param vdd = {vdd}
.param vsw = {vsw}
.param state = 1
vdd    vdd    0      {{vdd}}
vref   vref   0      {{vdd - vsw}}
iib    vdd    ibias  {ibias}
vina   in_a   0      {{vdd - vsw * (1 - state)}}
vinan  in_an  0      {{vdd - vsw * state}}
{array}"""

DECK_HEADROOM = """* sizing {label}, lone stack and VN, {corner} {vdd} V {ibias}A
.lib {models} {corner}
.temp {temp}
{cells}
{supply}

* lone stack, gates at VDD, top at VDD - VSW
xsp    stack_top  vdd  stack_a  0  {lvt}  W={pair:g} L={length:g}
xss    stack_a    vdd  stack_b  0  {lvt}  W={stack:g} L={length:g}
xst    stack_b    vdd  0        0  {lvt}  W={tail:g} L={length:g}
vstack vdd        stack_top  {{vsw}}

.control
set num_threads = 1
op
let stack_current = i(vstack)
let vn = v(vn)
print stack_current vn > headroom.txt
.endc
.end
"""

DECK_WINDOW = """* sizing {label}, VP window, {corner} {vdd} V {ibias}A
.lib {models} {corner}
.temp {temp}
{cells}
{supply}

.control
set num_threads = 1
op
let vp = v(vp)
print vp > window.txt
.endc
.end
"""

DECK_SETTLING = """* sizing {label}, drive {drive}, capacitance of N1, {corner} {vdd} V {ibias}A
.lib {models} {corner}
.temp {temp}
{cells}
{supply}

* 1 A of small-signal current into N1, none at DC
iac    0      N1     dc 0 ac 1

.control
set num_threads = 1
foreach level 1 0
    alterparam state = $level
    reset
    op
    let iss   = {tail_current}
    let swing = v(n1) - v(n1_n)
    print iss swing > op_{{$level}}.txt
    ac lin 1 {frequency:g} {frequency:g}
    let cl = imag(1 / v(n1)) / (2 * pi * {frequency:g})
    let gl = real(1 / v(n1))
    print cl gl > ac_{{$level}}.txt
end
.endc
.end
"""


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Sizing:
    finger: float
    stack_fingers: int
    tail_fingers: int
    length: float
    load_width: float

    @property
    def pair_width(self):
        return self.finger

    @property
    def stack_width(self):
        return 2 * self.stack_fingers * self.finger

    @property
    def tail_width(self):
        return 2 * self.tail_fingers * self.finger

    @property
    def gates(self):
        return 2 * (1 + self.stack_fingers + self.tail_fingers)

    @property
    def label(self):
        return (f"f{self.finger:g}_k{self.stack_fingers}_m{self.tail_fingers}"
                f"_l{self.length:g}_w{self.load_width:g}")


FIRST = Sizing(finger=4, stack_fingers=1, tail_fingers=1, length=0.5, load_width=5)


@dataclass(frozen=True)
class Verdict:
    value: float
    limit: float
    passed: bool
    note: str = ""


@dataclass
class Row:
    sizing: Sizing
    rules: dict = field(default_factory=dict)


def finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name}: value {value!r} is not a finite number")


# ---------------------------------------------------------------------------
#  area
# ---------------------------------------------------------------------------

def strip_length(gates, length):
    if gates < 1 or length <= 0:
        raise SizingError(f"a strip needs gates and a length, not {gates} gates of {length} um")
    return 2 * DIFFUSION_END + gates * length + (gates - 1) * GATE_SPACE


# Round up to whole sites. The small allowance keeps a width that is an exact
# multiple of the site from gaining a site through floating-point error.
def sites(width):
    return math.ceil(width / SITE - 1e-9)


def footprint(sizing):
    strip = strip_length(sizing.gates, sizing.length)
    count = sites(strip + SIDE_KEEPOUT + OUTPUT_VIA)
    return {"gates": sizing.gates, "strip": strip, "sites": count, "width": count * SITE,
            "area": count * SITE * HEIGHT}


# ---------------------------------------------------------------------------
#  schematic sizes
# ---------------------------------------------------------------------------

# The drive-2 gate doubles its pair, tail and loads and keeps its stack
# device. The replicas keep the drive-1 sizes, because they set VN and VP for
# every gate on the tracks.
def device_sizes(sizing, drive=1):
    if drive not in (1, 2):
        raise SizingError(f"drive {drive} is not 1 or 2")
    role = {"pair": (sizing.pair_width, sizing.length),
            "stack": (sizing.stack_width, sizing.length),
            "tail": (sizing.tail_width, sizing.length),
            "load": (sizing.load_width, LOAD_LENGTH)}
    scale = {"pair": drive, "stack": 1, "tail": drive, "load": drive}
    sizes = {}
    for name, (width, length) in role.items():
        for device in REPLICA[name]:
            sizes[device] = (width, length)
        for device in BUFFER[name]:
            sizes[device] = (width * scale[name], length)
    return sizes


def with_sizes(text, sizes):
    for device, (width, length) in sizes.items():
        pattern = re.compile(rf"^({re.escape(device)}\s.*?\sW=)\S+(\s+L=)\S+", re.MULTILINE)
        found = len(pattern.findall(text))
        if found != 1:
            raise SizingError(f"schematic has {found} devices named {device}, not one, to size")
        text = pattern.sub(lambda match: f"{match.group(1)}{width:g}{match.group(2)}{length:g}",
                           text)
    return text


# ---------------------------------------------------------------------------
#  rules
# ---------------------------------------------------------------------------

def headroom_current(current, ibias=IBIAS):
    finite("headroom_current", current, ibias)
    limit = HEADROOM * ibias
    return Verdict(current, limit, current >= limit)


def headroom_vn(vn, vdd=SLOW[1]):
    finite("headroom_vn", vn, vdd)
    limit = vdd - UT_MARGIN * UT
    return Verdict(vn, limit, vn <= limit)


# nearest approach of VP to either rail over every point
def window(points):
    if not points:
        raise SizingError("window: no points")
    worst = None
    for name, vdd, vp in points:
        finite("window", vdd, vp)
        margin = min(vp, vdd - vp)
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    limit = UT_MARGIN * UT
    return Verdict(worst[0], limit, worst[0] >= limit, worst[1])


def settling(iss, cl, vsw=VSW):
    finite("settling", iss, cl, vsw)
    if iss <= 0 or cl <= 0 or vsw <= 0:
        raise SizingError(f"settling: ISS {iss} A, CL {cl} F and VSW {vsw} V must be positive")
    return Verdict(vsw / iss * cl, SETTLE, vsw / iss * cl <= SETTLE)


def require_coefficients(coefficients):
    if coefficients is None or any(coefficients.get(name) is None for name in COEFFICIENTS):
        raise SizingError("noise margin: --cn, --cb, --cp, --n and --k-os must all be given")


def noise_margin(sizing, vsw, coefficients):
    require_coefficients(coefficients)
    finite("noise margin", vsw, *(coefficients[name] for name in COEFFICIENTS))
    if min(coefficients[name] for name in ("cn", "cb", "cp", "k_os")) < 0 or coefficients["n"] <= 0:
        raise SizingError(f"noise margin: negative coefficient or slope factor in {coefficients}")
    areas = (sizing.pair_width * sizing.length, sizing.tail_width * sizing.length,
             sizing.load_width * LOAD_LENGTH)
    sigma = math.sqrt(sum(coefficients[name] / area
                          for name, area in zip(("cn", "cb", "cp"), areas)))
    margin = vsw - UT_MARGIN * coefficients["n"] * UT - coefficients["k_os"] * sigma
    return Verdict(margin, 0.0, margin >= 0, f"sigma {sigma * 1e3:.2f} mV")


# ---------------------------------------------------------------------------
#  pick
# ---------------------------------------------------------------------------

def meets(row, binding):
    for rule in binding:
        if rule not in row.rules:
            raise SizingError(f"{row.sizing.label} has no {rule} result")
    return all(row.rules[rule].passed for rule in binding)


# Least area, then the larger stack current, then the larger noise-margin
# margin where that rule was run, then the earlier candidate. Candidates
# that differ in load width alone tie in the first two, and the load's gate
# area then decides through the offset.
def pick(rows, binding=BINDING):
    eligible = [row for row in rows if meets(row, binding)]
    if not eligible:
        raise SizingError(f"no candidate of {len(rows)} meets {', '.join(binding)}")
    least = min(footprint(row.sizing)["sites"] for row in eligible)
    smallest = [row for row in eligible if footprint(row.sizing)["sites"] == least]
    best = max(row.rules["headroom_current"].value for row in smallest)
    strongest = [row for row in smallest if row.rules["headroom_current"].value >= best * (1 - TIE)]
    if all("noise_margin" in row.rules for row in strongest):
        widest = max(row.rules["noise_margin"].value for row in strongest)
        strongest = [row for row in strongest if row.rules["noise_margin"].value >= widest]
    return strongest[0]


# ---------------------------------------------------------------------------
#  decks and result files
# ---------------------------------------------------------------------------

def deck(template, sizing, cells, array, point, vsw, **extra):
    corner, vdd, ibias = point
    supply = SUPPLY.format(vdd=vdd, vsw=vsw, ibias=ibias, array=array)
    return template.format(label=sizing.label, corner=corner, vdd=vdd, ibias=ibias,
                           models=spicerun.MODELS, temp=TEMP, cells=cells, supply=supply, lvt=LVT,
                           pair=sizing.pair_width, stack=sizing.stack_width,
                           tail=sizing.tail_width, length=sizing.length, **extra)


def read_headroom(folder):
    values = read_printed(os.path.join(folder, "headroom.txt"), ("stack_current", "vn"))
    if values["stack_current"] <= 0:
        raise SizingError(f"{folder}: stack current {values['stack_current']} A is not positive")
    return values


def read_window(folder):
    return read_printed(os.path.join(folder, "window.txt"), ("vp",))["vp"]


# ISS and CL in each static state, checked to follow the input, then averaged
def read_settling(folder, vsw):
    states = []
    for level, sign in ((1, 1), (0, -1)):
        op = read_printed(os.path.join(folder, f"op_{level}.txt"), ("iss", "swing"))
        ac = read_printed(os.path.join(folder, f"ac_{level}.txt"), ("cl", "gl"))
        if sign * op["swing"] < vsw / 2:
            raise SizingError(f"{folder}: N1 - N1_N is {op['swing']:.4f} V with the input "
                              f"{'high' if level else 'low'}; the chain does not follow it")
        if op["iss"] <= 0 or ac["cl"] <= 0:
            raise SizingError(f"{folder}: ISS {op['iss']} A or CL {ac['cl']} F is not positive")
        if 2 * math.pi * FREQUENCY * ac["cl"] < CAPACITIVE * abs(ac["gl"]):
            raise SizingError(f"{folder}: N1 is not capacitive at {FREQUENCY:g} Hz "
                              f"(G {ac['gl']:.3g} S, C {ac['cl']:.3g} F)")
        states.append((op["iss"], ac["cl"]))
    iss = sum(state[0] for state in states) / len(states)
    cl = sum(state[1] for state in states) / len(states)
    return {"iss": iss, "cl": cl}


# Results of an earlier run are removed first, so that a deck that prints
# nothing this time fails instead of passing on old values.
def clear(folder, names):
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    return folder


def run_headroom(candidates, base, array, args):
    jobs = []
    for sizing in candidates:
        cells = with_sizes(base, device_sizes(sizing))
        folder = clear(os.path.join(args.out, "headroom", sizing.label), ["headroom.txt"])
        jobs.append((folder, deck(DECK_HEADROOM, sizing, cells, array, SLOW, args.vsw)))
    folders = spicerun.run_all(jobs, args.workers)
    return [read_headroom(folder) for folder in folders]


def run_late_rules(sizings, base, array, args):
    jobs, kinds = [], []
    for sizing in sizings:
        cells = with_sizes(base, device_sizes(sizing))
        for point in WINDOW_POINTS:
            name = f"{point[0]}_{point[1]:g}_{point[2]}"
            folder = clear(os.path.join(args.out, "window", sizing.label, name), ["window.txt"])
            jobs.append((folder, deck(DECK_WINDOW, sizing, cells, array, point, args.vsw)))
            kinds.append((sizing, "window", point))
        for drive in (1, 2):
            cells = with_sizes(base, device_sizes(sizing, drive))
            folder = clear(os.path.join(args.out, "settling", f"{sizing.label}_d{drive}"),
                           ["op_1.txt", "op_0.txt", "ac_1.txt", "ac_0.txt"])
            jobs.append((folder, deck(DECK_SETTLING, sizing, cells, array, SLOW, args.vsw,
                                      drive=drive, tail_current=TAIL, frequency=FREQUENCY)))
            kinds.append((sizing, "settling", drive))
    folders = spicerun.run_all(jobs, args.workers)
    results = {sizing: {"window": [], "settling": {}} for sizing in sizings}
    for (sizing, kind, key), folder in zip(kinds, folders):
        if kind == "window":
            corner, vdd, ibias = key
            results[sizing]["window"].append((f"{corner} {vdd:g} V {ibias}A", vdd,
                                              read_window(folder)))
        else:
            results[sizing]["settling"][key] = read_settling(folder, args.vsw)
    return results


# ---------------------------------------------------------------------------
#  settling on the extracted array
# ---------------------------------------------------------------------------

# The flat extracted stscl_dly4 at the top level, and the names of the first
# buffer's tail fingers. A finger may be drawn with its drain on either side,
# and ngspice reports each finger's current as a magnitude, so they add as
# they stand.
def extracted_top_level(path, ports=PORTS, tail_node="xb1_nt"):
    if not os.path.isfile(path):
        raise SizingError(f"no extracted netlist {path}: run make extract")
    try:
        text = spicerun.top_level("stscl_dly4", ports, path)
    except spicerun.RunError as error:
        raise SizingError(str(error))
    tails = []
    for words in (line.split() for line in text.splitlines()):
        if words[0][0] in "Xx" and len(words) > 5 and words[5] == LVT \
                and words[2].lower() == "vn" and {words[1], words[3]} == {tail_node, ports["VSS"]}:
            tails.append(words[0].lower())
    if not tails:
        raise SizingError(f"{path}: no tail finger on {tail_node}")
    return text, tails


def tail_expression(tails):
    return " + ".join(f"abs(@m.{name}.m{LVT}[id])" for name in tails)


def run_extracted_settling(path, args):
    array, tails = extracted_top_level(path)
    folder = clear(os.path.join(args.out, "extracted"), ["op_1.txt", "op_0.txt", "ac_1.txt", "ac_0.txt"])
    corner, vdd, ibias = SLOW
    supply = SUPPLY.format(vdd=vdd, vsw=args.vsw, ibias=ibias, array=array)
    text = DECK_SETTLING.format(label="extracted stscl_dly4", drive=1, corner=corner, vdd=vdd,
                                ibias=ibias, models=spicerun.MODELS, temp=TEMP, cells="",
                                supply=supply, tail_current=tail_expression(tails),
                                frequency=FREQUENCY)
    spicerun.run_deck(folder, text)
    measured = read_settling(folder, args.vsw)
    return measured, settling(measured["iss"], measured["cl"], args.vsw), len(tails)


# ---------------------------------------------------------------------------
#  table
# ---------------------------------------------------------------------------

COLUMNS = [("headroom_current", "stack/nA", 1e9, "{:.2f}"),
           ("headroom_vn", "VN/mV", 1e3, "{:.1f}"),
           ("noise_margin", "NM/mV", 1e3, "{:.1f}"),
           ("window", "VP edge/mV", 1e3, "{:.1f}"),
           ("settling", "RLCL/us", 1e6, "{:.2f}"),
           ("settling_drive2", "RLCL x2/us", 1e6, "{:.2f}")]


def cell(verdict, scale, form):
    if verdict is None:
        return "-"
    return form.format(verdict.value * scale) + (" pass" if verdict.passed else " FAIL")


def print_table(rows, picked):
    header = (f"{'f':>3s} {'k':>2s} {'m':>2s} {'L':>5s} {'load':>4s}  {'pair':>4s} {'stack':>5s} "
              f"{'tail':>4s}  {'gates':>5s} {'width':>6s} {'area':>7s}")
    print(header + "".join(f"  {title:>12s}" for _, title, _, _ in COLUMNS))
    for row in rows:
        sizing, size = row.sizing, footprint(row.sizing)
        line = (f"{sizing.finger:3g} {sizing.stack_fingers:2d} {sizing.tail_fingers:2d} "
                f"{sizing.length:5g} {sizing.load_width:4g}  {sizing.pair_width:4g} "
                f"{sizing.stack_width:5g} {sizing.tail_width:4g}  {size['gates']:5d} "
                f"{size['width']:6.2f} {size['area']:7.2f}")
        line += "".join(f"  {cell(row.rules.get(rule), scale, form):>12s}"
                        for rule, _, scale, form in COLUMNS)
        print(line + ("  <- pick" if picked is row else ""))


def write_csv(path, rows, picked):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        names = [rule for rule, _, _, _ in COLUMNS]
        writer.writerow(["finger_um", "stack_fingers", "tail_fingers", "length_um", "load_w_um",
                         "pair_w_um", "stack_w_um", "tail_w_um", "gates", "strip_um", "width_um",
                         "area_um2"]
                        + [f"{name}_{kind}" for name in names for kind in ("value", "result")]
                        + ["window_point", "picked"])
        for row in rows:
            sizing, size = row.sizing, footprint(row.sizing)
            values = []
            for name in names:
                verdict = row.rules.get(name)
                values += (["", "not run"] if verdict is None else
                           [f"{verdict.value:.6g}", "pass" if verdict.passed else "fail"])
            window_point = row.rules["window"].note if "window" in row.rules else ""
            writer.writerow([f"{sizing.finger:g}", sizing.stack_fingers, sizing.tail_fingers,
                             f"{sizing.length:g}", f"{sizing.load_width:g}",
                             f"{sizing.pair_width:g}", f"{sizing.stack_width:g}",
                             f"{sizing.tail_width:g}", size["gates"], f"{size['strip']:.4f}",
                             f"{size['width']:.2f}", f"{size['area']:.3f}"]
                            + values + [window_point, "yes" if picked is row else ""])


def print_late_rules(name, sizing, result, verdicts):
    print(f"\nrules 3 and 4, {name}: {sizing.label} (pair {sizing.pair_width:g}, "
          f"stack {sizing.stack_width:g}, tail {sizing.tail_width:g}, L {sizing.length:g}, "
          f"load {sizing.load_width:g}/{LOAD_LENGTH:g})")
    print("  VP / mV at each point: " + ", ".join(f"{point} {vp * 1e3:.0f}"
                                                 for point, _, vp in result["window"]))
    verdict = verdicts["window"]
    print(f"  window: nearest approach {verdict.value * 1e3:.1f} mV at {verdict.note}, limit "
          f"{verdict.limit * 1e3:.1f} mV, {'pass' if verdict.passed else 'FAIL'}")
    for drive, rule in ((1, "settling"), (2, "settling_drive2")):
        measured, verdict = result["settling"][drive], verdicts[rule]
        print(f"  settling, drive {drive}: ISS {measured['iss'] * 1e9:.3f} nA, CL "
              f"{measured['cl'] * 1e15:.2f} fF at {FREQUENCY / 1e6:g} MHz, RL CL "
              f"{verdict.value * 1e6:.2f} us, limit {SETTLE * 1e6:g} us, "
              f"{'pass' if verdict.passed else 'FAIL'}")


# ---------------------------------------------------------------------------
#  main
# ---------------------------------------------------------------------------

def odd(text):
    value = int(text)
    if value < 1 or value % 2 == 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive odd finger count")
    return value


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="least-area sizing of the buffer and replicas")
    parser.add_argument("--f", nargs="+", type=positive, default=list(FINGERS))
    parser.add_argument("--k", nargs="+", type=odd, default=list(STACK_FINGERS))
    parser.add_argument("--m", nargs="+", type=odd, default=list(TAIL_FINGERS))
    parser.add_argument("--l", nargs="+", type=positive, default=list(LENGTHS))
    parser.add_argument("--load-w", nargs="+", type=positive, default=list(LOAD_WIDTHS))
    parser.add_argument("--vsw", type=positive, default=VSW)
    parser.add_argument("--cn", type=float)
    parser.add_argument("--cb", type=float)
    parser.add_argument("--cp", type=float)
    parser.add_argument("--n", type=float)
    parser.add_argument("--k-os", type=float)
    parser.add_argument("--out", default="build/analysis/sizing")
    parser.add_argument("--workers", type=int, default=min(2, spicerun.default_workers()))
    parser.add_argument("--all", action="store_true")
    parser.add_argument("--extracted", help="settling alone, on this extracted stscl_dly4 netlist")
    args = parser.parse_args(argv)

    if args.extracted:
        try:
            measured, verdict, fingers = run_extracted_settling(args.extracted, args)
        except (spicerun.RunError, PrintedError, SizingError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        print(f"settling on {args.extracted} at {SLOW[0]}, {SLOW[1]} V, {TEMP} C, IBIAS {SLOW[2]}A, "
              f"VSW {args.vsw:g} V, no mismatch, CL at {FREQUENCY:g} Hz")
        print(f"  ISS {measured['iss'] * 1e9:.3f} nA ({fingers} tail fingers), CL "
              f"{measured['cl'] * 1e15:.2f} fF, RL CL {verdict.value * 1e6:.2f} us "
              f"(limit {SETTLE * 1e6:g} us): {'pass' if verdict.passed else 'fail'}")
        return 0

    given = {name: getattr(args, name) for name in COEFFICIENTS}
    coefficients = given if any(value is not None for value in given.values()) else None
    binding = BINDING + (("noise_margin",) if coefficients else ())
    try:
        if coefficients:
            require_coefficients(coefficients)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    candidates = [Sizing(*values) for values in
                  itertools.product(args.f, args.k, args.m, args.l, args.load_w)]

    # rules 1, 2 and 5 on every candidate
    try:
        base = spicerun.schematic_text()
        array = spicerun.top_level("stscl_dly4", PORTS)
        measured = run_headroom(candidates, base, array, args)
        rows = []
        for sizing, values in zip(candidates, measured):
            row = Row(sizing, {"headroom_current": headroom_current(values["stack_current"]),
                               "headroom_vn": headroom_vn(values["vn"], SLOW[1])})
            if coefficients:
                row.rules["noise_margin"] = noise_margin(sizing, args.vsw, coefficients)
            rows.append(row)
    except (spicerun.RunError, PrintedError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    try:
        picked, failure = pick(rows, binding), None
    except SizingError as error:
        picked, failure = None, error

    # rules 3 and 4 on the pick and the first release sizing, or on every candidate
    chosen = candidates if args.all else [row.sizing for row in [picked] if row]
    late = list(dict.fromkeys(chosen + [FIRST]))
    try:
        results = run_late_rules(late, base, array, args)
        late_verdicts = {}
        for sizing in late:
            result = results[sizing]
            late_verdicts[sizing] = {
                "window": window(result["window"]),
                "settling": settling(result["settling"][1]["iss"], result["settling"][1]["cl"],
                                     args.vsw),
                "settling_drive2": settling(result["settling"][2]["iss"],
                                            result["settling"][2]["cl"], args.vsw)}
    except (spicerun.RunError, PrintedError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for row in rows:
        row.rules.update(late_verdicts.get(row.sizing, {}))

    rows.sort(key=lambda row: (footprint(row.sizing)["sites"],
                               -row.rules["headroom_current"].value))
    print(f"sizing: {len(rows)} candidates at {SLOW[0]}, {SLOW[1]} V, {TEMP} C, IBIAS {SLOW[2]}A, "
          f"VSW {args.vsw:g} V, 4 UT {UT_MARGIN * UT * 1e3:.1f} mV, no mismatch; "
          f"sizes and width in um, area in um^2")
    print(f"limits: stack current >= {HEADROOM:g} IBIAS, VN <= VDD - 4 UT "
          f"({(SLOW[1] - UT_MARGIN * UT) * 1e3:.1f} mV), VP >= 4 UT from either rail, "
          f"RL CL <= {SETTLE * 1e6:g} us; the window and settling are reported, not binding")
    if not coefficients:
        print("noise-margin rule not run: no coefficients given (--cn --cb --cp --n --k-os)")
    print()
    print_table(rows, picked)
    path = os.path.join(args.out, "sizing.csv")
    write_csv(path, rows, picked)
    print(f"\ntable written to {path}")

    if not any(row.sizing == FIRST for row in rows):
        print("the first release sizing is outside the candidate lists; rules 1 and 2 not run on it")
    if picked:
        size = footprint(picked.sizing)
        current = picked.rules["headroom_current"].value
        print(f"\npick: {picked.sizing.label}, {size['gates']} gates, width {size['width']:.2f} um,"
              f" area {size['area']:.2f} um^2, stack current {current * 1e9:.2f} nA, VN "
              f"{picked.rules['headroom_vn'].value * 1e3:.1f} mV")
        twins = [row.sizing.label for row in rows if row is not picked and meets(row, binding)
                 and footprint(row.sizing)["sites"] == size["sites"]
                 and abs(row.rules["headroom_current"].value - current) <= TIE * current]
        if twins:
            print(f"  tied in area and stack current with {', '.join(twins)}; the larger "
                  f"noise-margin margin, or else the earlier in the lists, is kept")
        print_late_rules("pick", picked.sizing, results[picked.sizing],
                         late_verdicts[picked.sizing])
    if FIRST != (picked.sizing if picked else None):
        print_late_rules("first release sizing", FIRST, results[FIRST], late_verdicts[FIRST])
    if failure:
        print(f"\nsizing: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
