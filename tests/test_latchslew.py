# ---------------------------------------------------------------------------
#  test_latchslew.py    Liberty lookup, waveforms and verdicts of latchslew
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import latchslew  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "latchslew", "tables.lib")


def written(tmp_path, text, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def case():
    return latchslew.read_library(CASE), CASE


# ---------------------------------------------------------------------------
#  Liberty
# ---------------------------------------------------------------------------

# rows are the clock's transition, columns the data's
@pytest.mark.parametrize("clock, data, value", [(4e-6, 16e-6, 4200e-9), (16e-6, 4e-6, 9100e-9),
                                                (1e-6, 1e-6, 3000e-9)])
def test_a_table_entry_by_clock_and_data(clock, data, value):
    library, path = case()
    assert latchslew.constraint(library, path, "setup", "rise", clock, data) == pytest.approx(value)


def test_rise_and_fall_tables_stay_apart():
    library, path = case()
    assert latchslew.constraint(library, path, "setup", "fall", 4e-6, 4e-6) == pytest.approx(4600e-9)


# a template that names the data's transition first is read by its names
def test_a_template_in_the_other_order(tmp_path):
    text = open(CASE).read().replace("variable_1 : related_pin_transition",
                                     "variable_1 : constrained_pin_transition")
    text = text.replace("variable_2 : constrained_pin_transition", "variable_2 : related_pin_transition")
    path = written(tmp_path, text)
    library = latchslew.read_library(path)
    assert latchslew.constraint(library, path, "setup", "rise", 4e-6, 16e-6) == pytest.approx(9100e-9)


def test_a_scalar_holds_at_every_slew():
    library, path = case()
    for slew in latchslew.SLEWS:
        assert latchslew.constraint(library, path, "hold", "fall", slew, slew) == pytest.approx(-800e-9)


def test_a_slew_off_the_index_fails():
    library, path = case()
    with pytest.raises(latchslew.SlewError, match="no index at 2000"):
        latchslew.constraint(library, path, "setup", "rise", 2e-6, 4e-6)


def test_a_template_of_other_variables_fails(tmp_path):
    text = open(CASE).read().replace("variable_2 : constrained_pin_transition",
                                     "variable_2 : total_output_net_capacitance")
    path = written(tmp_path, text)
    with pytest.raises(latchslew.SlewError, match="indexed by"):
        latchslew.constraint(latchslew.read_library(path), path, "setup", "rise", 1e-6, 1e-6)


def test_a_missing_check_fails(tmp_path):
    text = open(CASE).read().replace("timing_type : hold_falling", "timing_type : hold_rising")
    path = written(tmp_path, text)
    with pytest.raises(latchslew.SlewError, match="0 hold_falling checks"):
        latchslew.constraint(latchslew.read_library(path), path, "hold", "rise", 1e-6, 1e-6)


def test_a_missing_template_fails(tmp_path):
    path = written(tmp_path, open(CASE).read().replace("lu_table_template(constraint_template)",
                                                        "lu_table_template(other_template)"))
    with pytest.raises(latchslew.SlewError, match="no lu_table_template constraint_template"):
        latchslew.constraint(latchslew.read_library(path), path, "setup", "rise", 1e-6, 1e-6)


def test_a_garbled_or_missing_library_fails(tmp_path):
    path = written(tmp_path, open(CASE).read()[:400])
    with pytest.raises(latchslew.SlewError, match="does not parse"):
        latchslew.read_library(path)
    with pytest.raises(latchslew.SlewError, match="No such file"):
        latchslew.read_library(str(tmp_path / "none.lib"))


def test_a_time_unit_that_is_not_handled_fails(tmp_path):
    path = written(tmp_path, open(CASE).read().replace('"1ns"', '"1fs"'))
    with pytest.raises(latchslew.SlewError, match="time_unit"):
        latchslew.constraint(latchslew.read_library(path), path, "setup", "rise", 1e-6, 1e-6)


def test_a_picosecond_library_reads_the_same(tmp_path):
    text = open(CASE).read().replace('"1ns"', '"1ps"')
    text = text.replace('"1000, 4000, 16000"', '"1000000, 4000000, 16000000"')
    text = text.replace('"3000, 3100, 3200"', '"3000000, 3100000, 3200000"')
    path = written(tmp_path, text)
    value = latchslew.constraint(latchslew.read_library(path), path, "setup", "rise", 1e-6, 4e-6)
    assert value == pytest.approx(3100e-9)


def test_the_corner_picks_one_library(tmp_path):
    slow = written(tmp_path, open(CASE).read().replace("operating_conditions(tt)", "operating_conditions(ss)")
                   .replace("nom_voltage : 0.4", "nom_voltage : 0.3"), "slow.lib")
    path, _ = latchslew.library_of([CASE, slow], "ss", 0.3)
    assert path == slow
    path, _ = latchslew.library_of([slow, CASE], "tt", 0.4)
    assert path == CASE


@pytest.mark.parametrize("corner, vdd", [("tt", 0.3), ("ff", 0.4)])
def test_no_library_of_the_corner_fails(corner, vdd):
    with pytest.raises(latchslew.SlewError, match="0 of the Liberty files"):
        latchslew.library_of([CASE], corner, vdd)


def test_two_libraries_of_one_corner_fail(tmp_path):
    copy = written(tmp_path, open(CASE).read())
    with pytest.raises(latchslew.SlewError, match="2 of the Liberty files"):
        latchslew.library_of([CASE, copy], "tt", 0.4)


# a slew between 20 and 80 % is 0.6 of the whole ramp
def test_the_ramp_of_a_slew():
    library, path = case()
    assert latchslew.ramp_factor(library, path) == pytest.approx(1 / 0.6)


def test_a_threshold_other_than_half_fails(tmp_path):
    path = written(tmp_path, open(CASE).read().replace("input_threshold_pct_fall : 50",
                                                       "input_threshold_pct_fall : 40"))
    with pytest.raises(latchslew.SlewError, match="input_threshold_pct_fall is not 50"):
        latchslew.ramp_factor(latchslew.read_library(path), path)


# ---------------------------------------------------------------------------
#  Waveforms
# ---------------------------------------------------------------------------

def middle(points):
    (_, start), (t0, _), (t1, end) = points
    return (t0 + t1) / 2, start, end


# data's 50 % point stands the shift from the clock's, before it or after it
@pytest.mark.parametrize("shift", [-3e-6, 0.7e-6, -0.7e-6, 12e-6])
def test_the_data_edge_stands_its_shift_from_the_closing_edge(shift):
    waves = latchslew.plan(0.4, 4e-6, 4e-6, 1 / 0.6, 2e-15, shift, 0)
    data_time, _, _ = middle(waves["data"])
    clock_time, clock_start, clock_end = middle(waves["clock"])
    assert data_time - clock_time == pytest.approx(shift)
    assert clock_time == pytest.approx(waves["closing"])
    assert (clock_start, clock_end) == pytest.approx((0.4, 0.2))
    assert waves["data"][1][0] > 0 and waves["clock"][1][0] > 0
    assert waves["stop"] > max(data_time, clock_time) + 25 * 200e6 * 32e-15


@pytest.mark.parametrize("old, levels", [(0, (0.2, 0.4)), (1, (0.4, 0.2))])
def test_the_data_moves_from_the_old_value_and_its_complement_mirrors(old, levels):
    waves = latchslew.plan(0.4, 1e-6, 1e-6, 1 / 0.6, 2e-15, -1e-6, old)
    _, start, end = middle(waves["data"])
    assert (start, end) == pytest.approx(levels)
    for (t, value), (t_n, value_n) in zip(waves["data"], waves["data_n"]):
        assert t == t_n and value + value_n == pytest.approx(0.6)


# each pin's ramp is its own slew over the thresholds, in either order
@pytest.mark.parametrize("clock_slew, data_slew", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_the_ramp_is_the_slew_over_the_thresholds(clock_slew, data_slew):
    waves = latchslew.plan(0.4, clock_slew, data_slew, 1 / 0.6, 2e-15, 0.0, 0)
    assert waves["clock"][2][0] - waves["clock"][1][0] == pytest.approx(clock_slew / 0.6)
    assert waves["data"][2][0] - waves["data"][1][0] == pytest.approx(data_slew / 0.6)
    assert min(waves["clock"][1][0], waves["data"][1][0]) > 0


def test_setup_moves_data_before_and_hold_after_the_value():
    library, path = case()
    planned = latchslew.trials(library, path)
    assert len(planned) == 26
    setup = [t for t in planned if t["check"] == "setup" and t["edge"] == "rise" and t["clock_slew"] == 4e-6]
    assert [t["shift"] for t in setup] == pytest.approx([-4100e-9, -4100e-9])
    hold = [t for t in planned if t["check"] == "hold" and t["edge"] == "fall"]
    assert [t["shift"] for t in hold] == pytest.approx([-800e-9] * 6)
    assert {t["load"] for t in planned} == set(latchslew.LOADS)


# the short trials take the setup at a 4 us clock and 1 us data, 0.7 of it
def test_short_trials_move_data_at_part_of_the_setup():
    library, path = case()
    short = [t for t in latchslew.trials(library, path) if t["check"] == "short"]
    assert [t["edge"] for t in short] == ["rise", "fall"]
    assert [t["shift"] for t in short] == pytest.approx([-0.7 * 4000e-9, -0.7 * 4500e-9])
    assert all(t["load"] == 40e-15 and (t["clock_slew"], t["data_slew"]) == (4e-6, 1e-6) for t in short)


def test_the_deck_alters_every_source_and_load_before_each_trial(tmp_path):
    library, path = case()
    planned = latchslew.trials(library, path)[:2]
    setup = {"vdd": 0.4, "corner": "tt", "header": "h", "netlist": "n", "fixture_netlist": "f"}
    text = latchslew.deck(setup, "* fixture", planned, 1 / 0.6)
    for name in ("vd", "vdn", "vclk", "vclkn"):
        assert text.count(f"alter @{name}[pwl]") == 2
    assert text.count("alter @cq[capacitance] = 4e-14") == 1
    assert text.count("alter @cqn[capacitance] = 2e-15") == 1
    assert "wrdata trial_01.txt" in text


# ---------------------------------------------------------------------------
#  Verdicts
# ---------------------------------------------------------------------------

def wave(final, move=0.0, start=-0.12):
    time = np.linspace(0, 1e-4, 101)
    difference = np.full_like(time, start)
    difference[50] = start + move
    difference[-1] = final
    return {"time": time, "q": 0.34 + difference / 2, "q_n": 0.34 - difference / 2}


def trial(check, old):
    return {"check": check, "old": old}


@pytest.mark.parametrize("final, passed", [(0.12, True), (-0.12, False)])
def test_setup_passes_on_the_new_value(final, passed):
    assert latchslew.verdict(trial("setup", 0), wave(final))[0] == passed
    assert latchslew.verdict(trial("setup", 1), wave(-final, start=0.12))[0] == passed


@pytest.mark.parametrize("final", [0.029, -0.029])
def test_an_undecided_end_is_a_miss(final):
    assert latchslew.verdict(trial("setup", 0), wave(final)) == (False, "undecided")
    assert latchslew.verdict(trial("hold", 0), wave(final)) == (False, "undecided")


def test_a_decided_end_just_past_the_band():
    assert latchslew.verdict(trial("setup", 0), wave(0.031))[0]


# the difference moves by twice each output's move
@pytest.mark.parametrize("move, passed", [(0.119, True), (0.121, False)])
def test_hold_passes_while_the_outputs_stand(move, passed):
    assert latchslew.verdict(trial("hold", 0), wave(-0.12, move))[0] == passed


# a short trial passes only where the latch keeps the old D
@pytest.mark.parametrize("old, final, passed", [(0, -0.12, True), (0, 0.12, False), (1, 0.12, True),
                                                (1, -0.12, False)])
def test_a_short_trial_passes_on_the_old_value(old, final, passed):
    start = -0.12 if old == 0 else 0.12
    assert latchslew.verdict(trial("short", old), wave(final, start=start))[0] == passed


def test_hold_misses_on_the_new_value():
    assert not latchslew.verdict(trial("hold", 0), wave(0.12))[0]


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(latchslew.SlewError, match="no waveform"):
        latchslew.read_wave(str(tmp_path / "trial_00.txt"))
    (tmp_path / "trial_00.txt").write_text("0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2\n1 garbled\n")
    with pytest.raises(latchslew.SlewError, match="unreadable"):
        latchslew.read_wave(str(tmp_path / "trial_00.txt"))


# ---------------------------------------------------------------------------
#  Settings
# ---------------------------------------------------------------------------

def environment(tmp_path, **changes):
    for name in ("header.spice", "cells.spice", "bias.spice"):
        (tmp_path / name).write_text("* empty\n")
    values = {"SIGNOFF_VDD": "0.4", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_settings_read_the_corner(tmp_path):
    setup = latchslew.settings(environment(tmp_path), str(tmp_path / "bias.spice"), [CASE])
    assert setup["vdd"] == 0.4 and setup["corner"] == "tt"


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_NETLIST"])
def test_a_missing_setting_fails(tmp_path, name):
    with pytest.raises(latchslew.SlewError, match=f"{name} is not set"):
        latchslew.settings(environment(tmp_path, **{name: None}), str(tmp_path / "bias.spice"), [CASE])


@pytest.mark.parametrize("vdd, message", [("0.2", "does not fit"), ("zero", "not a number")])
def test_a_supply_that_does_not_serve_fails(tmp_path, vdd, message):
    with pytest.raises(latchslew.SlewError, match=message):
        latchslew.settings(environment(tmp_path, SIGNOFF_VDD=vdd), str(tmp_path / "bias.spice"), [CASE])


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(latchslew.SlewError, match="no file"):
        latchslew.settings(environment(tmp_path), str(tmp_path / "bias.spice"), [str(tmp_path / "x.lib")])


def test_ports_in_another_order_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt stscl_latch D_N D CLK CLK_N Q Q_N VN VP VDD VSS\n.ends\n")
    with pytest.raises(latchslew.SlewError, match="has ports"):
        latchslew.check_ports(str(path))
