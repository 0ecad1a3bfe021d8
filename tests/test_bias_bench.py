# ---------------------------------------------------------------------------
#  test_bias_bench.py    bias bench readers, load surgery and settings
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias  # noqa: E402

VREF = 0.2
PLAN = bias.timeline(1e-9)

BUFFER = """* test buffer
.subckt stscl_buf VDD VSS A A_N Y Y_N VN VP
X0 Y_N A ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X1 Y VP VDD Y sky130_fd_pr__pfet_01v8 w=5 l=0.15
Cw0 Y VSS 1e-15
.ends stscl_buf
"""


# ---------------------------------------------------------------------------
#  Synthetic traces
# ---------------------------------------------------------------------------

def damped(time, start, final, zeta, omega):
    root = math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * omega * time) / root
    shape = 1 - envelope * np.sin(omega * root * time + math.acos(zeta))
    return start + (final - start) * shape


def later_step(time, edge, tau):
    return np.where(time >= edge, 1 - np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)


# start-up, IBIAS halved and restored, each a clean exponential of tau
def settled_run(plan=PLAN, points=20001):
    time = np.linspace(0, plan["stop"], points)
    tau = 0.02 * plan["window"]
    rise = later_step(time, plan["release"], tau)
    down, up = later_step(time, plan["down"], tau), later_step(time, plan["up"], tau)
    vn = 0.15 * rise - 0.02 * down + 0.02 * up
    vp = 0.4 - 0.17 * rise + 0.025 * down - 0.025 * up
    pin = VREF + 0.2 * (1 - rise)
    nx = VREF - 0.03 * (1 - rise)
    return time, {"vn": vn, "vp": vp, "pin": pin, "nx": nx}


# ---------------------------------------------------------------------------
#  Settling and overshoot
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start, final", [(0.0, 0.2), (0.4, 0.2)])
def test_decaying_ring_settles_with_known_overshoot(start, final):
    zeta, omega = 0.4, 2 * math.pi * 20e3
    time = np.linspace(0, 1e-3, 40001)
    value = damped(time, start, final, zeta, omega)
    peak = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert bias.overshoot(value, start) == pytest.approx(peak, rel=1e-3)
    envelope = math.log(abs(final - start) / (0.005 * math.sqrt(1 - zeta ** 2))) / (zeta * omega)
    period = 2 * math.pi / (omega * math.sqrt(1 - zeta ** 2))
    settle = bias.settle_time(time, value)
    assert settle is not None
    assert envelope - period < settle <= envelope + 1e-9


def test_no_overshoot_on_exponential():
    time = np.linspace(0, 1e-3, 1001)
    assert bias.overshoot(0.2 * (1 - np.exp(-time / 50e-6)), 0.0) == 0.0


# a node that moves less than the tolerance is judged against the tolerance
def test_small_step_counts_as_the_tolerance():
    value = np.array([0.100, 0.1035, 0.1020, 0.1020])
    assert bias.overshoot(value, 0.100) == pytest.approx(0.0015 / 0.005)


def test_step_just_inside_the_tolerance_is_settled_at_once():
    time = np.linspace(0, 1e-3, 1001)
    value = np.full_like(time, 0.2)
    value[0] = 0.2 + 0.0049
    assert bias.settle_time(time, value) == 0.0


def test_step_just_past_the_tolerance_is_not():
    time = np.linspace(0, 1e-3, 1001)
    value = np.full_like(time, 0.2)
    value[:3] = 0.2 + 0.0051
    assert bias.settle_time(time, value) == pytest.approx(3e-6)


def test_drift_just_inside_the_limit_settles():
    time = np.linspace(0, 1e-3, 1001)
    value = 0.2 + 0.00099 * (time - 0.8e-3).clip(0) / 0.2e-3
    assert bias.settle_time(time, value) is not None


def test_drift_just_past_the_limit_is_still_moving():
    time = np.linspace(0, 1e-3, 1001)
    value = 0.2 + 0.00101 * (time - 0.8e-3).clip(0) / 0.2e-3
    assert bias.settle_time(time, value) is None


# ---------------------------------------------------------------------------
#  Figures of one run
# ---------------------------------------------------------------------------

