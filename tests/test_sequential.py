# ---------------------------------------------------------------------------
#  test_sequential.py    plans, searches and tables of the latch and divider
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import characterise  # noqa: E402
import sequential  # noqa: E402

LEVELS = (0.1, 0.3)
SLEW   = 1e-6
LOAD   = 10e-15


# value of a piecewise-linear waveform at time t
def at(points, t):
    times, values = zip(*points)
    return float(np.interp(t, times, values))


# ---------------------------------------------------------------------------
#  Waveforms and plans
# ---------------------------------------------------------------------------

def test_edges_are_centred_on_their_times():
    ramp = sequential.ramp_of(SLEW)
    points = sequential.pwl(0.1, {5e-6: 0.3}, ramp)
    assert at(points, 5e-6) == pytest.approx(0.2)
    assert at(points, 5e-6 - ramp / 2) == pytest.approx(0.1)
    assert at(points, 5e-6 + ramp / 2) == pytest.approx(0.3)


def test_twenty_to_eighty_percent_is_the_slew():
    ramp = sequential.ramp_of(SLEW)
    assert 0.6 * ramp == pytest.approx(SLEW)


def test_overlapping_edges_fail():
    with pytest.raises(sequential.SequentialError, match="overlaps"):
        sequential.pwl(0.1, {5e-6: 0.3, 5.5e-6: 0.1}, 1e-6)


# every cut of a plan falls where its related pin is steady
@pytest.mark.parametrize("plan, role", [(sequential.data_plan, "data"),
                                        (sequential.latch_clock_plan, "clock"),
                                        (sequential.divider_plan, "clock")])
def test_cuts_fall_between_edges(plan, role):
    pairs, cuts, stop = plan(LEVELS, SLEW, LOAD)
    for cut in cuts:
        assert 0 < cut < stop
        for points in pairs.values():
            before, after = at(points, cut - 1e-9), at(points, cut + 1e-9)
            assert before == pytest.approx(after)
            assert before in (pytest.approx(0.1), pytest.approx(0.3))


def test_latch_clock_plan_holds_data_steady_at_each_rising_clock():
    pairs, cuts, stop = sequential.latch_clock_plan(LEVELS, SLEW, LOAD)
    clock, data = pairs["clock"], pairs["data"]
    rises = [time for (time, value), (_, after) in zip(clock, clock[1:]) if after > value]
    assert len(rises) == 2
    assert [at(data, time) for time in rises] == [pytest.approx(0.3), pytest.approx(0.1)]


@pytest.mark.parametrize("kind, offset", [("setup", 2e-6), ("hold", -1e-6)])
def test_constraint_plan_puts_the_data_edge_at_its_offset(kind, offset):
    pairs, stop = sequential.constraint_plan(LEVELS, SLEW, SLEW, LOAD, offset, 0, 1, kind)
    clock, data = pairs["clock"], pairs["data"]
    closing = next(time for time in np.linspace(0, stop, 200001) if at(clock, time) <= 0.2)
    moved = next(time for time in np.linspace(0, stop, 200001) if at(data, time) >= 0.2)
    wanted = -offset if kind == "setup" else offset
    assert moved - closing == pytest.approx(wanted, abs=stop / 100000)


# each pin takes its own slew, in either order
@pytest.mark.parametrize("clock_slew, data_slew", [(1e-6, 16e-6), (16e-6, 1e-6)])
def test_constraint_plan_gives_clock_and_data_their_own_ramps(clock_slew, data_slew):
    pairs, _ = sequential.constraint_plan(LEVELS, clock_slew, data_slew, LOAD, 0.0, 1, 0, "setup")
    for role, slew in (("clock", clock_slew), ("data", data_slew)):
        (_, _), (begin, first), (end, last) = pairs[role]
        assert end - begin == pytest.approx(sequential.ramp_of(slew))
        assert first - last == pytest.approx(0.2)


