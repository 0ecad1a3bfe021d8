#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  nm_fit.py    noise-margin variance against pair, tail and load area
# ---------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
import re
import sys
import zlib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import butterfly  # noqa: E402
import spicerun  # noqa: E402

PAIR_L      = 0.5
TAIL_L      = 0.5
FIRST       = (4.0, 8.0, 5.0, 0.15)
TEMP        = 25
GAIN        = 1e5
SAMPLES     = 100
MAX_WORKERS = 3
SEED_SPAN   = 1000003
PASSES      = 30
SETTLED     = 1e-9
RANK_LIMIT  = 1e-9
LOOP_ERROR  = 1e-3
DRAW_LIMIT  = 3.0
TERMS       = ("CN", "CB", "CP")
ROLES       = {"XMPA": "pair", "XMPB": "pair", "XMST": "tail", "XMTL": "tail",
               "XMLA": "load", "XMLB": "load"}
PROBES      = (("pair", "XMPA"), ("tail", "XMTL"), ("load", "XMLA"))
FIELDS      = ("vn", "vp", "rn", "nx", "pair", "tail", "load")
PORTS       = ("A", "A_N", "Y", "Y_N", "VN", "VP", "VDD", "VSS")
SHARED      = {"A": "a", "A_N": "a_n", "VDD": "vdd", "VSS": "0"}
SWITCHES    = ("MC_MM_SWITCH", "mismatch_factor")
UNITS       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

DECK = """* stscl_buf mismatch samples, {label}, {corner} {vdd:g} V {temp} C
.lib {models} {section}
.option seed = {seed}
.temp {temp}

* supply, reference and the butterfly bench's differential input
vdd    vdd    0      {vdd:.6g}
vref   vref   0      {vref:.6g}
vcm    cm     0      {cm:.6g}
vid    dx     0      0
ea     a      cm     dx  0   0.5
ean    a_n    cm     dx  0  -0.5

* Each sample is one buffer with its own replicas. IBIAS is forced into the
* VN replica's top and the VP replica's output is compared with VREF; both
* loops are closed by ideal VCVS amplifiers, so that no amplifier offset
* enters the spread.
{samples}
.control
set num_threads = 1
dc vid {low:.6f} {high:.6f} {step:.6f}
{records}
.endc
.end
"""

REPLICAS = """iib_{k}  vdd  s{k}_rn  {ibias}
XNP_{k}  s{k}_rn  vdd  s{k}_rn1  0  {pair}
XNS_{k}  s{k}_rn1  vdd  s{k}_rn2  0  {tail}
XNT_{k}  s{k}_rn2  s{k}_vn  0  0  {tail}
en_{k}  s{k}_vn  0  s{k}_rn  vref  {gain:g}
XPL_{k}  s{k}_nx  s{k}_vp  vdd  s{k}_nx  {load}
XPP_{k}  s{k}_nx  vdd  s{k}_np1  0  {pair}
XPS_{k}  s{k}_np1  vdd  s{k}_np2  0  {tail}
XPT_{k}  s{k}_np2  s{k}_vn  0  0  {tail}
ep_{k}  s{k}_vp  0  s{k}_nx  vref  {gain:g}"""

RECORD = """wrdata {sweep} v({y_n})-v({y})
let q_vn = v(s{k}_vn)[0]
let q_vp = v(s{k}_vp)[0]
let q_rn = v(s{k}_rn)[0]
let q_nx = v(s{k}_nx)[0]
let q_pair = @{pair}[delvto]
let q_tail = @{tail}[delvto]
let q_load = @{load}[delvto]
echo "{k} $&q_vn $&q_vp $&q_rn $&q_nx $&q_pair $&q_tail $&q_load" {redirect} draws.txt"""


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Grid and seeds
# ---------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise FitError(f"{text!r} is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def grid(pair_widths, tail_widths, load_widths, load_length):
    points = []
    for pair, tail, load in itertools.product(pair_widths, tail_widths, load_widths):
        points.append({"pair": (pair, PAIR_L), "tail": (tail, TAIL_L), "load": (load, load_length)})
    return points


def area(size):
    return size[0] * size[1]