def test_settled_run_reads_its_figures():
    time, nodes = settled_run()
    run = bias.measure_run(time, nodes, VREF, PLAN)
    tau = 0.02 * PLAN["window"]
    expected = tau * math.log(0.2 / 0.005)
    assert run["settled"] == 1.0
    assert run["settle_us"] == pytest.approx(1e6 * expected, rel=5e-3)
    assert run["settle_us"] < 200
    assert run["overshoot"] == pytest.approx(0.0, abs=1e-9)
    assert run["error_v"] < 1e-6
    assert run["ripple_mv"] < 1e-3


@pytest.mark.parametrize("ibias, row", [(1e-9, 200), (1e-10, 2000)])
def test_limit_cycle_prints_a_failing_settle_time(ibias, row):
    plan = bias.timeline(ibias)
    time, nodes = settled_run(plan)
    nodes["vn"] = nodes["vn"] + 0.07 * np.sin(2 * math.pi * time / (0.1 * plan["window"]))
    run = bias.measure_run(time, nodes, VREF, plan)
    assert run["settled"] == 0.0
    assert run["settle_us"] == pytest.approx(1e6 * plan["window"])
    assert run["settle_us"] > row
    assert run["overshoot"] >= 1.0
    assert run["ripple_mv"] == pytest.approx(140, rel=0.01)


@pytest.mark.parametrize("node, sign", [("vn", 1), ("vp", -1)])
def test_ringing_after_the_step_sets_the_overshoot(node, sign):
    time, nodes = settled_run()
    zeta, omega = 0.4, 2 * math.pi / (0.04 * PLAN["window"])
    after = np.clip(time - PLAN["up"], 0, None)
    ring = np.where(time >= PLAN["up"], damped(after, 0, 1, zeta, omega), 0)
    exponential = later_step(time, PLAN["up"], 0.02 * PLAN["window"])
    size = 0.02 if node == "vn" else 0.025
    nodes[node] = nodes[node] + sign * size * (ring - exponential)
    peak = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    run = bias.measure_run(time, nodes, VREF, PLAN)
    assert run["overshoot_step"] == pytest.approx(peak, rel=1e-3)
    assert run["overshoot"] == run["overshoot_step"]
    assert run["overshoot_start"] == pytest.approx(0.0, abs=1e-9)
    assert run["settled"] == 1.0


def test_error_is_the_larger_replica_error():
    time, nodes = settled_run()
    nodes["nx"] = nodes["nx"] + 0.004
    nodes["pin"] = nodes["pin"] - 0.006
    assert bias.measure_run(time, nodes, VREF, PLAN)["error_v"] == pytest.approx(0.006, abs=1e-6)
    nodes["nx"] = nodes["nx"] + 0.004
    assert bias.measure_run(time, nodes, VREF, PLAN)["error_v"] == pytest.approx(0.008, abs=1e-6)


def test_short_run_fails():
    time, nodes = settled_run()
    keep = time < 0.9 * PLAN["stop"]
    with pytest.raises(bias.BiasError, match="before its stop"):
        bias.measure_run(time[keep], {name: value[keep] for name, value in nodes.items()},
                         VREF, PLAN)


# ---------------------------------------------------------------------------
#  Worst over loads and runs, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_each_largest_figure(order):
    first = {"error_v": 0.002, "settle_us": 150.0, "overshoot": 0.30, "gate_swing_err_v": 0.004}
    second = {"error_v": 0.006, "settle_us": 90.0, "overshoot": 0.10, "gate_swing_err_v": 0.009}
    runs = dict(list({"dly4_vn_low": first, "macro_vn_high": second}.items())[::order])
    assert bias.worst(runs) == {"error_v": 0.006, "settle_us": 150.0, "overshoot": 0.30,
                                "gate_swing_err_v": 0.009}


def test_worst_of_nothing_fails():
    with pytest.raises(bias.BiasError):
        bias.worst({})


# ---------------------------------------------------------------------------
#  Load netlists
# ---------------------------------------------------------------------------