# the data edge stays inside the run at either end of the search
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("sign", [-1, 1])
def test_constraint_plan_holds_the_search_range(kind, sign):
    reach = sequential.search_reach(16e-6, 4e-6, 40e-15)
    pairs, stop = sequential.constraint_plan(LEVELS, 16e-6, 4e-6, 40e-15, sign * reach, 0, 1, kind)
    data_begin, data_end = pairs["data"][1][0], pairs["data"][2][0]
    assert data_begin > 0
    assert stop - data_end >= sequential.SETTLE * sequential.time_constant(40e-15)
    assert len(pairs["data"]) == len(pairs["clock"]) == 3


def test_alter_lines_move_a_pin_and_its_mirror():
    points = sequential.pwl(0.3, {5e-6: 0.1}, 1e-6)
    lines = sequential.alter_lines({("D", "D_N"): points}, LEVELS)
    assert lines == ["alter @vd[pwl] = [ 0 0.3 4.5e-06 0.3 5.5e-06 0.1 ]",
                     "alter @vd_n[pwl] = [ 0 0.1 4.5e-06 0.1 5.5e-06 0.3 ]"]


def test_a_session_deck_runs_nothing_of_its_own():
    corner = {"name": "tt", "process": "tt", "temp": 25, "vdd": 0.4}
    settings = {"corner": corner, "levels": LEVELS, "models": "m", "netlist": "n", "fixture_netlist": "f",
                "ports": "d d_n clk clk_n q q_n vn vp vdd vss", "fixture": "* fixture"}
    pairs = {("D", "D_N"): sequential.pwl(0.1, {5e-6: 0.3}, 1e-6)}
    for session, runs in ((True, 0), (False, 1)):
        text = sequential.deck(settings, sequential.LATCH, "w", "t", pairs, "", 1e-4, 2e-15, 1e-6,
                               session=session)
        assert text.count("\ntran ") == runs
        assert "vd  d  0  pwl(" in text and "cq  q  0  2e-15" in text


# ---------------------------------------------------------------------------
#  Search of a boundary
# ---------------------------------------------------------------------------

def test_boundary_within_its_resolution():
    found = sequential.boundary(lambda offset: offset >= 1.3e-6, 10e-6, 10)
    assert 1.3e-6 <= found <= 1.3e-6 + 20e-6 / 2 ** 10


def test_boundary_that_fails_even_at_the_far_end():
    with pytest.raises(sequential.SequentialError, match="fails even"):
        sequential.boundary(lambda offset: False, 10e-6)


def test_boundary_outside_the_range():
    with pytest.raises(sequential.SequentialError, match="does not span"):
        sequential.boundary(lambda offset: True, 10e-6)


@pytest.mark.parametrize("reach, steps", [(0, 10), (1e-6, 0)])
def test_boundary_refuses_a_garbled_search(reach, steps):
    with pytest.raises(sequential.SequentialError):
        sequential.boundary(lambda offset: True, reach, steps)


@pytest.mark.parametrize("edge, value", [(2e-6, 2.2e-6), (-1e-6, -0.9e-6), (0.0, sequential.FLOOR)])
def test_constraint_value_lies_on_the_safe_side(edge, value):
    assert sequential.constraint_value(edge) == pytest.approx(value)


# ---------------------------------------------------------------------------
#  Stored state and a standing output
# ---------------------------------------------------------------------------

def run(q_values, q_n_values):
    return {"q": np.array(q_values, dtype=float), "q_n": np.array(q_n_values, dtype=float)}


def test_stored_state_of_each_sense():
    assert sequential.stored(run([0.1, 0.3], [0.3, 0.1]), LEVELS) == 1
    assert sequential.stored(run([0.3, 0.1], [0.1, 0.3]), LEVELS) == 0


def test_an_undecided_state_fails():
    with pytest.raises(sequential.SequentialError, match="neither state"):
        sequential.stored(run([0.3, 0.21], [0.1, 0.19]), LEVELS)


