#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  divchain_check.py    the chain bench's edges against ngspice's measures
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import divchain  # noqa: E402
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

OUT      = os.path.join("build", "analysis", "divchain_check")
NETLIST  = os.path.join("build", "extracted", "stscl_div2.spice")

# ngspice's own measure finds the rising zeros of each tap in the judged
# window, with no hysteresis, so no reader of the bench is used. Each must
# lie within AGREE input periods of the bench's edge of the same rank.
AGREE    = 0.01

HEADER = """* divider chain second run, {corner} {vdd:g} V
.lib {models} {corner}
.temp 25
.param vdd = {vdd}
"""

MEASURES = """{differences}
{measures}
print {names} > edges.txt
"""


class CheckError(Exception):
    pass


# rising edges of a ratio-K tap that the window holds in full
def due(ratio, judged=divchain.JUDGED):
    return judged // ratio


# the bench's deck with ngspice measures of each tap's rising zeros
def second_deck(corner, vdd, ibias, netlist, fixture, driver, folder):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(HEADER.format(corner=corner, vdd=vdd, models=spicerun.MODELS))
    setup = {"vdd": vdd, "ibias": ibias, "corner": corner, "header": os.path.abspath(header),
             "netlist": os.path.abspath(netlist), "driver_netlist": os.path.abspath(driver),
             "fixture_netlist": os.path.abspath(fixture), "folder": folder}
    text = divchain.deck(setup)
    period, _ = divchain.plan(ibias)
    begin = divchain.SETTLE * period
    differences, measures, names = [], [], {}
    for tap, q, q_n, ratio in divchain.TAPS:
        differences.append(f"let d{tap} = v({q}) - v({q_n})")
        names[tap] = [f"{tap}_r{k}" for k in range(1, due(ratio) + 1)]
        measures += [f"meas tran {name} when d{tap}=0 rise={k} from={begin:.6g}"
                     for k, name in enumerate(names[tap], 1)]
    every = [name for tap in names for name in names[tap]]
    block = MEASURES.format(differences="\n".join(differences), measures="\n".join(measures),
                            names=" ".join(every))
    return text.replace("wrdata wave.txt", block + "wrdata wave.txt"), names


# each tap's measured edges against the bench's of the same rank, in input periods
def compare(measured, wave, period):
    begin = divchain.SETTLE * period
    rows = []
    for tap, q, q_n, ratio in divchain.TAPS:
        ours = divchain.rising_edges(wave["time"], wave[q] - wave[q_n])
        ours = ours[ours >= begin]
        theirs = np.array(measured[tap])
        if len(ours) < len(theirs):
            rows.append((tap, False, f"the bench finds {len(ours)} edges, ngspice {len(theirs)} or more"))
            continue
        worst = float(np.max(np.abs(ours[: len(theirs)] - theirs))) / period
        intervals = np.diff(theirs) / period
        rows.append((tap, worst <= AGREE,
                     f"{len(theirs)} edges, worst distance {worst:.4f} input periods, measured "
                     f"intervals {np.min(intervals):.3f} to {np.max(intervals):.3f} input periods"))
    return rows


def check(corner, vdd, ibias, netlist, fixture, driver, out):
    if not divchain.IBIAS_LOW <= ibias <= divchain.IBIAS_HIGH:
        raise CheckError(f"IBIAS of {ibias:.3g} A lies outside the bench's range")
    folder = os.path.join(out, f"{corner}_{vdd:g}_{ibias:.3g}")
    text, names = second_deck(corner, vdd, ibias, netlist, fixture, driver, folder)
    every = [name for tap in names for name in names[tap]]
    try:
        spicerun.run_deck(folder, text)
        values = read_printed(os.path.join(folder, "edges.txt"), every)
        wave = divchain.read_wave(os.path.join(folder, "wave.txt"))
    except (spicerun.RunError, PrintedError, divchain.ChainError) as error:
        raise CheckError(str(error))
    measured = {tap: [values[name] for name in names[tap]] for tap in names}
    period, _ = divchain.plan(ibias)
    counts = divchain.judge(wave, period)
    return compare(measured, wave, period), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="the chain bench's edges against a second run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.4)
    parser.add_argument("--ibias", type=float, default=1e-9)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--fixture", default=divchain.FIXTURE)
    parser.add_argument("--driver", default=divchain.DRIVER)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        rows, counts = check(args.corner, args.vdd, args.ibias, args.netlist, args.fixture,
                             args.driver, args.out)
    except (CheckError, divchain.ChainError) as error:
        print(f"divchain_check: {error}", file=sys.stderr)
        return 2
    for tap, agrees, note in rows:
        print(f"divchain_check: {args.corner} {args.vdd:g} V {args.ibias:.3g} A, {tap}: "
              f"{'agrees' if agrees else 'DISAGREES'} ({note}); bench: {counts[tap]} wrong edges")
    return 0 if all(row[1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
