# ---------------------------------------------------------------------------
#  test_divchain.py    edges, wrong-edge counts and deck of the chain bench
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import divchain  # noqa: E402

PERIOD = 200e-6
TOL    = divchain.TOLERANCE * PERIOD


# ---------------------------------------------------------------------------
#  Synthetic taps
# ---------------------------------------------------------------------------

# Q - Q_N of a tap whose rising edges stand at the given times, with a
# falling edge half an interval later and RC edges
def tap(rises, stop, interval, swing=0.2, tau=2e-6, points=20000):
    time = np.linspace(0, stop, points)
    level = np.full_like(time, -swing)
    edges = sorted([(t, swing) for t in rises] + [(t + interval / 2, -swing) for t in rises])
    for edge, target in edges:
        after = time >= edge
        if after.any():
            level[after] = target - (target - level[after][0]) * np.exp(-(time[after] - edge) / tau)
    return time, level


def steady(ratio, first=0.3, count=None, settle=divchain.SETTLE, judged=divchain.JUDGED):
    stop = (settle + judged) * PERIOD
    count = count or int(stop / (ratio * PERIOD)) + 1
    return [(first + k * ratio) * PERIOD for k in range(count) if (first + k * ratio) * PERIOD < stop]


def wave_of(rises_by_tap):
    stop = (divchain.SETTLE + divchain.JUDGED) * PERIOD
    wave = {}
    for name, q, q_n, ratio in divchain.TAPS:
        time, difference = tap(rises_by_tap[name], stop, ratio * PERIOD)
        wave["time"] = time
        wave[q] = difference / 2
        wave[q_n] = -difference / 2
    wave["ck"] = wave["ck_n"] = np.zeros_like(wave["time"])
    return wave


# ---------------------------------------------------------------------------
#  Edges
# ---------------------------------------------------------------------------

def test_rising_edges_are_timed_at_the_zero():
    time, difference = tap([50e-6, 450e-6], 1e-3, 400e-6, tau=1e-9)
    assert divchain.rising_edges(time, difference) == pytest.approx([50e-6, 450e-6], abs=1e-7)


# a falling edge is no rising edge: the sense of Q - Q_N counts
def test_falling_edges_are_not_counted():
    time, difference = tap([50e-6], 1e-3, 400e-6)
    assert len(divchain.rising_edges(time, -difference)) == 1
    assert divchain.rising_edges(time, -difference)[0] == pytest.approx(250e-6 + 2e-6 * math.log(2),
                                                                        abs=1e-7)


# the first pass starts above the band's lower edge, so it counts no edge
@pytest.mark.parametrize("amplitude, edges", [(0.019, 0), (0.021, 4)])
def test_a_wiggle_counts_only_past_the_hysteresis(amplitude, edges):
    time = np.linspace(0, 5 * PERIOD, 20001)
    difference = amplitude * np.sin(2 * math.pi * time / PERIOD - 0.1)
    assert len(divchain.rising_edges(time, difference)) == edges


# ---------------------------------------------------------------------------
#  Wrong edges
# ---------------------------------------------------------------------------

def test_a_steady_tap_has_no_wrong_edge():
    edges = np.array(steady(8))
    assert divchain.wrong_edges(edges, 10 * PERIOD, 44 * PERIOD, 8 * PERIOD, TOL) == 0


# A tap that follows its clock (ratio 2 where 4 is due): every edge after
# the first comes short of the interval.
def test_a_tap_that_follows_its_clock():
    edges = np.array(steady(2))
    found = divchain.wrong_edges(edges, 10 * PERIOD, 44 * PERIOD, 4 * PERIOD, TOL)
    inside = np.sum((edges >= 10 * PERIOD) & (edges <= 44 * PERIOD))
    assert found == inside - 1


def test_a_tap_that_never_moves_misses_every_edge():
    found = divchain.wrong_edges(np.array([]), 10 * PERIOD, 44 * PERIOD, 8 * PERIOD, TOL)
    assert found == math.ceil((34 - 8 - divchain.TOLERANCE) / 8)


@pytest.mark.parametrize("shift, wrong", [(0.24, 0), (0.26, 2)])
def test_an_early_edge_just_inside_or_past_the_tolerance(shift, wrong):
    edges = np.array(steady(4))
    edges[5] -= shift * PERIOD
    assert divchain.wrong_edges(edges, 10 * PERIOD, 44 * PERIOD, 4 * PERIOD, TOL) == wrong


