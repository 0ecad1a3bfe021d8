# ---------------------------------------------------------------------------
#  test_device_sweep.py    slope fit, window picks and result files
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import device_sweep  # noqa: E402

UT = device_sweep.thermal_voltage(25)


def exponential(n, i0, vgs=None):
    vgs = np.arange(0.05, 0.2501, 0.005) if vgs is None else vgs
    return vgs, i0 * np.exp(vgs / (n * UT))


# slope fit against a synthetic exponential
@pytest.mark.parametrize("n", [1.2, 1.5])
def test_slope_fit_recovers_n_and_i0(n):
    vgs, current = exponential(n, 2e-14)
    fitted, i0 = device_sweep.slope_fit(vgs, current, UT)
    assert fitted == pytest.approx(n, rel=1e-9)
    assert i0 == pytest.approx(2e-14, rel=1e-9)


def test_slope_fit_tells_the_two_slopes_apart():
    low, _ = device_sweep.slope_fit(*exponential(1.2, 1e-14), UT)
    high, _ = device_sweep.slope_fit(*exponential(1.5, 1e-14), UT)
    assert high - low == pytest.approx(0.3, abs=1e-9)


def test_slope_fit_shows_a_factor_of_two_in_i0():
    _, single = device_sweep.slope_fit(*exponential(1.3, 1e-14), UT)
    _, double = device_sweep.slope_fit(*exponential(1.3, 2e-14), UT)
    assert double / single == pytest.approx(2.0, rel=1e-9)


def test_thermal_voltage_at_25_c():
    assert UT == pytest.approx(0.025693, abs=1e-6)


@pytest.mark.parametrize("current", [
    [1e-12, 2e-12, 0.0, 8e-12],
    [1e-12, 2e-12, float("nan"), 8e-12],
    [8e-12, 4e-12, 2e-12, 1e-12],
])
def test_slope_fit_on_bad_current_fails(current):
    with pytest.raises(device_sweep.SweepError):
        device_sweep.slope_fit([0.1, 0.11, 0.12, 0.13], current, UT)


def test_slope_fit_on_two_points_fails():
    with pytest.raises(device_sweep.SweepError, match="at least 3"):
        device_sweep.slope_fit([0.1, 0.2], [1e-12, 1e-11], UT)


# the window keeps the exponential between the floor and the threshold's 1%
def test_weak_window_excludes_floor_and_strong_inversion():
    vgs = device_sweep.vgs_grid()
    _, channel = exponential(1.4, 1e-13, vgs)
    current = 1e-14 + np.minimum(channel, 1e-9 + 1e-9 * vgs)
    index = device_sweep.weak_window(current, 1.0)
    assert current[index].min() >= 1e-12 and current[index].max() <= 1e-9
    n, i0 = device_sweep.slope_fit(vgs[index], current[index], UT)
    assert n == pytest.approx(1.4, rel=0.01)


def test_weak_window_scales_its_top_with_squares():
    current = np.logspace(-13, -7, 61)
    narrow = device_sweep.weak_window(current, 1.0)
    wide = device_sweep.weak_window(current, 8.0)
    assert current[narrow[-1]] <= 1e-9 < current[narrow[-1] + 1]
    assert current[wide[-1]] <= 8e-9 < current[wide[-1] + 1]


def test_weak_window_in_two_pieces_fails():
    current = np.array([1e-13, 2e-12, 5e-12, 1e-13, 3e-12, 8e-12])
    with pytest.raises(device_sweep.SweepError, match="one run"):
        device_sweep.weak_window(current, 1.0)


# a current just inside and just outside each end, ends in both orders
@pytest.mark.parametrize("ends", [(0.025e-9, 3.11e-9), (3.11e-9, 0.025e-9)])
def test_window_ends(ends):
    assert device_sweep.fits(0.025e-9, *ends)
    assert device_sweep.fits(0.02501e-9, *ends)
    assert not device_sweep.fits(0.02499e-9, *ends)
    assert device_sweep.fits(3.11e-9, *ends)
    assert device_sweep.fits(3.1099e-9, *ends)
    assert not device_sweep.fits(3.1101e-9, *ends)


def test_window_on_non_finite_current_fails():
    with pytest.raises(device_sweep.SweepError):
        device_sweep.fits(1e-9, float("nan"), 3e-9)


# least and greatest fitting temperature, points in both orders
POINTS = [(-40, False), (25, True), (25, True), (85, True), (-40, True), (0, True)]


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_range(order):
    good, span = device_sweep.temperature_range(POINTS[::order])
    assert good == [0, 25, 85]
    assert span == (0, 85)


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_range_one_miss_excludes_its_temperature(order):
    points = [(-40, True), (25, True), (85, True), (85, False), (25, True)]
    assert device_sweep.temperature_range(points[::order]) == ([-40, 25], (-40, 25))