def label(point):
    return f"pair {point['pair'][0]:g}/{point['pair'][1]:g} tail {point['tail'][0]:g}/" \
           f"{point['tail'][1]:g} load {point['load'][0]:g}/{point['load'][1]:g}"


def folder_name(point):
    return f"pair{point['pair'][0]:g}_tail{point['tail'][0]:g}_load{point['load'][0]:g}" \
           f"x{point['load'][1]:g}"


# seed = base + CRC-32 of "pairW/tailW/loadW/loadL" modulo SEED_SPAN
def point_seed(point, base):
    key = f"{point['pair'][0]:g}/{point['tail'][0]:g}/{point['load'][0]:g}/{point['load'][1]:g}"
    return base + zlib.crc32(key.encode()) % SEED_SPAN


def point_seeds(points, base):
    seeds = [point_seed(point, base) for point in points]
    for index, seed in enumerate(seeds):
        if seed in seeds[:index]:
            other = points[seeds.index(seed)]
            raise FitError(f"{label(points[index])} and {label(other)} share seed {seed}")
    return seeds


# ---------------------------------------------------------------------------
#  Sample decks
# ---------------------------------------------------------------------------

# buffer transistors, ports by name
def gate_devices():
    devices = []
    for line in spicerun.top_level("stscl_buf", {port: port for port in PORTS}).splitlines():
        words = line.split()
        if len(words) != 8 or not words[6].startswith("W=") or not words[7].startswith("L="):
            raise FitError(f"stscl_buf device line not of the form name d g s b model W= L=: {line!r}")
        if words[0] not in ROLES:
            raise FitError(f"stscl_buf has a device {words[0]} of no known role")
        devices.append((words[0], words[1:5], words[5]))
    missing = sorted(set(ROLES) - {name for name, _, _ in devices})
    if missing:
        raise FitError(f"stscl_buf lacks {' '.join(missing)}")
    return devices


# W and L of the pair, tail and load as the buffer's schematic draws them
def cell_sizes():
    sizes = {}
    for line in spicerun.top_level("stscl_buf", {port: port for port in PORTS}).splitlines():
        words = line.split()
        role = ROLES.get(words[0])
        if role and words[0] in ("XMPA", "XMTL", "XMLA"):
            sizes[role] = (spice_number(words[6][2:]), spice_number(words[7][2:]))
    if set(sizes) != {"pair", "tail", "load"}:
        raise FitError("stscl_buf lacks a pair, tail or load device to size")
    return sizes


def role_models(devices):
    models = {}
    for name, _, model in devices:
        role = ROLES[name]
        if models.setdefault(role, model) != model:
            raise FitError(f"the {role} devices of stscl_buf use two models")
    return models


def net(name, k):
    if name in SHARED:
        return SHARED[name]
    return f"s{k}_{name.lower()}"


def gate_lines(devices, k, sizes):
    lines = []
    for name, nets, model in devices:
        width, length = sizes[ROLES[name]]
        nodes = "  ".join(net(node, k) for node in nets)
        lines.append(f"{name}_{k}  {nodes}  {model}  W={width:g} L={length:g}")
    return "\n".join(lines)


def probe_name(instance, model, k):
    return f"m.{instance.lower()}_{k}.m{model}"


def sweep_name(k):
    return f"sample_{k}.txt"


def point_deck(point, seed, devices, options):
    models = role_models(devices)
    sizes = {role: point[role] for role in ("pair", "tail", "load")}
    kinds = {role: f"{models[role]}  W={size[0]:g} L={size[1]:g}" for role, size in sizes.items()}
    samples, records = [], []
    for k in range(options.samples):
        samples.append(f"* sample {k}\n{gate_lines(devices, k, sizes)}\n"
                       + REPLICAS.format(k=k, ibias=options.ibias, gain=GAIN, **kinds))
        probes = {role: probe_name(instance, models[role], k) for role, instance in PROBES}
        records.append(RECORD.format(k=k, sweep=sweep_name(k), y=net("Y", k), y_n=net("Y_N", k),
                                     redirect=">" if k == 0 else ">>", **probes))
    vsw = options.vsw
    return DECK.format(label=label(point), corner=options.corner, vdd=options.vdd, temp=TEMP,
                       models=spicerun.MODELS, section=f"{options.corner}_mm", seed=seed,
                       vref=options.vdd - vsw, cm=options.vdd - vsw / 2,
                       samples="\n".join(samples), low=-butterfly.REACH * vsw,
                       high=butterfly.REACH * vsw, step=butterfly.STEP, records="\n".join(records))


