#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  chain_swing.py    settled swing of the chain nets of stscl_dly4
# ---------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from printed import PrintedError, read_printed  # noqa: E402

PAIRS  = (("n1", "n1_n"), ("n2", "n2_n"), ("n3", "n3_n"), ("y", "y_n"))
NAMES  = ("vsw_set",) + tuple(net for pair in PAIRS for net in pair)
STATES = {"high": "chain_1.txt", "low": "chain_0.txt"}


class SwingError(Exception):
    pass


# The swing of a net is the distance between its two settled levels, so a
# pair that moves 0.10 V on each side counts 0.10 V, not the 0.20 V of its
# difference.
def swings(high, low):
    for pair in PAIRS:
        true, complement = pair
        if not (high[true] > high[complement] and low[true] < low[complement]):
            raise SwingError(f"{true} and {complement} do not follow the input: "
                             f"{high[true]:.4f}/{high[complement]:.4f} V with it high, "
                             f"{low[true]:.4f}/{low[complement]:.4f} V with it low")
    return {net: abs(high[net] - low[net]) for pair in PAIRS for net in pair}


def figures(high, low):
    if high["vsw_set"] <= 0 or high["vsw_set"] != low["vsw_set"]:
        raise SwingError(f"the set swing is {high['vsw_set']} V and {low['vsw_set']} V")
    swing = swings(high, low)
    asym = max(abs(swing[true] - swing[complement]) for true, complement in PAIRS)
    return {"vsw_min": min(swing.values()), "asym": asym / high["vsw_set"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="settled swing of the chain nets")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("chain_swing: SIGNOFF_DIR is not set and no --folder given", file=sys.stderr)
        return 2
    try:
        levels = {state: read_printed(os.path.join(args.folder, name), NAMES)
                  for state, name in STATES.items()}
        result = figures(levels["high"], levels["low"])
    except (PrintedError, SwingError) as error:
        print(f"chain_swing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
