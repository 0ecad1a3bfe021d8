# ---------------------------------------------------------------------------
#  test_bias_currents.py    bias branch reader, spreads and decks
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import bias_currents  # noqa: E402


def point_text(scale=1.0, **changes):
    values = {name: 1e-9 * scale for name, _, _ in bias_currents.BRANCHES}
    values.update({"pin_error": 0.001, "nx_error": -0.002, "vn": 0.15, "vp": 0.23})
    values.update(changes)
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def test_point_reads_currents_over_ibias(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(point_text(2.0, vn_output=3e-9))
    point = bias_currents.read_point(str(path), 1e-9)
    assert point["copy"] == pytest.approx(2.0)
    assert point["vn_output"] == pytest.approx(3.0)
    assert point["nx_error"] == pytest.approx(-0.002)


@pytest.mark.parametrize("text", ["", "copy = 1e-9\n", point_text() + "extra = 1\n",
                                  point_text().replace("1.000000e-09", "abc", 1),
                                  point_text().replace("1.000000e-09", "nan", 1)])
def test_garbled_point_fails(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(bias_currents.CurrentsError):
        bias_currents.read_point(str(path), 1e-9)


def test_missing_point_fails(tmp_path):
    with pytest.raises(bias_currents.CurrentsError, match="no file"):
        bias_currents.read_point(str(tmp_path / "none.txt"), 1e-9)


# least and greatest, with the extremes in either order
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_takes_least_and_greatest(order):
    points = [{"copy": 0.32, "vn": 0.19}, {"copy": 0.36, "vn": 0.07}]
    low, high = bias_currents.spread([points[k] for k in order])["copy"]
    assert (low, high) == (0.32, 0.36)
    assert bias_currents.spread([points[k] for k in order])["vn"] == (0.07, 0.19)


def test_spread_of_nothing_fails():
    with pytest.raises(bias_currents.CurrentsError):
        bias_currents.spread([])


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("100p", 1e-10)])
def test_ibias_value(text, value):
    assert bias_currents.ibias_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "1", "1u", "xn"])
def test_garbled_ibias_fails(text):
    with pytest.raises(bias_currents.CurrentsError):
        bias_currents.ibias_value(text)


def test_deck_sets_vref_below_the_supply():
    text = bias_currents.deck("ss", 0.3, "1n", "* cell")
    assert "vref   vref   0      0.1\n" in text
    assert "@m.xbias.xanq.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert ".lib " in text and " ss\n" in text