# A .spiceinit with ngbehavior=hsa makes the sweeps about 20 times slower and
# draws other samples, so a run with one in reach is refused.
def check_no_spiceinit(folders, home):
    for folder in list(folders) + [home]:
        path = os.path.join(folder, ".spiceinit")
        if os.path.exists(path):
            raise FitError(f"{path} would change ngspice's behaviour and its draws: remove it")


def clear_outputs(folder, samples):
    for name in ["draws.txt"] + [sweep_name(k) for k in range(samples)]:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


# ---------------------------------------------------------------------------
#  Kit mismatch parameters
# ---------------------------------------------------------------------------

def lib_section(path, section):
    if not os.path.isfile(path):
        raise FitError(f"no model library {path}")
    lines, inside, found = [], False, False
    for text in open(path):
        words = text.split()
        if words[:2] == [".lib", section]:
            inside = found = True
        elif inside and words[:2] == [".endl", section]:
            inside = False
        elif inside:
            lines.append(text)
    if not found:
        raise FitError(f"{path} has no section {section}")
    if inside:
        raise FitError(f"{path}: section {section} has no .endl")
    return lines


# mismatch parameters per model
def kit_mismatch(path, section, models):
    lines = lib_section(path, section)
    switches = {}
    for text in lines:
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", text)
        if match and match.group(1) in SWITCHES:
            switches[match.group(1)] = spice_number(match.group(2))
    for name in SWITCHES:
        if name not in switches:
            raise FitError(f"section {section} does not set {name}")
    if switches["MC_MM_SWITCH"] != 1:
        raise FitError(f"section {section} has MC_MM_SWITCH = {switches['MC_MM_SWITCH']:g}, "
                       f"so it draws no mismatch")
    texts = []
    for text in lines:
        match = re.match(r"\s*\.include\s+(\S+)", text)
        if match:
            include = os.path.join(os.path.dirname(path), match.group(1).strip("\"'"))
            if not os.path.isfile(include):
                raise FitError(f"section {section} includes {include}, which is missing")
            texts.append(open(include).read())
    text = "\n".join(texts)

    result = {"switches": switches, "models": {}}
    for model in models:
        body = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\s+{re.escape(model)}\b",
                         text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            raise FitError(f"section {section} has no subcircuit {model}")
        names = []
        for line in body.group(0).splitlines():
            if not line.lstrip().startswith("*") and "agauss" in line.lower():
                names += [name for name in re.findall(r"\bsw_mm_\w+", line) if name not in names]
        if not names:
            raise FitError(f"{model} draws no mismatch in section {section}")
        values = []
        for name in names:
            match = re.search(rf"^\+?\s*(?:\.param\s+)?{name}\s*=\s*([^;\s]+)", text, re.MULTILINE)
            if not match:
                raise FitError(f"no value of {name} in section {section}")
            values.append((name, spice_number(match.group(1))))
        result["models"][model] = values
    return result


# kit sigma of delvto
def vt_sigma(kit, model, size):
    names = [(name, value) for name, value in kit["models"][model] if name.startswith("sw_mm_vth0_")]
    if len(names) != 1:
        raise FitError(f"{model} has {len(names)} threshold mismatch parameters, not one")
    switches = kit["switches"]
    return names[0][1] * switches["mismatch_factor"] * switches["MC_MM_SWITCH"] / math.sqrt(area(size))


# ---------------------------------------------------------------------------
#  Samples of one point
# ---------------------------------------------------------------------------

