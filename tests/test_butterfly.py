# ---------------------------------------------------------------------------
#  test_butterfly.py    butterfly noise margin on known transfer curves
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import butterfly  # noqa: E402

VSW = 0.2


def tanh_gate(gain, offset=0.0, shift=0.0, reach=1.25, points=2001):
    x = np.linspace(-reach * VSW, reach * VSW, points)
    return x, shift - VSW * np.tanh(gain * (x - offset) / VSW)


# ---------------------------------------------------------------------------
#  Closed form of the ideal-load gate
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [1.5, 2.0, 3.0, 6.0])
def test_tanh_gate_meets_closed_form(gain):
    result = butterfly.noise_margin(*tanh_gate(gain))
    expected = butterfly.ideal_noise_margin(gain, VSW)
    assert result["nm"] == pytest.approx(expected, abs=2e-5)
    assert result["upper_left"] == pytest.approx(result["lower_right"], abs=1e-9)


def test_closed_form_values():
    assert butterfly.ideal_noise_margin(3.0, 0.2) == pytest.approx(0.086885, abs=1e-6)
    assert butterfly.ideal_noise_margin(1e6, 0.2) == pytest.approx(0.2, abs=1e-4)


def test_half_swing_halves_margin():
    full = butterfly.noise_margin(*tanh_gate(3.0))["nm"]
    x, y = tanh_gate(3.0)
    half = butterfly.noise_margin(x, y / 2)["nm"]
    assert half < 0.6 * full


def test_gain_of_one_has_no_margin():
    with pytest.raises(butterfly.ButterflyError):
        butterfly.ideal_noise_margin(1.0, VSW)
    assert butterfly.ideal_noise_margin(1.001, VSW) > 0


def test_middle_gain_of_tanh():
    assert butterfly.middle_gain(*tanh_gate(3.0)) == pytest.approx(3.0, rel=1e-3)


# ---------------------------------------------------------------------------
#  Lobes of two unequal gates, in both orders
# ---------------------------------------------------------------------------

# a steep gate whose output sits 0.05 V high shrinks the upper-left lobe to VSW - 0.05
def test_output_offset_shrinks_upper_left_lobe():
    ideal, raised = tanh_gate(2000.0), tanh_gate(2000.0, shift=0.05)
    result = butterfly.noise_margin(*ideal, *raised)
    assert result["upper_left"] == pytest.approx(0.15, abs=2e-3)
    assert result["lower_right"] == pytest.approx(0.20, abs=2e-3)
    assert result["nm"] == pytest.approx(0.15, abs=2e-3)


def test_gates_exchanged_exchange_lobes():
    ideal, raised = tanh_gate(2000.0), tanh_gate(2000.0, shift=0.05)
    result = butterfly.noise_margin(*raised, *ideal)
    assert result["upper_left"] == pytest.approx(0.20, abs=2e-3)
    assert result["lower_right"] == pytest.approx(0.15, abs=2e-3)
    assert result["nm"] == pytest.approx(0.15, abs=2e-3)


def test_lowered_output_shrinks_lower_right_lobe():
    ideal, lowered = tanh_gate(2000.0), tanh_gate(2000.0, shift=-0.05)
    result = butterfly.noise_margin(*ideal, *lowered)
    assert result["upper_left"] == pytest.approx(0.20, abs=2e-3)
    assert result["lower_right"] == pytest.approx(0.15, abs=2e-3)


# a steep gate against itself loses its input offset from the margin
def test_offset_reduces_self_margin():
    result = butterfly.noise_margin(*tanh_gate(2000.0, offset=0.03, points=20001))
    assert result["nm"] == pytest.approx(0.17, abs=1e-3)


def test_collapsed_lobe_gives_negative_margin():
    result = butterfly.noise_margin(*tanh_gate(2000.0), *tanh_gate(2000.0, shift=0.25, reach=2.5))
    assert result["upper_left"] < 0


# ---------------------------------------------------------------------------
#  Limits and bad curves
# ---------------------------------------------------------------------------

