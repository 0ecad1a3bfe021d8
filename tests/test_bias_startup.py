# ---------------------------------------------------------------------------
#  test_bias_startup.py    settling time and overshoot on known waveforms
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import bias_startup  # noqa: E402
import spicerun  # noqa: E402

TAU = 50e-6


def exponential(start, final, stop=1e-3, points=20001):
    time = np.linspace(0, stop, points)
    return time, final + (start - final) * np.exp(-time / TAU)


# settling against the closed form tau ln(step / tolerance)
@pytest.mark.parametrize("start, final", [(0.0, 0.2), (0.4, 0.2)])
def test_settle_time_of_exponential(start, final):
    time, value = exponential(start, final)
    expected = TAU * math.log(abs(final - start) / 0.005)
    assert bias_startup.settle_time(time, value, 0.005) == pytest.approx(expected, abs=1e-7)


def test_tolerance_just_past_the_step():
    time, value = exponential(0.0, 0.2)
    assert bias_startup.settle_time(time, value, 0.2001) == 0.0
    assert bias_startup.settle_time(time, value, 0.1999) > 0.0


def test_still_moving_at_end_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(bias_startup.WaveError, match="still moving"):
        bias_startup.settle_time(time, time * 100, 0.005)


# overshoot of a damped step, rising and falling
@pytest.mark.parametrize("start, final", [(0.0, 0.2), (0.4, 0.2)])
def test_overshoot_of_damped_step(start, final):
    time = np.linspace(0, 2e-3, 20001)
    zeta = 0.5
    peak = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    omega = 2 * math.pi * 5e3
    envelope = np.exp(-zeta * omega * time) / math.sqrt(1 - zeta ** 2)
    shape = 1 - envelope * np.sin(omega * math.sqrt(1 - zeta ** 2) * time + math.acos(zeta))
    value = start + (final - start) * shape
    assert bias_startup.overshoot(value, start) == pytest.approx(peak, rel=1e-3)


def test_no_overshoot_on_exponential():
    time, value = exponential(0.0, 0.2)
    assert bias_startup.overshoot(value, 0.0) == 0.0


def test_no_step_fails():
    with pytest.raises(bias_startup.WaveError, match="did not move"):
        bias_startup.overshoot(np.full(10, 0.2), 0.2)


# waveform files
def test_missing_wave_fails(tmp_path):
    with pytest.raises(bias_startup.WaveError, match="no waveform"):
        bias_startup.read_wave(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", [
    "0 0.1 0 0.2\n1e-6 0.1 1e-6\n2e-6 0.1 2e-6 0.2\n",
    "0 0.1 0 0.2\n1e-6 x 1e-6 0.2\n2e-6 0.1 2e-6 0.2\n",
    "0 0.1 0\n1e-6 0.1 1e-6\n2e-6 0.1 2e-6\n",
    "0 0.1 0 0.2\n0 0.1 0 0.2\n2e-6 0.1 2e-6 0.2\n",
    "0 0.1 0 nan\n1e-6 0.1 1e-6 0.2\n2e-6 0.1 2e-6 0.2\n",
    "",
])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(bias_startup.WaveError):
        bias_startup.read_wave(str(path))


# the array's instances at the top level
def test_top_level_renames_ports():
    text = spicerun.top_level("stscl_dly4", bias_startup.PORTS)
    lines = text.splitlines()
    assert lines[0].split() == ["XBIAS", "ibias", "vref", "VN", "VP", "vdd", "0", "stscl_bias"]
    assert len(lines) == 5


def test_top_level_port_mismatch_fails():
    with pytest.raises(spicerun.RunError, match="has ports"):
        spicerun.top_level("stscl_dly4", {"IBIAS": "ibias"})


def test_top_level_unknown_cell_fails():
    with pytest.raises(spicerun.RunError, match="no schematic"):
        spicerun.top_level("nocell", {})


# the slower node and the larger overshoot decide, whichever node it is
@pytest.mark.parametrize("slow", ["vn", "vp"])
def test_measure_takes_the_worse_node(tmp_path, slow):
    time = np.linspace(0, 3e-3, 30001)
    fast = 0.2 * (1 - np.exp(-time / 20e-6))
    late = 0.2 * (1 - np.exp(-time / 80e-6))
    vn = late if slow == "vn" else fast
    vp = 0.4 - (late if slow == "vp" else fast)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, vn, time, vp]))
    result = bias_startup.measure(str(tmp_path), 0.0, 0.4)
    release = bias_startup.RELEASE * 1e-6
    expected = 80e-6 * math.log(0.2 * math.exp(-release / 80e-6) / 0.005)
    assert result["settle_us"] == pytest.approx(expected * 1e6, abs=0.2)


@pytest.mark.parametrize("ringing", ["vn", "vp"])
def test_measure_takes_the_larger_overshoot(tmp_path, ringing):
    time = np.linspace(0, 3e-3, 30001)
    smooth = 1 - np.exp(-time / 20e-6)
    damped = 1 - np.exp(-time / 40e-6) * np.cos(2 * math.pi * time / 200e-6)
    vn = 0.2 * (damped if ringing == "vn" else smooth)
    vp = 0.4 - 0.2 * (damped if ringing == "vp" else smooth)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, vn, time, vp]))
    expected = bias_startup.overshoot(damped, 0.0)
    assert expected > 0.05
    assert bias_startup.measure(str(tmp_path), 0.0, 0.4)["overshoot"] == pytest.approx(expected, rel=1e-6)
