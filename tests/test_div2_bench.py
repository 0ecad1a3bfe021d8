# ---------------------------------------------------------------------------
#  test_div2_bench.py    edges, periods and search of the divider bench
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import div2  # noqa: E402

PERIOD = 1e-5


# ---------------------------------------------------------------------------
#  Synthetic outputs
# ---------------------------------------------------------------------------

# Q - Q_N of a divider: a square wave of the given output periods (in clock
# periods) with RC edges, sampled finely
def divided(periods, tau=0.05 * PERIOD, swing=0.2, points_per=400):
    edges = [0.5 * PERIOD]
    for period in periods:
        edges.append(edges[-1] + period * PERIOD / 2)
    stop = edges[-1] + PERIOD
    time = np.linspace(0, stop, int(stop / PERIOD * points_per))
    level = np.full_like(time, -swing)
    for k, edge in enumerate(edges):
        target = swing if k % 2 == 0 else -swing
        after = time >= edge
        level[after] = target - (target - level[after][0]) * np.exp(-(time[after] - edge) / tau)
    return time, level


def rising_zeros(periods):
    time, difference = divided(periods)
    return div2.rising_edges(time, difference)


# ---------------------------------------------------------------------------
#  Edges and periods
# ---------------------------------------------------------------------------

def test_a_steady_divider_gives_two_clock_periods():
    edges = rising_zeros([2.0] * 24)
    periods = div2.output_periods(edges, PERIOD)
    assert len(periods) >= div2.least_periods()
    assert periods == pytest.approx(2.0, abs=1e-3)
    assert div2.divides(periods)


def test_edges_are_timed_at_the_zero():
    time, difference = divided([2.0] * 4, tau=1e-9)
    edges = div2.rising_edges(time, difference)
    assert edges[0] == pytest.approx(0.5 * PERIOD, abs=PERIOD / 200)


# a wiggle that never reaches the hysteresis band is no edge
def test_a_small_wiggle_is_no_edge():
    time = np.linspace(0, 10 * PERIOD, 4001)
    difference = -0.2 + 0.04 * np.sin(2 * math.pi * time / PERIOD)
    assert len(div2.rising_edges(time, difference)) == 0


@pytest.mark.parametrize("error, verdict", [(0.019, True), (0.021, False)])
def test_a_period_just_inside_or_past_the_limit(error, verdict):
    periods = np.array([2.0] * 6 + [2.0 + error, 2.0 - error])
    assert div2.divides(periods) is verdict


# the worst period is found wherever it stands, first or last
@pytest.mark.parametrize("order", [(2.05, 2.0, 2.01), (2.01, 2.0, 2.05)])
def test_worst_period_in_either_order(order):
    periods = np.array(list(order) + [2.0] * 5)
    worst, count = div2.judge(periods)
    assert worst == pytest.approx(0.05)
    assert count == 8


# a missed clock edge makes one period of four clock periods
def test_a_missing_edge_fails():
    edges = rising_zeros([2.0] * 10 + [4.0] + [2.0] * 10)
    periods = div2.output_periods(edges, PERIOD)
    assert not div2.divides(periods)


def test_too_few_periods_fail():
    worst, count = div2.judge(np.array([2.0] * (div2.least_periods() - 1)))
    assert worst == math.inf
    assert not div2.divides(np.array([2.0] * (div2.least_periods() - 1)))


def test_a_divider_that_holds_fails():
    time = np.linspace(0, 30 * PERIOD, 6001)
    periods = div2.output_periods(div2.rising_edges(time, np.full_like(time, 0.2)), PERIOD)
    assert not div2.divides(periods)


# ---------------------------------------------------------------------------
#  Search
# ---------------------------------------------------------------------------

def test_search_finds_a_threshold_within_its_resolution():
    tried = []

    def trial(khz):
        tried.append(khz)
        return khz <= 70.0
    found = div2.search(trial)
    resolution = (div2.HIGHEST / div2.LOWEST) ** (1 / 2 ** div2.STEPS)
    assert found <= 70.0 and found * resolution >= 70.0
    assert len(tried) == div2.STEPS + 1