@pytest.mark.parametrize("move, verdict", [(0.099, True), (0.101, False)])
def test_an_output_just_inside_or_past_half_its_swing(move, verdict):
    assert sequential.stands(run([0.3, 0.3 - move, 0.3], [0.1, 0.1, 0.1]), LEVELS) is verdict
    assert sequential.stands(run([0.3, 0.3, 0.3], [0.1, 0.1 + move, 0.1]), LEVELS) is verdict


# ---------------------------------------------------------------------------
#  Tables
# ---------------------------------------------------------------------------

def edge_result(rises, delay):
    out = {"delay": delay, "slew": 2 * delay, "out_rises": rises}
    back = {"delay": delay + 1e-7, "slew": 2 * delay, "out_rises": not rises}
    return {"rises": rises, "q": out, "q_n": back, "energy": 1e-15}


def grid(first_rise=True):
    return {(i, j): [edge_result(first_rise, 1e-6 * (1 + i + j)),
                     edge_result(not first_rise, 2e-6 * (1 + i + j))]
            for i in range(2) for j in range(2)}


def test_edge_arc_takes_each_output_edge():
    arcs = sequential.arc_tables(grid(), ("Q", "Q_N"), (2e-15, 10e-15), 0.3, "CLK",
                                 (None, None), "rising_edge")
    assert arcs["Q"]["type"] == "rising_edge" and arcs["Q"]["sense"] is None
    assert arcs["Q"]["cell_rise"][1][1] == pytest.approx(3e-6)
    assert arcs["Q"]["cell_fall"][1][1] == pytest.approx(6e-6)
    assert arcs["Q_N"]["cell_fall"][0][0] == pytest.approx(1.1e-6)


def test_an_output_against_its_sense_fails():
    with pytest.raises(sequential.SequentialError, match="against its negative_unate"):
        sequential.arc_tables(grid(), ("Q", "Q_N"), (2e-15, 10e-15), 0.3, "D",
                              ("negative_unate", "positive_unate"))


def test_a_grid_point_missing_an_edge_fails():
    runs = grid()
    runs[1, 1] = runs[1, 1][:1]
    with pytest.raises(sequential.SequentialError, match="no cell fall"):
        sequential.arc_tables(runs, ("Q", "Q_N"), (2e-15, 10e-15), 0.3, "CLK", (None, None))


# ---------------------------------------------------------------------------
#  Start state
# ---------------------------------------------------------------------------

def test_start_line_puts_ports_and_inner_nets():
    settings = {"ports": "CLK CLK_N Q Q_N VN VP VDD VSS",
                "start": {"Q": "vdd - 0.2", "M": "vdd"}}
    assert characterise.start_line(settings, 0.3) == ".ic v(q) = 0.1 v(xdut.m) = 0.3"


def test_no_start_key_gives_no_line():
    assert characterise.start_line({"ports": "D Q"}, 0.3) == ""


def test_a_garbled_start_level_fails():
    with pytest.raises(characterise.CharError):
        characterise.start_line({"ports": "Q", "start": {"Q": "vdd -"}}, 0.3)


# edges of a waveform between two times: (rises, falls)
def edges_between(points, begin, end):
    times = np.linspace(begin, end, 20001)
    values = np.array([at(points, time) for time in times])
    high = values > 0.2
    return int(np.sum(~high[:-1] & high[1:])), int(np.sum(high[:-1] & ~high[1:]))


# a divider's period energy holds a rising and a falling clock edge, its
# timing window the rising edge alone, each opening with the clock settled low
def test_divider_windows_hold_whole_clock_periods():
    pairs, cuts, stop = sequential.divider_plan(LEVELS, SLEW, LOAD)
    clock = pairs["clock"]
    assert edges_between(clock, cuts[0], cuts[2]) == (1, 1)
    assert edges_between(clock, cuts[2], stop) == (1, 1)
    assert edges_between(clock, cuts[0], cuts[1]) == (1, 0)
    assert edges_between(clock, cuts[2], cuts[3]) == (1, 0)
    assert at(clock, cuts[0]) == pytest.approx(0.1) and at(clock, cuts[2]) == pytest.approx(0.1)


