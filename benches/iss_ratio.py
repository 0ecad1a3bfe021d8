#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  iss_ratio.py    buffer tail current over IBIAS from supply currents
# ---------------------------------------------------------------------------
"""Reads the currents that benches/iss.sp prints and prints iss.ratio.

The array's supply current less a lone bias slice's is the buffers' tail
current, because the two bias slices sit at the same operating point.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from printed import PrintedError as BenchError, read_printed  # noqa: E402

NAMES = ("i_array", "i_lone", "i_ref")


# current file
def read_currents(path):
    return read_printed(path, NAMES)


# ratio
def tail_ratio(values, buffers):
    if buffers < 1:
        raise BenchError(f"buffer count must be at least 1, not {buffers}")
    if values["i_ref"] <= 0:
        raise BenchError(f"IBIAS current is {values['i_ref']:.4g} A, not positive")
    if values["i_lone"] <= 0 or values["i_array"] <= 0:
        raise BenchError("a supply current is not positive: the bias slice is not running")
    return (values["i_array"] - values["i_lone"]) / (buffers * values["i_ref"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--buffers", type=int, default=4)
    parser.add_argument("--file", default=None,
                        help="current file (default: $SIGNOFF_DIR/iss_currents.txt)")
    args = parser.parse_args(argv)
    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("iss_ratio: SIGNOFF_DIR is not set and no --file given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "iss_currents.txt")
    try:
        ratio = tail_ratio(read_currents(path), args.buffers)
    except BenchError as error:
        print(f"iss_ratio: {error}", file=sys.stderr)
        return 1
    print(f"ratio = {ratio:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