def read_draws(path, samples):
    if not os.path.isfile(path):
        raise FitError(f"no result {path}: the ngspice run wrote nothing")
    rows = []
    for number, text in enumerate(open(path), 1):
        words = text.split()
        if not words:
            continue
        if len(words) != len(FIELDS) + 1:
            raise FitError(f"{path}:{number}: expected {len(FIELDS) + 1} fields, found {text.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {text.strip()!r}")
        if values[0] != len(rows):
            raise FitError(f"{path}:{number}: sample {words[0]} where {len(rows)} was due")
        rows.append(values[1:])
    if len(rows) != samples:
        raise FitError(f"{path}: {len(rows)} samples, expected {samples}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {field: data[:, index] for index, field in enumerate(FIELDS)}


# replica loops closed
def check_loops(draws, vdd, vref):
    for name, top in (("VN", "rn"), ("VP", "nx")):
        open_loops = np.nonzero(np.abs(draws[top] - vref) > LOOP_ERROR)[0]
        if len(open_loops):
            k = open_loops[0]
            raise FitError(f"sample {k}: the {name} replica sits at {draws[top][k]:.4f} V, "
                           f"not at VREF {vref:.4f} V")
        track = draws[name.lower()]
        outside = np.nonzero((track <= 0) | (track >= vdd))[0]
        if len(outside):
            k = outside[0]
            raise FitError(f"sample {k}: {name} at {track[k]:.4f} V is outside the rails")


# input offset of one curve
def input_offset(x, y):
    x, y = butterfly.checked_curve(x, y, "gate")
    above = y > 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises):
        raise FitError("the output does not cross zero exactly once inside the sweep")
    i = falls[0]
    return float(x[i] + y[i] * (x[i + 1] - x[i]) / (y[i] - y[i + 1]))


