#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  bias_startup.py    start-up of the VN and VP loops in stscl_dly4
# ---------------------------------------------------------------------------

import argparse
import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

TOLERANCE = 0.005
STOP_US   = 3000
STEP_US   = 0.5
RELEASE   = 1.0
TAIL      = 0.2
DRIFT     = 0.2
PORTS     = {"IBIAS": "ibias", "VREF": "vref", "A": "in_a", "A_N": "in_an", "Y": "out_y",
             "Y_N": "out_y_n", "VDD": "vdd", "VSS": "0"}

DECK = """* stscl_dly4 bias start-up, {corner} {vdd} V {ibias} A, {cpin} F on IBIAS
.lib {models} {corner}
.temp 25
{cells}
.param vdd = {vdd}
.param vsw = {vsw}
vdd    vdd    0  {{vdd}}
vref   vref   0  {{vdd - vsw}}
* a PMOS-like source from VDD, whose current falls to zero at the rail
bib    vdd    ibias  i = {{{ibias} * (1 - exp(-max(v(vdd) - v(ibias), -0.1) / 0.0258))}}
cpin   ibias  0  {cpin}
vina   in_a   0  {{vdd}}
vinan  in_an  0  {{vdd - vsw}}
* the array's instances at the top level, so that VN and VP can be held
{array}
* VN and VP held at their start values until the release
.model hold sw vt = 0.5 vh = 0.1 ron = 1 roff = 1e16
vhold  hold   0  pwl(0 1 {release}u 1 {release_end}u 0)
vvn0   vn_s   0  {vn0}
vvp0   vp_s   0  {vp0}
shn    vn     vn_s  hold  0  hold
shp    vp     vp_s  hold  0  hold
.control
set num_threads = 1
tran {step}u {stop}u
wrdata wave.txt v(vn) v(vp)
.endc
.end
"""


class WaveError(Exception):
    pass


# waveform file from wrdata: time and value column pairs
def read_wave(path, columns=2):
    if not os.path.isfile(path):
        raise WaveError(f"no waveform {path}")
    try:
        if os.path.getsize(path) == 0:
            raise WaveError(f"empty waveform {path}")
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"unreadable waveform {path}: {error}")
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not {2 * columns} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time not rising or values not finite")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# last time the node is farther than the tolerance from its final value
def settle_time(time, value, tolerance=TOLERANCE):
    tail = time >= time[0] + (1 - TAIL) * (time[-1] - time[0])
    if np.ptp(value[tail]) > tolerance * DRIFT:
        raise WaveError("the node is still moving at the end of the run")
    outside = np.nonzero(np.abs(value - value[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1] + 1])


# largest excursion past the final value, over the size of the step
def overshoot(value, start):
    step = value[-1] - start
    if abs(step) < 1e-6:
        raise WaveError("the node did not move: no step to judge")
    beyond = (value - value[-1]) * np.sign(step)
    return max(0.0, float(beyond.max()) / abs(step))


def measure(folder, vn0, vp0):
    time, (vn, vp) = read_wave(os.path.join(folder, "wave.txt"))
    after = time >= RELEASE * 1e-6
    time, vn, vp = time[after] - RELEASE * 1e-6, vn[after], vp[after]
    tail = time >= (1 - TAIL) * time[-1]
    try:
        settle = 1e6 * max(settle_time(time, vn), settle_time(time, vp))
    except WaveError:
        settle = None
    return {
        "vn": float(vn[-1]), "vp": float(vp[-1]), "settle_us": settle,
        "overshoot": max(overshoot(vn, vn0), overshoot(vp, vp0)),
        "swing_mv": 1e3 * max(np.ptp(vn[tail]), np.ptp(vp[tail])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up of the bias loops in stscl_dly4")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--vdd", nargs="+", type=float, default=[0.4])
    parser.add_argument("--ibias", nargs="+", default=["1n"])
    parser.add_argument("--cpin", nargs="+", default=["0"])
    parser.add_argument("--vsw", type=float, default=0.2)
    parser.add_argument("--out", default="build/analysis/bias_startup")
    parser.add_argument("--workers", type=int, default=spicerun.default_workers())
    args = parser.parse_args(argv)

    try:
        cells = spicerun.schematic_text()
        array = spicerun.top_level("stscl_dly4", PORTS)
    except spicerun.RunError as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1
    points = list(itertools.product(args.corner, args.vdd, args.ibias, args.cpin))
    jobs = []
    for corner, vdd, ibias, cpin in points:
        deck = DECK.format(corner=corner, vdd=vdd, vsw=args.vsw, ibias=ibias, cpin=cpin,
                           models=spicerun.MODELS, cells=cells, array=array, vn0=0, vp0=vdd,
                           step=STEP_US, stop=STOP_US, release=RELEASE,
                           release_end=RELEASE + 0.001)
        jobs.append((os.path.join(args.out, f"{corner}_{vdd}_{ibias}_{cpin}"), deck))
    try:
        folders = spicerun.run_all(jobs, args.workers)
        rows = [measure(folder, 0.0, vdd) for folder, (_, vdd, _, _) in zip(folders, points)]
    except (spicerun.RunError, WaveError) as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1
    print(f"corner  vdd/V  ibias  cpin   VN/V   VP/V   settle/us  overshoot  "
          f"last {TAIL * STOP_US:.0f} us p-p/mV")
    for (corner, vdd, ibias, cpin), row in zip(points, rows):
        settle = "moving" if row["settle_us"] is None else f"{row['settle_us']:.0f}"
        print(f"{corner:6s}  {vdd:5.2f}  {ibias:5s}  {cpin:5s}  {row['vn']:.3f}  {row['vp']:.3f}"
              f"  {settle:>9s}  {row['overshoot']:9.2f}  {row['swing_mv']:8.1f}")
    moving = sum(row["settle_us"] is None for row in rows)
    if moving:
        print(f"{moving} of {len(rows)} points still move after {STOP_US} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