# A latch's clock windows: each energy window holds a whole clock period, the
# closing edge, the data's move while the latch holds and the opening edge;
# each timing window the opening edge alone.
def test_latch_energy_windows_hold_whole_clock_periods():
    pairs, cuts, stop = sequential.latch_clock_plan(LEVELS, SLEW, LOAD)
    clock, data = pairs["clock"], pairs["data"]
    time = np.linspace(0, stop, 40001)
    wave = {"time": time, "clk": np.array([at(clock, t) for t in time])}
    timed, spent = characterise.grid_windows(wave, {"kind": "latch"}, "clock", cuts)
    for part in spent:
        assert edges_between(clock, part["time"][0], part["time"][-1]) == (1, 1)
        assert sum(edges_between(data, part["time"][0], part["time"][-1])) == 1
    for part in timed:
        assert edges_between(clock, part["time"][0], part["time"][-1]) == (1, 0)
    assert spent[0]["time"][0] == 0.0 and spent[1]["time"][-1] == pytest.approx(stop)


# every grid point leaves room for the settled current before the first edge
@pytest.mark.parametrize("slew", characterise.SLEWS)
@pytest.mark.parametrize("load", characterise.LOADS)
def test_latch_energy_windows_open_before_their_first_edge(slew, load):
    pairs, cuts, stop = sequential.latch_clock_plan(LEVELS, slew, load)
    time = np.linspace(0, stop, 40001)
    wave = {"time": time, "clk": np.array([at(pairs["clock"], t) for t in time]),
            "ivdd": np.full_like(time, -1e-9)}
    _, spent = characterise.grid_windows(wave, {"kind": "latch"}, "clock", cuts)
    for part in spent:
        energy = sequential.segmented_energy(part, "clk", LEVELS, 0.3, sequential.ramp_of(slew))
        assert energy == pytest.approx(0.0, abs=1e-22)


# a latch's data run keeps one window for each edge, timing and energy alike
def test_latch_data_windows_are_their_energy_windows():
    pairs, cuts, stop = sequential.data_plan(LEVELS, SLEW, LOAD)
    time = np.linspace(0, stop, 4001)
    wave = {"time": time, "d": np.array([at(pairs["data"], t) for t in time])}
    timed, spent = characterise.grid_windows(wave, {"kind": "latch"}, "data", cuts)
    assert [part["time"][0] for part in timed] == [part["time"][0] for part in spent]


# energy of a current step at an edge, less each state's own current
def test_segmented_energy_takes_each_state_less_its_own_current():
    time = np.linspace(0, 100e-6, 10001)
    clock = np.where(time < 50e-6, 0.1, 0.3)
    current = np.where(time < 50e-6, 2e-9, 2.1e-9)
    pulse = (time >= 50e-6) & (time < 51e-6)
    current = current + np.where(pulse, 1e-9, 0.0)
    part = {"time": time, "clk": clock, "ivdd": -current}
    energy = sequential.segmented_energy(part, "clk", LEVELS, 0.3, 1e-6)
    assert energy == pytest.approx(0.3 * 1e-9 * 1e-6, rel=0.02)
    assert sequential.segmented_energy(dict(part, ivdd=-(current - np.where(pulse, 1e-9, 0.0))),
                                       "clk", LEVELS, 0.3, 1e-6) == pytest.approx(0.0, abs=1e-18)


def test_segmented_energy_needs_an_edge():
    time = np.linspace(0, 1e-5, 101)
    part = {"time": time, "clk": np.full_like(time, 0.1), "ivdd": np.full_like(time, -2e-9)}
    with pytest.raises(sequential.SequentialError, match="no edge"):
        sequential.segmented_energy(part, "clk", LEVELS, 0.3, 1e-6)