# the largest square of a gain-3 tanh gate needs an input reach of about 0.39 VSW
def test_sweep_ending_inside_a_lobe_fails():
    with pytest.raises(butterfly.ButterflyError, match="end of the sweep"):
        butterfly.noise_margin(*tanh_gate(3.0, reach=0.36))


def test_sweep_just_wide_enough_passes():
    result = butterfly.noise_margin(*tanh_gate(3.0, reach=0.42))
    assert result["nm"] == pytest.approx(butterfly.ideal_noise_margin(3.0, VSW), abs=2e-5)


def test_non_inverting_curve_fails():
    x, y = tanh_gate(3.0)
    with pytest.raises(butterfly.ButterflyError, match="not an inverting"):
        butterfly.noise_margin(x, -y)


@pytest.mark.parametrize("x, y", [([0.0, 0.1], [0.1, 0.0]), ([0.0, 0.1, 0.1], [0.1, 0.0, -0.1]),
                                  ([0.0, 0.1, np.nan], [0.1, 0.0, -0.1]),
                                  ([0.0, 0.1, 0.2], [0.1, 0.0])])
def test_bad_curve_fails(x, y):
    with pytest.raises(butterfly.ButterflyError):
        butterfly.noise_margin(x, y)


def test_grid_just_too_coarse_fails():
    with pytest.raises(butterfly.ButterflyError):
        butterfly.noise_margin(*tanh_gate(3.0), points=10)
    assert butterfly.noise_margin(*tanh_gate(3.0), points=11)["nm"] > 0


# ---------------------------------------------------------------------------
#  Sweep files and the bench deck
# ---------------------------------------------------------------------------

def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -2.0e-01  1.9e-01 \n 0.0e+00  0.0e+00 \n 2.0e-01 -1.9e-01 \n")
    x, y = butterfly.read_sweep(str(path))
    assert list(x) == [-0.2, 0.0, 0.2] and list(y) == [0.19, 0.0, -0.19]


@pytest.mark.parametrize("text", ["", "0 0\n1 1\n", "0 0\n1 x\n2 2\n", "0 0 0\n1 1 1\n2 2 2\n",
                                  "0 0\n1 nan\n2 2\n", "Error: no such vector\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.read_sweep(str(path))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(butterfly.ButterflyError, match="no sweep"):
        butterfly.read_sweep(str(tmp_path / "absent.txt"))


def bench_environment(tmp_path, vdd="0.3"):
    for name in ("header.spice", "cells.spice", "bias.spice"):
        (tmp_path / name).write_text("* empty\n")
    return {"SIGNOFF_VDD": vdd, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "ss"}


def test_bench_deck_holds_both_currents(tmp_path):
    deck = butterfly.bench_deck(bench_environment(tmp_path), str(tmp_path / "bias.spice"),
                                0.2, ["1n", "100p"])
    assert "vref   vref   0      0.1\n" in deck
    assert "alter iib dc = 1n" in deck and "alter iib dc = 100p" in deck
    assert "dc vid -0.250000 0.250000 0.002000" in deck


def test_bench_without_fixture_fails(tmp_path):
    with pytest.raises(butterfly.ButterflyError, match="no file"):
        butterfly.bench_deck(bench_environment(tmp_path), str(tmp_path / "absent.spice"),
                             0.2, ["1n"])


def test_bench_outside_signoff_fails(tmp_path):
    environment = bench_environment(tmp_path)
    del environment["SIGNOFF_HEADER"]
    with pytest.raises(butterfly.ButterflyError, match="not set"):
        butterfly.bench_deck(environment, str(tmp_path / "bias.spice"), 0.2, ["1n"])


def test_swing_just_under_supply_is_accepted(tmp_path):
    environment = bench_environment(tmp_path, vdd="0.3")
    with pytest.raises(butterfly.ButterflyError, match="does not fit"):
        butterfly.bench_deck(environment, str(tmp_path / "bias.spice"), 0.3, ["1n"])
    assert "dc vid" in butterfly.bench_deck(environment, str(tmp_path / "bias.spice"),
                                            0.299, ["1n"])