def test_temperature_range_none_fit():
    assert device_sweep.temperature_range([(25, False), (85, False)]) == ([], None)


# headroom: 3.5 IBIAS
def test_headroom_just_past_the_limit():
    assert not device_sweep.meets_headroom(3.49e-9)
    assert device_sweep.meets_headroom(3.51e-9)


def test_headroom_on_non_finite_current_fails():
    with pytest.raises(device_sweep.SweepError):
        device_sweep.meets_headroom(float("inf"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_width_meeting_headroom(order):
    rows = [(4, 1.48e-9), (8, 3.49e-9), (12, 3.51e-9), (16, 4.9e-9)][::order]
    assert device_sweep.least_width(rows) == 12


def test_least_width_none_meets():
    assert device_sweep.least_width([(8, 2.27e-9), (16, 2.95e-9)]) is None


# result files
def write(tmp_path, text):
    path = tmp_path / "stack.txt"
    path.write_text(text)
    return str(path)


GRID = np.array([0.3, 0.4, 0.5])
GOOD = ("3.0e-01 4.6e-09 3.0e-01 1.2e-09\n"
        "4.0e-01 7.0e-08 4.0e-01 2.0e-08\n"
        "5.0e-01 7.7e-07 5.0e-01 3.0e-07\n")


def test_result_is_read(tmp_path):
    values = device_sweep.read_sweep(write(tmp_path, GOOD), 2, GRID)
    assert values.shape == (2, 3)
    assert values[0, 0] == pytest.approx(4.6e-9) and values[1, 2] == pytest.approx(3.0e-7)


def test_missing_result_fails(tmp_path):
    with pytest.raises(device_sweep.SweepError, match="no waveform"):
        device_sweep.read_sweep(str(tmp_path / "none.txt"), 2, GRID)


def test_empty_result_fails(tmp_path):
    with pytest.raises(device_sweep.SweepError, match="empty"):
        device_sweep.read_sweep(write(tmp_path, ""), 2, GRID)


@pytest.mark.parametrize("text", [
    GOOD.replace("7.0e-08", "abc"),
    GOOD.replace(" 2.0e-08", ""),
    GOOD.replace("3.0e-07", "nan"),
    GOOD + "Error: no such vector i(vs9)\n",
    GOOD.replace("4.0e-01 7.0e-08 4.0e-01 2.0e-08\n", ""),
    GOOD.replace("4.0e-01 7.0e-08", "4.5e-01 7.0e-08"),
])
def test_garbled_result_fails(tmp_path, text):
    with pytest.raises(device_sweep.SweepError):
        device_sweep.read_sweep(write(tmp_path, text), 2, GRID)


def test_result_with_a_column_pair_short_fails(tmp_path):
    with pytest.raises(device_sweep.SweepError):
        device_sweep.read_sweep(write(tmp_path, GOOD), 3, GRID)


def test_non_positive_load_current_fails(tmp_path):
    parts = {"stack": ([None, None], [], [("i(vs0)", 1), ("i(vs1)", -1)], "vdd")}
    (tmp_path / "stack.txt").write_text(GOOD)
    with pytest.raises(device_sweep.SweepError, match="not positive"):
        device_sweep.read_results(str(tmp_path), parts)


# the deck reads every device it places
def test_deck_reads_every_device():
    parts = device_sweep.plan(device_sweep.SECTIONS, [device_sweep.STACK_SIZES], 0.2)
    text = device_sweep.deck("ss", -40, parts)
    for name, (entries, lines, vectors, _) in parts.items():
        sources = {line.split()[0] for line in lines if line.startswith("v")}
        assert {vector[2:-1] for vector, _ in vectors} <= sources
        assert f"wrdata {name}.txt" in text
    assert ".lib" in text and " ss\n" in text and ".temp -40" in text
    four_ut = 4 * device_sweep.thermal_voltage(-40)
    assert f"vlow   low   0    {four_ut:.6f}" in text


def test_stack_candidates_keep_the_strip_family():
    entries = device_sweep.stack_candidates([device_sweep.STACK_SIZES])
    assert entries[0] == ("candidate", (4, 0.5), (8, 0.5), (8, 0.5))
    strip = [entry for entry in entries if entry[0] == "strip"]
    assert all(pair[0] * 2 == stack[0] == tail[0] and pair[1] == stack[1] == tail[1]
               for _, pair, stack, tail in strip)
    assert len(strip) == len(device_sweep.STACK_WIDTHS) * len(device_sweep.STACK_LENGTHS)


def test_layout_loads_carry_the_extracted_junction_areas():
    lines = device_sweep.load_lines([("layout", 5, 0.15, "vdd"), ("none", 5, 0.15, "zero")], 0.2)
    assert lines[0].endswith("W=5 L=0.15 as=1.425 ad=1.425 ps=10.57 pd=10.57")
    assert lines[3].endswith("W=5 L=0.15")
    assert lines[3].split()[2] == "0"
