# ---------------------------------------------------------------------------
#  test_latchslew_check.py    second run of one latch trial
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import latchslew_check  # noqa: E402

latchslew = latchslew_check.latchslew
CASE = os.path.join(ROOT, "tests", "cases", "latchslew", "tables.lib")
SETUP = {"vdd": 0.4, "corner": "tt", "header": "h.spice", "netlist": "n.spice", "fixture_netlist": "f.spice"}


def wave(first=-0.12, final=0.12, bump=0.0):
    time = np.linspace(0, 1e-4, 101)
    difference = np.full_like(time, first)
    difference[40] = first + bump
    difference[60:] = final
    return {"time": time, "q": 0.34 + difference / 2, "q_n": 0.34 - difference / 2}


def values_of(wave_in, final_shift=0.0, move_shift=0.0):
    q, q_n = wave_in["q"], wave_in["q_n"]
    return {"q_first": q[0], "qn_first": q_n[0], "q_last": q[-1] + final_shift, "qn_last": q_n[-1],
            "q_high": max(q) + move_shift, "q_low": min(q), "qn_high": max(q_n), "qn_low": min(q_n)}


def test_a_trial_that_agrees():
    trace = wave()
    assert [row[1] for row in latchslew_check.compare(values_of(trace), trace)] == [True, True]


# an end state of the other sense lies the whole swing away
def test_the_other_end_state_disagrees():
    trace = wave()
    flipped = values_of(trace)
    flipped["q_last"], flipped["qn_last"] = flipped["qn_last"], flipped["q_last"]
    assert [row[1] for row in latchslew_check.compare(flipped, trace)] == [False, True]


@pytest.mark.parametrize("shift, agrees", [(0.0019, True), (0.0021, False), (-0.0021, False)])
def test_a_final_difference_just_inside_or_past_the_limit(shift, agrees):
    trace = wave()
    assert latchslew_check.compare(values_of(trace, final_shift=shift), trace)[0][1] == agrees


# a held trace: the move is the bump's, on either output
@pytest.mark.parametrize("bump", [0.05, -0.05])
def test_the_largest_move_on_either_output(bump):
    trace = wave(final=-0.12, bump=bump)
    _, move = latchslew_check.figures_of(values_of(trace))
    assert move == pytest.approx(abs(bump) / 2)
    assert move == pytest.approx(latchslew.largest_move(trace))


@pytest.mark.parametrize("shift, agrees", [(0.0019, True), (0.0021, False)])
def test_a_move_just_inside_or_past_the_limit(shift, agrees):
    trace = wave(final=-0.12, bump=0.05)
    assert latchslew_check.compare(values_of(trace, move_shift=shift), trace)[1][1] == agrees


def test_the_second_deck_writes_the_trial_into_its_sources():
    library = latchslew.read_library(CASE)
    trial = latchslew.trials(library, CASE)[3]
    text = latchslew_check.second_deck(SETUP, "* fixture", trial, 1 / 0.6)
    waves = latchslew.plan(0.4, trial["clock_slew"], trial["data_slew"], 1 / 0.6, trial["load"], trial["shift"],
                           trial["old"])
    assert f"pwl({latchslew.pwl_text(waves['data'])})" in text
    assert f"pwl({latchslew.pwl_text(waves['clock_n'])})" in text
    assert "alter" not in text.lower()
    assert f"cq     q      0      {trial['load']:.6g}" in text
    assert "let q_last = v(q)[length(v(q)) - 1]" in text


def test_a_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(latchslew_check.CheckError, match="give the folder of a latchslew run"):
        latchslew_check.check(str(tmp_path / "tt"), [CASE], 0, str(tmp_path / "out"))


def test_a_header_without_a_supply_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param corner_factor=1\n")
    with pytest.raises(latchslew_check.CheckError, match="sets no vdd"):
        latchslew_check.read_vdd(str(path))


def test_a_trial_that_the_bench_has_not_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "header.spice").write_text(".param vdd=0.4\n")
    (folder / "cells.spice").write_text("* cells\n")
    with pytest.raises(latchslew_check.CheckError, match="not one of the bench's 26"):
        latchslew_check.check(str(folder), [CASE], 26, str(tmp_path / "out"))