def array_text(extra_bias_mos=0, extra_buffer_mos=0):
    lines = ["* small array", ".subckt stscl_dly4 IBIAS VREF A A_N Y Y_N VDD VSS",
             "X0 xbias_nn1 VDD IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6",
             "X1 vn VREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15",
             "X2 VSS vn xbias_nn1 VSS sky130_fd_pr__nfet_01v8_lvt",
             "+ w=4 l=0.6",
             "X3 vp VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
             "X5 VDD vp sky130_fd_pr__cap_mim_m3_2 l=10 w=10",
             "X4 vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6",
             "Cw0 IBIAS vn 9e-15", "Cw1 A xbias_np1 4e-18"]
    for k in range(extra_bias_mos):
        lines.append(f"X9{k} xbias_nx vp VDD xbias_nx sky130_fd_pr__pfet_01v8 w=5 l=0.15")
    outputs = [("n1", "n1_n", "A", "A_N"), ("n2", "n2_n", "n1", "n1_n"),
               ("n3", "n3_n", "n2", "n2_n"), ("Y", "Y_N", "n3", "n3_n")]
    for k, (high, low, positive, negative) in enumerate(outputs, 1):
        lines.append(f"X{k}0 {low} {positive} xb{k}_ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6")
        lines.append(f"X{k}1 {high} vp VDD {high} sky130_fd_pr__pfet_01v8 w=5 l=0.15")
        lines.append(f"Cw{k}0 {high} {negative} 1e-16")
        lines.append(f"Cw{k}1 xb{k}_ns vn 1e-16")
    for k in range(extra_buffer_mos):
        lines.append(f"X8{k} xb1_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6")
    lines.append(".ends stscl_dly4")
    return "\n".join(lines) + "\n"