def test_search_gives_zero_when_the_lowest_clock_fails():
    assert div2.search(lambda khz: False) == 0.0


def test_search_never_passes_the_highest_clock():
    assert div2.search(lambda khz: True) < div2.HIGHEST


@pytest.mark.parametrize("bounds", [(0, 256, 7), (256, 16, 7), (16, 256, 0)])
def test_search_refuses_a_garbled_range(bounds):
    with pytest.raises(div2.Div2Error):
        div2.search(lambda khz: True, *bounds)


# ---------------------------------------------------------------------------
#  Inputs
# ---------------------------------------------------------------------------

def environment(tmp_path, **changes):
    for name in ("header.spice", "cells.spice", "bias.spice"):
        (tmp_path / name).write_text("* stub\n")
    values = {"SIGNOFF_VDD": "0.3", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_settings_need_the_signoff_environment(tmp_path):
    with pytest.raises(div2.Div2Error, match="SIGNOFF_HEADER"):
        div2.settings(environment(tmp_path, SIGNOFF_HEADER=None), str(tmp_path / "bias.spice"))


@pytest.mark.parametrize("vdd", ["zero", "0.15"])
def test_settings_refuse_a_garbled_or_too_low_supply(tmp_path, vdd):
    with pytest.raises(div2.Div2Error):
        div2.settings(environment(tmp_path, SIGNOFF_VDD=vdd), str(tmp_path / "bias.spice"))


def test_settings_need_the_fixture_netlist(tmp_path):
    with pytest.raises(div2.Div2Error, match="no file"):
        div2.settings(environment(tmp_path), str(tmp_path / "none.spice"))


def test_ports_in_the_schematic_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt stscl_div2 CLK CLK_N Q Q_N VN VP VDD VSS\n.ends\n")
    div2.check_ports(str(path))
    path.write_text(".subckt stscl_div2 CLK_N CLK Q Q_N VN VP VDD VSS\n.ends\n")
    with pytest.raises(div2.Div2Error, match="has ports"):
        div2.check_ports(str(path))


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt stscl_buf A A_N Y Y_N VN VP VDD VSS\n.ends\n")
    with pytest.raises(div2.Div2Error, match="no subcircuit"):
        div2.check_ports(str(path))


def test_fixture_comes_from_the_configuration():
    text = div2.fixture_text(os.path.join(ROOT, "signoff", "stscl.toml"))
    assert "stscl_bias" in text and "1n" in text


@pytest.mark.parametrize("content, message", [
    ("[[cell]]\nname = \"stscl_div2\"\n", "no fixture"),
    ("[[cell]]\nname = \"stscl_buf\"\n", "not a cell"),
    ("[[cell]\nname = ", "stscl.toml"),
])
def test_fixture_of_a_garbled_configuration_fails(tmp_path, content, message):
    path = tmp_path / "stscl.toml"
    path.write_text(content)
    with pytest.raises(div2.Div2Error, match=message):
        div2.fixture_text(str(path))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(div2.Div2Error, match="no waveform"):
        div2.read_wave(str(tmp_path / "wave.txt"))


@pytest.mark.parametrize("content", ["0 1 2\n1 2 3\n2 3 4\n", "0 1 2 3 nan\n1 1 1 1 1\n2 1 1 1 1\n",
                                     "x y\n"])
def test_garbled_waveform_fails(tmp_path, content):
    path = tmp_path / "wave.txt"
    path.write_text(content)
    with pytest.raises(div2.Div2Error):
        div2.read_wave(str(path))


def test_deck_clock_and_window():
    setup = {"vdd": 0.3, "corner": "ss", "header": "h.spice", "netlist": "n.spice",
             "fixture_netlist": "b.spice"}
    text = div2.deck(setup, "xfix a b c", 50.0)
    assert "pulse(0.1 0.3 1e-05 2e-06 2e-06 8e-06 2e-05)" in text
    assert f"tran {2e-05 / div2.STEPS_PER:.6g} {24 * 2e-05:.6g}" in text
    with pytest.raises(div2.Div2Error):
        div2.deck(setup, "", 0.0)
