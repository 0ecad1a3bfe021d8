#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  div2_check.py    the div2 bench's highest clock against a second run
# ---------------------------------------------------------------------------

import argparse
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import div2  # noqa: E402
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

OUT      = os.path.join("build", "analysis", "div2_check")
NETLIST  = os.path.join("build", "extracted", "stscl_div2.spice")
FIXTURE  = os.path.join("build", "extracted", "stscl_bias.spice")
CONFIG   = os.path.join("signoff", "stscl.toml")

# The bench's figure is run again at itself and ABOVE times it. ngspice's own
# measure finds the rising zeros of Q - Q_N, so no reader of the bench is
# used. A factor of two in the figure, or a divider that does not divide at
# it, fails; a bench resolution of 2.2 % leaves the figure within 10 % of
# the true edge.
ABOVE    = 1.10
EDGES    = 8

HEADER = """* stscl_div2 second run at {khz:.6g} kHz, {corner} {vdd:g} V
.lib {models} {corner}
.temp 25
.param vdd = {vdd}
"""

MEASURES = """let dq = v(q) - v(q_n)
{measures}
print {names} > edges.txt
"""


class CheckError(Exception):
    pass


# the bench's deck with ngspice measures of the output's rising zeros
def second_deck(corner, vdd, khz, netlist, fixture, config, folder):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(HEADER.format(khz=khz, corner=corner, vdd=vdd, models=spicerun.MODELS))
    setup = {"vdd": vdd, "corner": corner, "header": os.path.abspath(header),
             "netlist": os.path.abspath(netlist), "fixture_netlist": os.path.abspath(fixture)}
    text = div2.deck(setup, div2.fixture_text(config), khz)
    begin = div2.SETTLE * 1e-3 / khz
    names = [f"edge{k}" for k in range(1, EDGES + 1)]
    measures = "\n".join(f"meas tran {name} when dq=0 rise={k} from={begin:.6g}"
                         for k, name in enumerate(names, 1))
    block = MEASURES.format(measures=measures, names=" ".join(names))
    return text.replace("wrdata wave.txt", block + "wrdata wave.txt"), names


# output periods in clock periods from the measured edges
def periods_of(edges, khz):
    period = 1e-3 / khz
    times = [edges[f"edge{k}"] for k in range(1, EDGES + 1)]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CheckError("the measured edges do not rise in time")
    return [(later - earlier) / period for earlier, later in zip(times, times[1:])]


# one run; a measure that finds too few edges makes the run fail to divide
def second_run(corner, vdd, khz, netlist, fixture, config, out):
    folder = os.path.join(out, f"{corner}_{vdd:g}_{khz:.4f}kHz")
    text, names = second_deck(corner, vdd, khz, netlist, fixture, config, folder)
    try:
        spicerun.run_deck(folder, text)
        edges = read_printed(os.path.join(folder, "edges.txt"), names)
    except (spicerun.RunError, PrintedError) as error:
        return None, str(error)
    periods = periods_of(edges, khz)
    worst = max(abs(value - 2.0) for value in periods)
    return worst <= div2.TOLERANCE, f"periods {' '.join(f'{value:.4f}' for value in periods)}"


def check(corner, vdd, khz, netlist, fixture, config, out):
    if not khz > 0:
        raise CheckError(f"the bench's figure of {khz} kHz is no clock to check")
    at, note_at = second_run(corner, vdd, khz, netlist, fixture, config, out)
    above, note_above = second_run(corner, vdd, ABOVE * khz, netlist, fixture, config, out)
    rows = [(f"{khz:.4g} kHz", "divides", at is True, note_at),
            (f"{ABOVE * khz:.4g} kHz", "fails", above is not True, note_above)]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the div2 bench's figure against a second run")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--vdd", type=float, default=0.3)
    parser.add_argument("--khz", type=float, required=True, help="the bench's fmax_khz")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--fixture", default=FIXTURE)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        rows = check(args.corner, args.vdd, args.khz, args.netlist, args.fixture, args.config,
                     args.out)
    except (CheckError, div2.Div2Error) as error:
        print(f"div2_check: {error}", file=sys.stderr)
        return 2
    for clock, wanted, passed, note in rows:
        print(f"div2_check: {args.corner} {args.vdd:g} V, {clock}: {wanted} "
              f"{'as expected' if passed else 'AGAINST the bench'} ({note})")
    return 0 if all(row[2] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