def test_array_load_removes_the_bias_slice(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(array_text())
    text = bias.array_load(str(path), bias_mos=4, buffer_mos=2)
    lines = text.splitlines()
    assert len(lines) == 16
    assert "Xdly4_10 dly4_n1_n in_a dly4_xb1_ns 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6" in lines
    assert "Xdly4_41 dly4_y vp vdd dly4_y sky130_fd_pr__pfet_01v8 w=5 l=0.15" in lines
    assert "Cdly4_w11 dly4_xb1_ns vn 1e-16" in lines
    assert not any("xbias" in line or "ibias" in line.lower() or "mim" in line for line in lines)


def wired_array(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(array_text().replace("Cw1 A xbias_np1 4e-18",
                                         "Cw1 A xbias_np1 4e-18\nCw2 VDD vp 15e-15"))
    return str(path)


def test_array_load_takes_off_the_slice_wiring(tmp_path):
    wiring = {frozenset(("vp", "vdd")): 13.5e-15}
    lines = bias.array_load(wired_array(tmp_path), 4, 2, wiring=wiring).splitlines()
    assert "Cdly4_w2 vdd vp 1.5e-15" in lines


def test_slice_wiring_past_the_array_capacitor_fails(tmp_path):
    wiring = {frozenset(("vp", "vdd")): 15.1e-15}
    with pytest.raises(bias.BiasError, match="less than the bias slice"):
        bias.array_load(wired_array(tmp_path), 4, 2, wiring=wiring)


def test_slice_wiring_with_no_array_capacitor_fails(tmp_path):
    wiring = {frozenset(("vn", "vss")): 1e-15}
    with pytest.raises(bias.BiasError, match="no capacitor between vn and vss"):
        bias.array_load(wired_array(tmp_path), 4, 2, wiring=wiring)


def test_slice_wiring_reads_track_and_rail_pairs_only(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text(".subckt stscl_bias IBIAS VREF VN VP VDD VSS\n"
                    "X0 VP VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                    "C0 VDD VP 13.5f\nC1 VN IBIAS 9e-15\nC2 VSS VN 9.6e-15\n"
                    "C3 nx VP 1e-16\n.ends stscl_bias\n")
    assert bias.slice_wiring(str(path)) == {frozenset(("vdd", "vp")): pytest.approx(13.5e-15),
                                            frozenset(("vss", "vn")): pytest.approx(9.6e-15)}


@pytest.mark.parametrize("bias_mos, buffer_mos, extra_bias, extra_buffer, message", [
    (5, 2, 0, 0, "removed"),
    (4, 2, 1, 0, "removed"),
    (4, 3, 0, 0, "left"),
    (4, 2, 0, 1, "left"),
])
def test_array_load_count_mismatch_fails(tmp_path, bias_mos, buffer_mos, extra_bias,
                                         extra_buffer, message):
    path = tmp_path / "array.spice"
    path.write_text(array_text(extra_bias, extra_buffer))
    with pytest.raises(bias.BiasError, match=message):
        bias.array_load(str(path), bias_mos=bias_mos, buffer_mos=buffer_mos)


def test_array_load_without_a_track_fails(tmp_path):
    path = tmp_path / "array.spice"
    diode = "X4 vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6\n"
    path.write_text(array_text().replace(diode, "").replace(" vn ", " vnx "))
    with pytest.raises(bias.BiasError, match="no net vn"):
        bias.array_load(str(path), bias_mos=3, buffer_mos=2)


@pytest.mark.parametrize("change, message", [
    (("X3 vp VDD sky130_fd_pr__cap_mim_m3_1", "X3 vp VDD stscl_buf"), "not a kit device"),
    (("X10 ", "X10 xsub "), "has 5 nodes"),
    ((".ends stscl_dly4", ".model m nmos\n.ends stscl_dly4"), "not a flat netlist"),
    ((".ends stscl_dly4", ""), "no .ends"),
    (("stscl_dly4 IBIAS", "stscl_other IBIAS"), "no subcircuit"),
    (("Y_N VDD VSS", "Y_N VDD VSS EXTRA"), "has ports"),
    (("Cw0 IBIAS vn 9e-15", "M0 a b c d nfet"), "unexpected element"),
])
def test_garbled_array_fails(tmp_path, change, message):
    path = tmp_path / "array.spice"
    path.write_text(array_text().replace(*change))
    with pytest.raises(bias.BiasError, match=message):
        bias.array_load(str(path), bias_mos=4, buffer_mos=2)


def test_missing_array_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no netlist"):
        bias.array_load(str(tmp_path / "none.spice"), bias_mos=3, buffer_mos=2)


def test_mos_count_skips_capacitors(tmp_path):
    path = tmp_path / "buffer.spice"
    path.write_text(BUFFER)
    assert bias.mos_count(str(path), "stscl_buf") == 2


def test_macro_load_follows_the_port_order(tmp_path):
    path = tmp_path / "buffer.spice"
    path.write_text(BUFFER)
    text, pairs = bias.macro_load(str(path))
    lines = text.splitlines()
    instances = [line.split() for line in lines if line.startswith("x")]
    assert len(instances) == 13
    assert sum(words[8] == "vp" for words in instances) == 9
    assert sum(words[8] == "vp_copy" for words in instances) == 4
    assert all(words[7] == "vn" and words[1] == "vdd" and words[2] == "0" for words in instances)
    assert instances[1][3:7] == ["macro_y1", "macro_y1_n", "macro_y2", "macro_y2_n"]
    assert lines[0].split() == ["evp", "vp_copy", "0", "vp", "0", "1"]
    assert len(pairs) == 9


def test_macro_load_with_wrong_ports_fails(tmp_path):
    path = tmp_path / "buffer.spice"
    path.write_text(BUFFER.replace(" VP\n", " VQ\n"))
    with pytest.raises(bias.BiasError, match="has ports"):
        bias.macro_load(str(path))


# ---------------------------------------------------------------------------
#  Settings, decks and files
# ---------------------------------------------------------------------------

def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.4", "SIGNOFF_IBIAS": "1n",
              "SIGNOFF_CPIN": "0"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("100p", 1e-10), ("0.0", 0.0),
                                         ("1p", 1e-12), ("1e-9", 1e-9), ("2MEG", 2e6)])
def test_spice_number(text, value):
    assert bias.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("name", bias.ENVIRONMENT)
def test_missing_environment_fails(tmp_path, name):
    with pytest.raises(bias.BiasError, match=name):
        bias.settings(environment(tmp_path, **{name: None}))


@pytest.mark.parametrize("name, value", [("SIGNOFF_IBIAS", "1x"), ("SIGNOFF_VDD", "high"),
                                         ("SIGNOFF_CPIN", "1p 2p"), ("SIGNOFF_IBIAS", "0"),
                                         ("SIGNOFF_VDD", "0.15"), ("SIGNOFF_CPIN", "-1p")])
def test_garbled_environment_fails(tmp_path, name, value):
    with pytest.raises(bias.BiasError):
        bias.settings(environment(tmp_path, **{name: value}))


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no file"):
        bias.settings(environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice")))


def test_timeline_scales_with_ibias():
    fast, slow = bias.timeline(1e-9), bias.timeline(1e-10)
    assert fast["window"] == pytest.approx(500e-6)
    assert slow["window"] == pytest.approx(5000e-6)
    assert fast["stop"] == pytest.approx(1e-6 + 1000e-6)
    assert fast["step"] == pytest.approx(fast["stop"] / bias.POINTS)


@pytest.mark.parametrize("cpin, line", [("0", "* no capacitance on the pin"),
                                        ("1p", "cpin   pin    0      1e-12")])
def test_deck_holds_the_bias_under_test(tmp_path, cpin, line):
    setting = bias.settings(environment(tmp_path, SIGNOFF_CPIN=cpin))
    text = bias.deck("dly4", "vn_high", "* body", bias.ARRAY_PAIRS, setting, PLAN)
    lines = text.splitlines()
    assert f".include {setting['netlist']}" in lines
    assert f".include {setting['header']}" in lines
    assert "xbias  pin  vref  vn  vp  vdd  0  stscl_bias" in lines
    assert "vvn0   vn_s   0      0.4" in lines and "vvp0   vp_s   0      0" in lines
    assert line in lines
    assert "print swing_1 swing_2 swing_3 swing_4 > swing.txt" in lines


def test_missing_wave_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no waveform"):
        bias.read_wave(str(tmp_path / "wave.txt"))


def garbled_wave(kind):
    rows = [[time, 0.1, time, 0.2, time, 0.2, time, 0.2] for time in (0, 1e-6, 2e-6)]
    if kind == "empty":
        rows = []
    elif kind == "short row":
        rows[1] = rows[1][:6]
    elif kind == "word":
        rows[1][1] = "x"
    elif kind == "time standing":
        rows[1][0] = 0
    elif kind == "not finite":
        rows[0][7] = "nan"
    elif kind == "too few nodes":
        rows = [row[:4] for row in rows]
    return "".join(" ".join(str(word) for word in row) + "\n" for row in rows)


@pytest.mark.parametrize("kind", ["empty", "short row", "word", "time standing", "not finite",
                                  "too few nodes"])
def test_garbled_wave_fails(tmp_path, kind):
    path = tmp_path / "wave.txt"
    path.write_text(garbled_wave(kind))
    with pytest.raises(bias.BiasError):
        bias.read_wave(str(path))


def test_clean_wave_reads(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(garbled_wave("none"))
    time, nodes = bias.read_wave(str(path))
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(nodes["vn"]) == [0.1] * 3 and list(nodes["nx"]) == [0.2] * 3


def test_swing_error_is_the_worst_buffer(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("swing_1 = 0.1950\nswing_2 = -0.2080\nswing_3 = 0.2010\nswing_4 = 0.1990\n")
    assert bias.swing_error(str(path), bias.ARRAY_PAIRS, 0.2) == pytest.approx(0.008)


@pytest.mark.parametrize("text", ["swing_1 = 0.195\nswing_2 = 0.2\nswing_3 = 0.2\n",
                                  "swing_1 = 0.195\nswing_2 = 0.2\nswing_3 = 0.2\nswing_4 = nan\n",
                                  "swing_1 = 0.195\nswing_2 = 0.2\nswing_3 = 0.2\nswing_4 = x\n"])
def test_garbled_swing_fails(tmp_path, text):
    path = tmp_path / "swing.txt"
    path.write_text(text)
    with pytest.raises(bias.BiasError):
        bias.swing_error(str(path), bias.ARRAY_PAIRS, 0.2)


def test_missing_swing_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no file"):
        bias.swing_error(str(tmp_path / "swing.txt"), bias.ARRAY_PAIRS, 0.2)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "Timestep too small; time = 1e-5",
                                  "doAnalyses: TRAN:  Timestep too small", "lett: no such command"])
def test_log_with_an_error_fails(tmp_path, line):
    (tmp_path / "ngspice.out").write_text(f"Note: Starting dynamic gmin stepping\n{line}\n")
    with pytest.raises(bias.BiasError, match="ngspice reported"):
        bias.checked_log(str(tmp_path))


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in bias.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bias.main([]) == 1
    assert "not set" in capsys.readouterr().err