@pytest.mark.parametrize("first, wrong", [(8.24, 0), (8.26, 1)])
def test_the_window_start_counts_as_a_gap(first, wrong):
    edges = np.array([(10 + first + 8 * k) * PERIOD for k in range(4)])
    assert divchain.wrong_edges(edges, 10 * PERIOD, 44 * PERIOD, 8 * PERIOD, TOL) == wrong


def test_a_missing_edge_at_the_end_counts():
    edges = np.array(steady(4))
    kept = edges[edges < 40 * PERIOD]
    assert divchain.wrong_edges(kept, 10 * PERIOD, 44 * PERIOD, 4 * PERIOD, TOL) == 1


@pytest.mark.parametrize("begin, end, tolerance", [(1.0, 1.0, TOL), (2.0, 1.0, TOL),
                                                   (0.0, 1.0, 0.0), (0.0, 1.0, 8 * PERIOD)])
def test_a_window_or_tolerance_that_makes_no_sense_fails(begin, end, tolerance):
    with pytest.raises(divchain.ChainError, match="no judgement"):
        divchain.wrong_edges(np.array([0.5]), begin, end, 8 * PERIOD, tolerance)


# ---------------------------------------------------------------------------
#  A whole run
# ---------------------------------------------------------------------------

def test_a_dividing_chain_judges_clean():
    wave = wave_of({"div2": steady(2), "div4": steady(4, 0.6), "div8": steady(8, 0.9)})
    assert divchain.judge(wave, PERIOD) == {"div2": 0, "div4": 0, "div8": 0}


# the counts stay with their taps, whichever tap is wrong
@pytest.mark.parametrize("wrong_tap", ["div2", "div8"])
def test_counts_stay_with_their_tap(wrong_tap):
    rises = {"div2": steady(2), "div4": steady(4, 0.6), "div8": steady(8, 0.9)}
    rises[wrong_tap] = steady(1)
    counts = divchain.judge(wave_of(rises), PERIOD)
    assert counts[wrong_tap] > 0
    assert sum(counts.values()) == counts[wrong_tap]


def test_a_run_that_stops_short_fails():
    wave = wave_of({"div2": steady(2), "div4": steady(4), "div8": steady(8)})
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(divchain.ChainError, match="before the window's end"):
        divchain.judge(short, PERIOD)


def test_fewer_judged_periods_than_the_least_fail():
    wave = wave_of({"div2": steady(2), "div4": steady(4), "div8": steady(8)})
    with pytest.raises(divchain.ChainError, match="fewer than"):
        divchain.judge(wave, PERIOD, judged=divchain.LEAST_JUDGED - 1)


# the least swing is found on whichever tap has it
@pytest.mark.parametrize("small_tap", ["div2", "div8"])
def test_least_swing_in_either_order(small_tap):
    wave = wave_of({"div2": steady(2), "div4": steady(4, 0.6), "div8": steady(8, 0.9)})
    for name, q, q_n, _ in divchain.TAPS:
        if name == small_tap:
            wave[q], wave[q_n] = wave[q] * 0.3, wave[q_n] * 0.3
    assert divchain.least_swing(wave, PERIOD) == pytest.approx(0.06, rel=1e-3)


def test_least_swing_of_an_empty_window_fails():
    wave = wave_of({"div2": steady(2), "div4": steady(4), "div8": steady(8)})
    with pytest.raises(divchain.ChainError, match="no samples"):
        divchain.least_swing(wave, PERIOD, settle=100)


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(divchain.ChainError, match="no waveform"):
        divchain.read_wave(str(tmp_path / "wave.txt"))
    (tmp_path / "wave.txt").write_text("0 0.1 0.2\n1 garbled 0.3\n")
    with pytest.raises(divchain.ChainError, match="unreadable"):
        divchain.read_wave(str(tmp_path / "wave.txt"))


# ---------------------------------------------------------------------------
#  Settings, ports and deck
# ---------------------------------------------------------------------------