def spread(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise FitError(f"a spread needs two or more finite values, not {len(values)}")
    return float(np.std(values, ddof=1))


def measure_point(folder, samples, vdd, vsw):
    draws = read_draws(os.path.join(folder, "draws.txt"), samples)
    check_loops(draws, vdd, vdd - vsw)
    margins, offsets, gains = [], [], []
    for k in range(samples):
        try:
            x, y = butterfly.read_sweep(os.path.join(folder, sweep_name(k)))
            margins.append(butterfly.noise_margin(x, y)["nm"])
            offsets.append(input_offset(x, y))
            gains.append(butterfly.middle_gain(x, y))
        except (butterfly.ButterflyError, FitError) as error:
            raise FitError(f"{folder}, sample {k}: {error}")
    return {"samples": samples, "margins": np.array(margins), "offsets": np.array(offsets),
            "gains": np.array(gains), "draws": draws,
            "nm_mean": float(np.mean(margins)), "nm_sigma": spread(margins),
            "os_mean": float(np.mean(offsets)), "os_sigma": spread(offsets),
            "gain_mean": float(np.mean(gains)),
            "vn_mean": float(np.mean(draws["vn"])), "vp_mean": float(np.mean(draws["vp"]))}


# ---------------------------------------------------------------------------
#  Regression
# ---------------------------------------------------------------------------

# sigma^2 = CN/SN + CB/SB + CP/SP, each point weighted by (N - 1) / (2 sigma^4)
def fit_variance(areas, variance, samples):
    areas = np.asarray(areas, dtype=float)
    variance = np.asarray(variance, dtype=float)
    if areas.ndim != 2 or areas.shape[1] != 3 or variance.shape != (len(areas),):
        raise FitError("areas must be rows of (SN, SB, SP), one per variance")
    try:
        counts = np.broadcast_to(np.asarray(samples, dtype=float), variance.shape)
    except ValueError:
        raise FitError("one sample count per point is needed")
    if len(variance) < 3:
        raise FitError(f"{len(variance)} points are fewer than the three coefficients")
    for values, name in ((areas, "area"), (variance, "variance"), (counts, "sample count")):
        if not np.all(np.isfinite(values)):
            raise FitError(f"a {name} is not finite")
    if np.any(areas <= 0) or np.any(variance <= 0):
        raise FitError("every area and every variance must be positive")
    if np.any(counts < 2):
        raise FitError("every point needs two samples or more")
    for column, term in zip(areas.T, TERMS):
        if np.ptp(column) == 0:
            raise FitError(f"every point has the same area under {term}, so {term} is not "
                           f"told apart from the other terms")
    design = 1 / areas
    singular = np.linalg.svd(design / np.linalg.norm(design, axis=0), compute_uv=False)
    rank = int(np.sum(singular > RANK_LIMIT * singular[0]))
    if rank < 3:
        raise FitError(f"the points determine only {rank} of the three coefficients")

    # Weights start from the measured variances and are then taken from the
    # fit. Weighting by the measured values alone pulls every coefficient low
    # by about 4/(N - 1), because a point that drew a small spread gets a
    # large weight.
    reference, coefficients = variance, None
    for passes in range(1, PASSES + 1):
        weight = (counts - 1) / (2 * reference ** 2)
        covariance = np.linalg.inv(design.T @ (design * weight[:, None]))
        update = covariance @ (design.T @ (weight * variance))
        prediction = design @ update
        if np.any(prediction <= 0):
            raise FitError("the fit predicts a variance that is not positive at some point")
        settled = coefficients is not None and \
            np.all(np.abs(update - coefficients) <= SETTLED * np.max(np.abs(update)))
        coefficients, reference = update, prediction
        if settled:
            break
    else:
        raise FitError(f"the weights did not settle in {PASSES} passes")

    normalized = (variance - prediction) * np.sqrt(weight)
    return {"coefficients": coefficients, "errors": np.sqrt(np.diag(covariance)),
            "prediction": prediction, "residuals": variance - prediction,
            "normalized": normalized, "chi2": float(np.sum(normalized ** 2)),
            "dof": len(variance) - 3, "passes": passes}


# ---------------------------------------------------------------------------
#  Draw check
# ---------------------------------------------------------------------------

# pooled spread over kit sigma
def draw_ratio(groups):
    total, dof = 0.0, 0
    for values, sigma in groups:
        values = np.asarray(values, dtype=float)
        if len(values) < 2 or not np.all(np.isfinite(values)) or not sigma > 0:
            raise FitError("a draw group needs two finite values and a positive sigma")
        total += float(np.sum((values - values.mean()) ** 2)) / sigma ** 2
        dof += len(values) - 1
    if dof == 0:
        raise FitError("no draws to check")
    return math.sqrt(total / dof), 1 / math.sqrt(2 * dof)


def draw_agrees(ratio, error, limit=DRAW_LIMIT):
    return abs(ratio - 1) <= limit * error


# point farthest from the kit
def worst_draw(rows):
    if not rows:
        raise FitError("no points to pick from")
    return max(rows, key=lambda row: abs(row[1] - 1) / row[2])


# pooled within-point correlation
def pooled_correlation(groups):
    products, count = [], 0
    for first, second in groups:
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.shape != second.shape or len(first) < 2:
            raise FitError("a correlation needs two equal rows of two values or more")
        if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
            raise FitError("a correlation over values that are not finite")
        if np.std(first) == 0 or np.std(second) == 0:
            raise FitError("a correlation over a constant row")
        products.append(np.sum((first - first.mean()) / np.std(first)
                               * (second - second.mean()) / np.std(second)))
        count += len(first)
    if not count:
        raise FitError("no values to correlate")
    return float(sum(products) / count), 1 / math.sqrt(count)


def draw_summary(points, results, kit, models):
    summary = []
    for role, instance in PROBES:
        groups, rows = [], []
        for point, result in zip(points, results):
            sigma = vt_sigma(kit, models[role], point[role])
            groups.append((result["draws"][role], sigma))
            ratio, error = draw_ratio([groups[-1]])
            rows.append((label(point), ratio, error))
            result.setdefault("draw_ratio", {})[role] = ratio
        ratio, error = draw_ratio(groups)
        summary.append({"role": role, "instance": instance, "model": models[role],
                        "samples": sum(len(values) for values, _ in groups), "ratio": ratio,
                        "error": error, "agrees": draw_agrees(ratio, error),
                        "worst": worst_draw(rows)})
    return summary


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def areas_of(point):
    return area(point["pair"]), area(point["tail"]), area(point["load"])


def size_text(size):
    return f"{size[0]:g}/{size[1]:g}"


def print_points(points, seeds, results, fits):
    print(f"{'pair':8s}{'tail':8s}{'load':9s}{'SN':>6s}{'SB':>6s}{'SP':>6s}{'seed':>9s}{'N':>5s}"
          f"{'VN':>7s}{'VP':>7s}{'gain':>6s}{'NM':>7s}{'sNM':>7s}{'sOS':>7s}{'rNM':>6s}{'rOS':>6s}")
    print(f"{'':17s}{'':4s}{'um2':>10s}{'um2':>6s}{'':14s}{'mV':>7s}{'mV':>7s}{'':6s}{'mV':>7s}"
          f"{'mV':>7s}{'mV':>7s}{'sd':>6s}{'sd':>6s}")
    for index, (point, seed, result) in enumerate(zip(points, seeds, results)):
        residuals = [f"{fits[q]['normalized'][index]:+6.1f}" if fits.get(q) else f"{'-':>6s}"
                     for q in ("nm", "os")]
        sn, sb, sp = areas_of(point)
        print(f"{size_text(point['pair']):8s}{size_text(point['tail']):8s}"
              f"{size_text(point['load']):9s}{sn:6.2f}{sb:6.2f}{sp:6.2f}{seed:9d}"
              f"{result['samples']:5d}{result['vn_mean'] * 1e3:7.1f}{result['vp_mean'] * 1e3:7.1f}"
              f"{result['gain_mean']:6.2f}{result['nm_mean'] * 1e3:7.1f}"
              f"{result['nm_sigma'] * 1e3:7.2f}{result['os_sigma'] * 1e3:7.2f}" + "".join(residuals))


def print_fit(title, fit, sizings):
    scale = math.sqrt(fit["chi2"] / fit["dof"]) if fit["dof"] > 0 else None
    quality = f"chi2/dof = {fit['chi2']:.1f}/{fit['dof']}" if scale else "no degree of freedom left"
    print(f"{title}, weights (N - 1)/(2 sigma^4) with sigma^2 from the fit, {quality}")
    print(f"  {'term':6s}{'value':>12s}{'spread':>12s}{'spread x sqrt(chi2/dof)':>26s}   V^2 um^2")
    for term, value, error in zip(TERMS, fit["coefficients"], fit["errors"]):
        scaled = f"{error * scale:12.3e}" if scale else f"{'-':>12s}"
        print(f"  {term:6s}{value:12.3e}{error:12.3e}{scaled:>26s}")
    for name, areas in sizings:
        parts = np.array(fit["coefficients"]) / np.array(areas)
        total = float(parts.sum())
        shares = ", ".join(f"{term}/{area_name} {100 * part / total:.0f}%"
                           for term, area_name, part in zip(TERMS, ("SN", "SB", "SP"), parts))
        root = f"{math.sqrt(total) * 1e3:.2f} mV" if total > 0 else "no real value"
        print(f"  at the {name} the fit gives sigma {root} ({shares})")


def report(options, points, seeds, results, fits, errors, draws, kit, models):
    present = {"pair": (FIRST[0], PAIR_L), "tail": (FIRST[1], TAIL_L),
               "load": (FIRST[2], FIRST[3])}
    drawn = cell_sizes()
    inside = all(min(area(point[role]) for point in points) <= area(drawn[role])
                 <= max(area(point[role]) for point in points) for role in ("pair", "tail", "load"))
    drawn_name = (f"cell's sizes (pair {size_text(drawn['pair'])}, tail {size_text(drawn['tail'])}, "
                  f"load {size_text(drawn['load'])}{'' if inside else ', outside the grid'})")
    print(f"stscl_buf noise-margin regression, {options.corner}_mm, VDD {options.vdd:g} V, "
          f"{TEMP} C, VSW {options.vsw:g} V, IBIAS {options.ibias}")
    print(f"  models {spicerun.MODELS}, section {options.corner}_mm, ngspice default behaviour "
          f"(no .spiceinit, so no ngbehavior=hsa)")
    print(f"  each sample: one buffer, its own VN and VP replicas, every transistor with the kit's "
          f"mismatch; both loops closed by ideal VCVS amplifiers (gain {GAIN:g}), so the spread "
          f"holds device terms and no amplifier offset")
    print(f"  sweep: x from {-butterfly.REACH * options.vsw:g} to {butterfly.REACH * options.vsw:g} V "
          f"in {butterfly.STEP * 1e3:g} mV, y = V(Y_N) - V(Y); NM of each sample against itself "
          f"(butterfly.noise_margin), offset where y crosses 0")
    print(f"  seed of a point = {options.seed} + CRC-32 of 'pairW/tailW/loadW/loadL' "
          f"modulo {SEED_SPAN}; {len(points)} points of {options.samples} samples")
    print()
    print_points(points, seeds, results, fits)
    print("  rNM, rOS: residual of sigma^2 against the fit, in sampling standard deviations")
    print()

    sizings = [("first release sizes", areas_of(present)), (drawn_name, areas_of(drawn))]
    for quantity, title in (("nm", "fit of sigma_NM^2 = CN/SN + CB/SB + CP/SP"),
                            ("os", "fit of sigma_OS^2 = CN/SN + CB/SB + CP/SP")):
        if fits.get(quantity):
            print_fit(title, fits[quantity], sizings)
        else:
            print(f"{title}: {errors[quantity]}")
    print()

    here = [result for point, result in zip(points, results)
            if (point["pair"], point["tail"], point["load"]) ==
            (present["pair"], present["tail"], present["load"])]
    if here:
        result = here[0]
        print(f"first release sizes (pair {size_text(present['pair'])}, tail {size_text(present['tail'])}, "
              f"load {size_text(present['load'])}): {result['samples']} samples, mean NM "
              f"{result['nm_mean'] * 1e3:.1f} mV, sigma_NM {result['nm_sigma'] * 1e3:.2f} mV, sigma_OS "
              f"{result['os_sigma'] * 1e3:.2f} mV, mean gain {result['gain_mean']:.2f}")
    else:
        print("first release sizes: not in this grid")
    print()

    print("kit mismatch parameters exercised")
    for name in SWITCHES:
        print(f"  {name:45s} = {kit['switches'][name]:g}")
    for model in sorted(set(models.values())):
        for name, value in kit["models"][model]:
            print(f"  {name:45s} = {value:.4g} V um   (delvto of {model}, times AGAUSS(0,1,1)/sqrt(W L))")
    print()

    print("correlation of each sample's NM and offset with its own draws, within each point, pooled "
          f"(sampling error {1 / math.sqrt(sum(result['samples'] for result in results)):.3f})")
    print(f"  {'draw':8s}{'NM':>8s}{'offset':>8s}")
    for role, instance in PROBES:
        values = [pooled_correlation([(result["draws"][role], result[quantity])
                                      for result in results])[0]
                  for quantity in ("margins", "offsets")]
        print(f"  {instance:8s}{values[0]:+8.3f}{values[1]:+8.3f}")
    print()

    print(f"draw check: spread of delvto over the samples against sw_mm_vth0/sqrt(W L), "
          f"pooled over the points (limit {DRAW_LIMIT:g} sampling errors)")
    print(f"  {'role':6s}{'device':8s}{'samples':>8s}{'ratio':>8s}{'error':>8s}   "
          f"{'worst point':38s}{'ratio':>7s}   result")
    for row in draws:
        name, ratio, error = row["worst"]
        print(f"  {row['role']:6s}{row['instance']:8s}{row['samples']:8d}{row['ratio']:8.3f}"
              f"{row['error']:8.3f}   {name:38s}{ratio:7.3f}   "
              + ("agrees" if row["agrees"] else "DISAGREES"))


def write_csv(folder, points, seeds, results, fits):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "points.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pair_w", "pair_l", "tail_w", "tail_l", "load_w", "load_l", "sn_um2",
                         "sb_um2", "sp_um2", "seed", "samples", "vn_mean_v", "vp_mean_v",
                         "gain_mean", "nm_mean_v", "nm_sigma_v", "os_mean_v", "os_sigma_v",
                         "nm_var_fit_v2", "nm_residual_v2", "nm_residual_sd", "os_var_fit_v2",
                         "os_residual_v2", "os_residual_sd",
                         "draw_ratio_pair", "draw_ratio_tail", "draw_ratio_load"])
        for index, (point, seed, result) in enumerate(zip(points, seeds, results)):
            fitted = []
            for quantity in ("nm", "os"):
                fit = fits.get(quantity)
                fitted += [f"{fit['prediction'][index]:.6e}", f"{fit['residuals'][index]:.6e}",
                           f"{fit['normalized'][index]:.3f}"] if fit else ["", "", ""]
            writer.writerow([f"{value:g}" for value in (*point["pair"], *point["tail"], *point["load"])]
                            + [f"{value:.4f}" for value in areas_of(point)]
                            + [seed, result["samples"]]
                            + [f"{result[key]:.6e}" for key in ("vn_mean", "vp_mean", "gain_mean",
                                                                "nm_mean", "nm_sigma", "os_mean",
                                                                "os_sigma")]
                            + fitted
                            + [f"{result['draw_ratio'][role]:.4f}" for role, _ in PROBES])
    with open(os.path.join(folder, "fit.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "term", "value_v2um2", "spread_v2um2", "chi2", "dof"])
        for quantity, fit in fits.items():
            if fit:
                for term, value, error in zip(TERMS, fit["coefficients"], fit["errors"]):
                    writer.writerow([quantity, term, f"{value:.6e}", f"{error:.6e}",
                                     f"{fit['chi2']:.3f}", fit["dof"]])
    return path


def write_samples(folder, result):
    with open(os.path.join(folder, "samples.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "nm_v", "offset_v", "gain"] + [f"{field}" for field in FIELDS])
        for k in range(result["samples"]):
            writer.writerow([k, f"{result['margins'][k]:.6e}", f"{result['offsets'][k]:.6e}",
                             f"{result['gains'][k]:.4f}"]
                            + [f"{result['draws'][field][k]:.6e}" for field in FIELDS])


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def options(argv=None):
    parser = argparse.ArgumentParser(description="noise-margin variance against device areas")
    parser.add_argument("--pair-w", nargs="+", type=float, default=[1, 2, 4, 8])
    parser.add_argument("--tail-w", nargs="+", type=float, default=[2, 4, 8, 16])
    parser.add_argument("--load-w", nargs="+", type=float, default=[2, 5, 10])
    parser.add_argument("--load-l", type=float, default=0.15)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.4)
    parser.add_argument("--vsw", type=float, default=0.2)
    parser.add_argument("--ibias", default="1n")
    parser.add_argument("--out", default="build/analysis/nm_fit")
    parser.add_argument("--workers", type=int, default=min(MAX_WORKERS, spicerun.default_workers()))
    args = parser.parse_args(argv)
    if args.samples < SAMPLES:
        raise FitError(f"{args.samples} samples per point are fewer than {SAMPLES}")
    if args.workers < 1:
        raise FitError("at least one worker is needed")
    if not 0 < args.vsw < args.vdd:
        raise FitError(f"VSW of {args.vsw} V does not fit a supply of {args.vdd} V")
    if min(args.pair_w + args.tail_w + args.load_w + [args.load_l]) <= 0:
        raise FitError("every width and length must be positive")
    if spice_number(args.ibias) <= 0:
        raise FitError(f"IBIAS of {args.ibias} is not positive")
    if args.seed < 0:
        raise FitError("the base seed must not be negative")
    return args


def main(argv=None):
    try:
        args = options(argv)
        points = grid(args.pair_w, args.tail_w, args.load_w, args.load_l)
        devices = gate_devices()
        models = role_models(devices)
        kit = kit_mismatch(spicerun.MODELS, f"{args.corner}_mm", sorted(set(models.values())))
        seeds = point_seeds(points, args.seed)
        jobs = [(os.path.join(args.out, folder_name(point)), point_deck(point, seed, devices, args))
                for point, seed in zip(points, seeds)]
        check_no_spiceinit([folder for folder, _ in jobs], os.path.expanduser("~"))
        for folder, _ in jobs:
            clear_outputs(folder, args.samples)
        folders = spicerun.run_all(jobs, args.workers)
        results = [measure_point(folder, args.samples, args.vdd, args.vsw) for folder in folders]
        for folder, result in zip(folders, results):
            write_samples(folder, result)
        draws = draw_summary(points, results, kit, models)
    except (FitError, spicerun.RunError, butterfly.ButterflyError) as error:
        print(f"nm_fit: {error}", file=sys.stderr)
        return 1

    fits, errors = {}, {}
    for quantity in ("nm", "os"):
        try:
            fits[quantity] = fit_variance([areas_of(point) for point in points],
                                          [result[f"{quantity}_sigma"] ** 2 for result in results],
                                          [result["samples"] for result in results])
        except FitError as error:
            fits[quantity], errors[quantity] = None, str(error)
    report(args, points, seeds, results, fits, errors, draws, kit, models)
    path = write_csv(args.out, points, seeds, results, fits)
    print(f"\nwritten {path} and {os.path.join(args.out, 'fit.csv')}")
    if errors or not all(row["agrees"] for row in draws):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
