#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  latchslew_check.py    one latch trial again, in a deck of its own
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import latchslew  # noqa: E402
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

OUT      = os.path.join("build", "analysis", "latchslew_check")

# The bench moves its sources with alter between trials in one run. Here
# the trial's waveforms are written into the sources and ngspice's own
# measures and vectors read the outputs, so neither alter nor the bench's
# reader is used. Each figure must agree within AGREE (V).
AGREE    = 2e-3

MEASURES = """tran {step:.6g} {stop:.6g} 0 {step:.6g}
let q_first = v(q)[0]
let qn_first = v(q_n)[0]
let q_last = v(q)[length(v(q)) - 1]
let qn_last = v(q_n)[length(v(q_n)) - 1]
meas tran q_high max v(q)
meas tran q_low min v(q)
meas tran qn_high max v(q_n)
meas tran qn_low min v(q_n)
print q_first qn_first q_last qn_last q_high q_low qn_high qn_low > values.txt"""

NAMES    = ("q_first", "qn_first", "q_last", "qn_last", "q_high", "q_low", "qn_high", "qn_low")


class CheckError(Exception):
    pass


# the trial's deck, its waveforms in the sources and a plain transient
def second_deck(setup, fixture, trial, ramp_share):
    waves = latchslew.plan(setup["vdd"], trial["clock_slew"], trial["data_slew"], ramp_share, trial["load"],
                           trial["shift"], trial["old"])
    text = latchslew.deck(setup, fixture, [], ramp_share)
    text = text.replace("moved by alter before each trial", "the trial's waveforms")
    sources = {"vd": waves["data"], "vdn": waves["data_n"], "vclk": waves["clock"],
               "vclkn": waves["clock_n"]}
    for name, points in sources.items():
        text, count = re.subn(rf"^({name}\s+\S+\s+0\s+)pwl\(.*\)$",
                              lambda match: f"{match.group(1)}pwl({latchslew.pwl_text(points)})",
                              text, flags=re.M)
        if count != 1:
            raise CheckError(f"the bench's deck has {count} sources {name}")
    for name in ("cq", "cqn"):
        text, count = re.subn(rf"^({name}\s+\S+\s+0\s+)\S+$", rf"\g<1>{trial['load']:.6g}", text, flags=re.M)
        if count != 1:
            raise CheckError(f"the bench's deck has {count} loads {name}")
    block = MEASURES.format(step=waves["stop"] / latchslew.POINTS, stop=waves["stop"])
    return text.replace("set wr_singlescale\n", "set wr_singlescale\n" + block + "\n")


# the bench's figures of a trial from ngspice's measures
def figures_of(values):
    difference = values["q_last"] - values["qn_last"]
    move = max(values["q_high"] - values["q_first"], values["q_first"] - values["q_low"],
               values["qn_high"] - values["qn_first"], values["qn_first"] - values["qn_low"])
    return difference, move


def compare(values, wave):
    theirs = figures_of(values)
    ours = (float(wave["q"][-1] - wave["q_n"][-1]), latchslew.largest_move(wave))
    rows = []
    for name, mine, second in zip(("final Q - Q_N", "largest move"), ours, theirs):
        rows.append((name, abs(mine - second) <= AGREE,
                     f"bench {mine * 1e3:.2f} mV, second run {second * 1e3:.2f} mV"))
    return rows


def check(run_folder, libraries, index, out):
    names = {key: os.path.join(run_folder, f"{key}.spice") for key in ("header", "cells")}
    for path in names.values():
        if not os.path.isfile(path):
            raise CheckError(f"no {path}: give the folder of a latchslew run")
    corner = os.path.basename(os.path.normpath(run_folder))
    vdd = read_vdd(names["header"])
    path, library = latchslew.library_of(libraries, corner, vdd)
    planned = latchslew.trials(library, path)
    if not 0 <= index < len(planned):
        raise CheckError(f"trial {index} is not one of the bench's {len(planned)}")
    trial = planned[index]
    setup = {"vdd": vdd, "corner": corner, "header": os.path.abspath(names["header"]),
             "netlist": os.path.abspath(names["cells"]),
             "fixture_netlist": os.path.abspath(latchslew.FIXTURE)}
    fixture = latchslew.fixture_text(latchslew.CONFIG)
    folder = os.path.join(out, f"{corner}_trial_{index:02d}")
    text = second_deck(setup, fixture, trial, latchslew.ramp_factor(library, path))
    try:
        spicerun.run_deck(folder, text)
        values = read_printed(os.path.join(folder, "values.txt"), NAMES)
    except (spicerun.RunError, PrintedError) as error:
        raise CheckError(str(error))
    wave = latchslew.read_wave(os.path.join(run_folder, "trials", f"trial_{index:02d}.txt"))
    return trial, compare(values, wave), latchslew.verdict(trial, wave)


# the supply of a signoff header, from its .param vdd line
def read_vdd(path):
    for line in open(path):
        match = re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)", line, flags=re.I)
        if match:
            return latchslew.number(match.group(1), "vdd")
    raise CheckError(f"{path} sets no vdd")


def main(argv=None):
    parser = argparse.ArgumentParser(description="one latchslew trial in a deck of its own")
    parser.add_argument("--run", required=True, help="a latchslew run folder, named by its corner")
    parser.add_argument("--libs", nargs="+", required=True)
    parser.add_argument("--index", type=int, default=11)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        trial, rows, (passed, state) = check(args.run, args.libs, args.index, args.out)
    except (CheckError, latchslew.SlewError) as error:
        print(f"latchslew_check: {error}", file=sys.stderr)
        return 2
    for name, agrees, note in rows:
        print(f"latchslew_check: {latchslew.title(trial)}, {name}: "
              f"{'agrees' if agrees else 'DISAGREES'} ({note})")
    print(f"latchslew_check: the bench's verdict: {state}: {'pass' if passed else 'miss'}")
    return 0 if all(row[1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