def environment(tmp_path, **changes):
    for name in ("header.spice", "cells.spice", "buf.spice", "bias.spice"):
        (tmp_path / name).write_text("* empty\n")
    values = {"SIGNOFF_VDD": "0.4", "SIGNOFF_IBIAS": "100p", "SIGNOFF_CORNER": "tt",
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_settings_read_the_supply_and_bias(tmp_path):
    setup = divchain.settings(environment(tmp_path), str(tmp_path / "bias.spice"),
                              str(tmp_path / "buf.spice"))
    assert setup["vdd"] == pytest.approx(0.4)
    assert setup["ibias"] == pytest.approx(1e-10)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_IBIAS": None}, "SIGNOFF_IBIAS is not set"),
    ({"SIGNOFF_IBIAS": "1x"}, "not a SPICE number"),
    ({"SIGNOFF_VDD": "0.19"}, "does not fit"),
    ({"SIGNOFF_IBIAS": "2.1n"}, "outside"),
    ({"SIGNOFF_IBIAS": "49p"}, "outside"),
])
def test_bad_settings_fail(tmp_path, changes, message):
    with pytest.raises(divchain.ChainError, match=message):
        divchain.settings(environment(tmp_path, **changes), str(tmp_path / "bias.spice"),
                          str(tmp_path / "buf.spice"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(divchain.ChainError, match="no file"):
        divchain.settings(environment(tmp_path), str(tmp_path / "nobias.spice"),
                          str(tmp_path / "buf.spice"))


def test_ports_in_another_order_fail(tmp_path):
    setup = divchain.settings(environment(tmp_path), str(tmp_path / "bias.spice"),
                              str(tmp_path / "buf.spice"))
    (tmp_path / "cells.spice").write_text(".subckt stscl_div2 CLK_N CLK Q Q_N VN VP VDD VSS\n.ends\n")
    (tmp_path / "buf.spice").write_text(".subckt stscl_buf A A_N Y Y_N VN VP VDD VSS\n.ends\n")
    (tmp_path / "bias.spice").write_text(".subckt stscl_bias IBIAS VREF VN VP VDD VSS\n.ends\n")
    with pytest.raises(divchain.ChainError, match="not CLK CLK_N"):
        divchain.check_ports(setup)


def test_the_deck_stretches_its_clock_with_ibias(tmp_path):
    setup = divchain.settings(environment(tmp_path), str(tmp_path / "bias.spice"),
                              str(tmp_path / "buf.spice"))
    text = divchain.deck(setup)
    assert "pulse(0.2 0.4 0.001 6.66667e-05 6.66667e-05 0.000933333 0.002)" in text
    assert "tran 2e-05 0.088 0 2e-05" in text
    assert "iib    vdd    ibias  1e-10" in text
    assert "xd2    q1  q1_n  q2  q2_n" in text
    assert "xload  q3  q3_n  y  y_n" in text


# the bench prints each tap and the sum, and fails on a failed run
def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    values = environment(tmp_path, SIGNOFF_IBIAS="1n")
    for name, ports in (("cells.spice", "stscl_div2 CLK CLK_N Q Q_N VN VP VDD VSS"),
                        ("buf.spice", "stscl_buf A A_N Y Y_N VN VP VDD VSS"),
                        ("bias.spice", "stscl_bias IBIAS VREF VN VP VDD VSS")):
        (tmp_path / name).write_text(f".subckt {ports}\n.ends\n")
    monkeypatch.setattr(os, "environ", values)
    wave = wave_of({"div2": steady(2), "div4": steady(4, 0.6), "div8": steady(1, 0.9)})

    def fake_run(folder, text):
        os.makedirs(folder, exist_ok=True)
        columns = [wave["time"]] + [wave[name] for name in divchain.NAMES]
        np.savetxt(os.path.join(folder, "wave.txt"), np.column_stack(columns))
        return folder

    monkeypatch.setattr(divchain.spicerun, "run_deck", fake_run)
    assert divchain.main(["--fixture", str(tmp_path / "bias.spice"),
                          "--driver", str(tmp_path / "buf.spice")]) == 0
    printed = capsys.readouterr().out
    assert "div2_wrong = 0" in printed and "div4_wrong = 0" in printed
    assert "div8_wrong = 0" not in printed and "wrong_edges = 0" not in printed
    assert "swing_min = 0.2" in printed

    def failed_run(folder, text):
        raise divchain.spicerun.RunError("ngspice failed")

    monkeypatch.setattr(divchain.spicerun, "run_deck", failed_run)
    assert divchain.main(["--fixture", str(tmp_path / "bias.spice"),
                          "--driver", str(tmp_path / "buf.spice")]) == 1
