# ---------------------------------------------------------------------------
#  test_divchain_check.py    second run of the chain bench's edges
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import divchain_check  # noqa: E402
from test_divchain import PERIOD, steady, wave_of  # noqa: E402

RISES = {"div2": steady(2), "div4": steady(4, 0.6), "div8": steady(8, 0.9)}

# the synthetic taps' RC edges cross zero tau ln 2 after they start
ZERO  = 2e-6 * math.log(2)


def measured_from(rises, shift=0.0):
    begin = divchain_check.divchain.SETTLE * PERIOD
    found = {}
    for tap, _, _, ratio in divchain_check.divchain.TAPS:
        moved = [t + ZERO + shift * ratio * PERIOD for t in rises[tap]]
        times = [t for t in moved if t >= begin]
        found[tap] = times[: divchain_check.due(ratio)]
    return found


def test_edges_that_agree():
    rows = divchain_check.compare(measured_from(RISES), wave_of(RISES), PERIOD)
    assert [row[1] for row in rows] == [True, True, True]


# falling edges in place of rising ones lie half an interval away
def test_edges_of_the_other_sense_disagree():
    rows = divchain_check.compare(measured_from(RISES, shift=0.5), wave_of(RISES), PERIOD)
    assert [row[1] for row in rows] == [False, False, False]


@pytest.mark.parametrize("offset, agrees", [(0.009, True), (0.011, False)])
def test_a_distance_just_inside_or_past_the_limit(offset, agrees):
    measured = measured_from(RISES)
    measured["div4"] = list(np.array(measured["div4"]) + offset * PERIOD)
    rows = dict((tap, ok) for tap, ok, _ in divchain_check.compare(measured, wave_of(RISES), PERIOD))
    assert rows == {"div2": True, "div4": agrees, "div8": True}


def test_fewer_bench_edges_than_measured_disagree():
    thin = dict(RISES, div8=RISES["div8"][:2])
    rows = dict((tap, ok) for tap, ok, _ in divchain_check.compare(measured_from(RISES),
                                                                   wave_of(thin), PERIOD))
    assert rows["div8"] is False


def test_the_deck_measures_every_due_edge(tmp_path):
    text, names = divchain_check.second_deck("tt", 0.4, 1e-9, "n.spice", "b.spice", "d.spice",
                                             str(tmp_path))
    assert names["div8"] == [f"div8_r{k}" for k in range(1, 34 // 8 + 1)]
    assert "meas tran div2_r1 when ddiv2=0 rise=1 from=0.002" in text
    assert "let ddiv8 = v(q3) - v(q3_n)" in text
    assert text.index("print div2_r1") < text.index("wrdata wave.txt")


def test_an_ibias_outside_the_bench_fails(tmp_path):
    with pytest.raises(divchain_check.CheckError, match="outside"):
        divchain_check.check("tt", 0.4, 5e-9, "n", "b", "d", str(tmp_path))
