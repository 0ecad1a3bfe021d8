# ---------------------------------------------------------------------------
#  test_div2_check.py    second run of the divider bench's figure
# ---------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import div2_check  # noqa: E402


def edges(periods, khz=50.0):
    period, times, time = 1e-3 / khz, {}, 1e-4
    for k in range(1, div2_check.EDGES + 1):
        times[f"edge{k}"] = time
        time += periods[min(k - 1, len(periods) - 1)] * period
    return times


def test_periods_in_clock_periods():
    assert div2_check.periods_of(edges([2.0]), 50.0) == pytest.approx([2.0] * (div2_check.EDGES - 1))


def test_a_missed_edge_reads_four_clock_periods():
    found = div2_check.periods_of(edges([2.0, 2.0, 4.0, 2.0]), 50.0)
    assert found[2] == pytest.approx(4.0)


def test_edges_out_of_order_fail():
    times = edges([2.0])
    times["edge3"], times["edge4"] = times["edge4"], times["edge3"]
    with pytest.raises(div2_check.CheckError, match="do not rise"):
        div2_check.periods_of(times, 50.0)


@pytest.mark.parametrize("khz", [0.0, -43.3])
def test_no_figure_to_check_fails(tmp_path, khz):
    with pytest.raises(div2_check.CheckError, match="no clock"):
        div2_check.check("ss", 0.3, khz, "n.spice", "b.spice", "c.toml", str(tmp_path))


def test_measures_follow_the_settling_periods(tmp_path):
    config = os.path.join(ROOT, "signoff", "stscl.toml")
    text, names = div2_check.second_deck("ss", 0.3, 50.0, "n.spice", "b.spice", config, str(tmp_path))
    assert names == [f"edge{k}" for k in range(1, div2_check.EDGES + 1)]
    assert "meas tran edge1 when dq=0 rise=1 from=0.00016" in text
    assert text.index("print edge1") < text.index("wrdata wave.txt")
