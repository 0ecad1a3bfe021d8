# ---------------------------------------------------------------------------
#  test_delay_bench.py    delay bench readers on known waves and netlists
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT  = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "delay")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import delay  # noqa: E402
import spicerun  # noqa: E402

US  = 1e-6
TAU = 0.5 * US
VDD = 0.4
VSW = 0.2


# differential of one stage: low, high from its rise crossing, low from its fall crossing
def edge_wave(time, rise, fall, amplitude=VSW):
    return amplitude * (np.tanh((time - rise) / TAU) - np.tanh((time - fall) / TAU) - 1)


def chain(time, rise_at, fall_at, rise_delay, fall_delay, stages=3):
    return [edge_wave(time, rise_at + k * rise_delay, fall_at + k * fall_delay)
            for k in range(stages)]


TIME  = np.linspace(0, 200 * US, 40001)
EDGES = [(50 * US, 150 * US, True), (150 * US, 200 * US, False)]
NAMES = ["d1", "d2", "d3"]


# ---------------------------------------------------------------------------
#  Crossings and stage delays
# ---------------------------------------------------------------------------

def test_known_delay_is_found():
    waves = chain(TIME, 55 * US, 155 * US, 4 * US, 4 * US)
    delays = delay.stage_delays(TIME, waves, NAMES, EDGES)
    assert delays == pytest.approx([4 * US] * 4, rel=1e-4)


@pytest.mark.parametrize("rise, fall", [(3.0, 5.0), (5.0, 3.0)])
def test_unequal_edges_keep_their_order(rise, fall):
    waves = chain(TIME, 55 * US, 155 * US, rise * US, fall * US)
    delays = delay.stage_delays(TIME, waves, NAMES, EDGES)
    assert delays == pytest.approx([rise * US, rise * US, fall * US, fall * US], rel=1e-4)
    assert sum(delays) / 4 == pytest.approx(4 * US, rel=1e-4)


def test_output_moving_the_wrong_way_fails():
    waves = chain(TIME, 55 * US, 155 * US, 4 * US, 4 * US)
    waves[1] = -waves[1]
    with pytest.raises(delay.DelayError, match="wrong way"):
        delay.stage_delays(TIME, waves, NAMES, EDGES)


def test_input_and_output_exchanged_fails():
    waves = chain(TIME, 55 * US, 155 * US, 4 * US, 4 * US)
    with pytest.raises(delay.DelayError, match="before its input"):
        delay.stage_delays(TIME, [waves[1], waves[0], waves[2]], NAMES, EDGES)


# the same samples on a time axis twice as long read twice the delay, never the known one
def test_time_stretched_by_two_reads_twice_the_delay():
    waves = chain(TIME, 55 * US, 155 * US, 4 * US, 4 * US)
    edges = [(2 * start, 2 * end, up) for start, end, up in EDGES]
    delays = delay.stage_delays(2 * TIME, waves, NAMES, edges)
    assert delays == pytest.approx([8 * US] * 4, rel=1e-4)
    assert delays[0] != pytest.approx(4 * US, rel=0.1)


def test_twice_the_delay_is_not_read_as_the_delay():
    waves = chain(TIME, 55 * US, 155 * US, 8 * US, 8 * US)
    delays = delay.stage_delays(TIME, waves, NAMES, EDGES)
    assert sum(delays) / 4 == pytest.approx(8 * US, rel=1e-4)


def test_stage_that_never_switches_fails():
    waves = chain(TIME, 55 * US, 155 * US, 4 * US, 4 * US)
    waves[2] = np.full_like(TIME, -VSW)
    with pytest.raises(delay.DelayError, match="0 times"):
        delay.stage_delays(TIME, waves, NAMES, EDGES)


def test_extra_crossing_fails():
    waves = chain(TIME, 55 * US, 155 * US, 4 * US, 4 * US)
    waves[1] = waves[1] - 2 * VSW * ((TIME > 100 * US) & (TIME < 101 * US))
    with pytest.raises(delay.DelayError, match="4 times"):
        delay.stage_delays(TIME, waves, NAMES, EDGES)


def test_crossing_outside_its_edge_fails():
    waves = chain(TIME, 45 * US, 155 * US, 4 * US, 4 * US)
    with pytest.raises(delay.DelayError, match="outside"):
        delay.stage_delays(TIME, waves, NAMES, EDGES)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    moments, rising = delay.crossings(time, np.array([-1.0, -0.5, 1.5, 0.5]))
    assert list(moments) == pytest.approx([1.25]) and list(rising) == [True]


# ---------------------------------------------------------------------------
#  Time plan
# ---------------------------------------------------------------------------

def test_plan_stretches_by_the_current():
    fast, slow = delay.plan(1e-9), delay.plan(1e-10)
    assert fast["stop"] == pytest.approx(600 * US) and fast["step"] == pytest.approx(0.05 * US)
    for name in fast:
        assert slow[name] == pytest.approx(10 * fast[name])


def test_tran_deck_at_low_current():
    setup = {"vdd": 0.3, "header": "/nowhere/header.spice", "corner": "ss"}
    deck = delay.tran_deck(setup, "X0 a b c", "100p", 1e-10)
    assert "iib    vdd    ibias  pwl(0 5e-11 1e-06 1e-10)" in deck
    assert "tran 5e-07 0.006" in deck
    assert "vref   vref   0      0.1\n" in deck


# ---------------------------------------------------------------------------
#  Bias, swing and tail current on a synthetic run
# ---------------------------------------------------------------------------

PLAN = delay.plan(1e-9)
WAVE_TIME = np.linspace(0, PLAN["stop"], 60001)


def bump(time, start, height, width=10 * US):
    return height * ((time >= start) & (time < start + width))


def synthetic_run(rise_delay=4 * US, fall_delay=5 * US, swing=VSW, vn=None, tail=None):
    time = WAVE_TIME
    waves = chain(time, PLAN["rise"] + 5 * US, PLAN["fall"] + 5 * US, rise_delay, fall_delay)
    columns = []
    for wave in waves:
        columns += [VDD - swing / 2 + wave * swing / (2 * VSW),
                    VDD - swing / 2 - wave * swing / (2 * VSW)]
    if vn is None:
        vn = 0.16 + bump(time, PLAN["rise"], -0.003) + bump(time, PLAN["fall"], 0.002)
    if tail is None:
        tail = 1e-9 - bump(time, PLAN["rise"], 0.5e-9) - bump(time, PLAN["fall"], 0.5e-9)
    return time, columns + [vn, tail]


def write_run(path, time, columns, header=None):
    header = header or ["time"] + delay.PROBES
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack([time] + columns), fmt="%.10e")
    return str(path)


def test_synthetic_run_is_measured(tmp_path):
    path = write_run(tmp_path / "wave.txt", *synthetic_run())
    point = delay.measure_wave(path, 1e-9)
    assert point["td"] == pytest.approx(4.5 * US, rel=1e-3)
    assert point["vsw"] == pytest.approx(VSW, rel=1e-6)
    assert point["iss"] == pytest.approx(1e-9, rel=1e-6)
    assert point["vn_window"] == pytest.approx(0.005, rel=1e-6)


# the settled tail current is the mean of its two settled levels, without the dips
@pytest.mark.parametrize("low, high", [(0.9e-9, 1.1e-9), (1.1e-9, 0.9e-9)])
def test_tail_current_averages_settled_levels(low, high):
    time = WAVE_TIME
    tail = np.where(time < PLAN["rise"], low, high) - bump(time, PLAN["rise"], 0.5e-9)
    assert delay.tail_current(time, tail, PLAN) == pytest.approx(1e-9, rel=1e-9)


def test_negative_tail_current_fails():
    with pytest.raises(delay.DelayError, match="not positive"):
        delay.tail_current(WAVE_TIME, np.full_like(WAVE_TIME, -1e-9), PLAN)


@pytest.mark.parametrize("moved, fails", [(0.00099, False), (0.00101, True)])
def test_vn_before_the_first_edge(moved, fails):
    time = WAVE_TIME
    vn = 0.16 + moved * np.clip((time - 0.8 * PLAN["rise"]) / (0.1 * PLAN["rise"]), 0, 1)
    if fails:
        with pytest.raises(delay.DelayError, match="not settled"):
            delay.bias_check(time, vn, PLAN)
    else:
        assert delay.bias_check(time, vn, PLAN)[0] == pytest.approx(moved, rel=1e-6)


@pytest.mark.parametrize("moved, fails", [(0.0099, False), (0.0101, True)])
def test_vn_over_the_window(moved, fails):
    time = WAVE_TIME
    vn = 0.16 + bump(time, PLAN["rise"] + 20 * US, moved)
    if fails:
        with pytest.raises(delay.DelayError, match="does not hold"):
            delay.bias_check(time, vn, PLAN)
    else:
        assert delay.bias_check(time, vn, PLAN)[1] == pytest.approx(moved, rel=1e-6)


def test_oscillating_vn_fails(tmp_path):
    time, columns = synthetic_run()
    columns[6] = 0.08 + 0.07 * np.sin(2 * math.pi * time / (50 * US))
    path = write_run(tmp_path / "wave.txt", time, columns)
    with pytest.raises(delay.DelayError, match="VN moves 140"):
        delay.measure_wave(path, 1e-9)


@pytest.mark.parametrize("moved, fails", [(0.00199, False), (0.00201, True)])
def test_level_settled_at_the_end_of_its_hold(moved, fails):
    time = WAVE_TIME
    end = PLAN["fall"]
    value = 0.3 + moved * np.clip((time - (end - 9 * US)) / (8 * US), 0, 1)
    if fails:
        with pytest.raises(delay.DelayError, match="still moves"):
            delay.settled_level(time, value, PLAN["rise"], end, "n2")
    else:
        level = delay.settled_level(time, value, PLAN["rise"], end, "n2")
        assert level == pytest.approx(0.3 + moved)


def test_pair_that_does_not_follow_fails(tmp_path):
    time, columns = synthetic_run()
    columns[2], columns[3] = columns[3], columns[2]
    with pytest.raises(delay.DelayError, match="do not follow"):
        delay.load_swing(time, columns[2], columns[3], PLAN)


def test_run_ending_early_fails(tmp_path):
    time, columns = synthetic_run()
    keep = time < 0.9 * PLAN["stop"]
    path = write_run(tmp_path / "wave.txt", time[keep], [column[keep] for column in columns])
    with pytest.raises(delay.DelayError, match="ends at"):
        delay.measure_wave(path, 1e-9)


# ---------------------------------------------------------------------------
#  Waveform files
# ---------------------------------------------------------------------------

def test_missing_wave_fails(tmp_path):
    with pytest.raises(delay.DelayError, match="wrote nothing"):
        delay.measure_wave(str(tmp_path / "wave.txt"), 1e-9)


@pytest.mark.parametrize("text", [
    "",
    "time v(n1)\n0 0.1\n1e-6 0.2\n",
    "time v(n2) v(n2_n)\n0 0.1 0.2\n1e-6 0.1\n",
    "time v(n2) v(n2_n)\n0 0.1 0.2\n1e-6 x 0.2\n",
    "time v(n2) v(n2_n)\n0 0.1 0.2\n1e-6 nan 0.2\n",
    "time v(n2) v(n2_n)\n0 0.1 0.2\n0 0.1 0.2\n",
    "time v(n2) v(n2_n)\n0 0.1 0.2\n",
    "Error: no such vector v(n2)\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(delay.DelayError):
        delay.read_table(str(path), "time", ["v(n2)", "v(n2_n)"])


def test_wave_with_a_missing_probe_fails(tmp_path):
    time, columns = synthetic_run()
    header = ["time"] + delay.PROBES[:-1] + ["i(vother)"]
    path = write_run(tmp_path / "wave.txt", time, columns, header)
    with pytest.raises(delay.DelayError, match="columns"):
        delay.measure_wave(path, 1e-9)


# ---------------------------------------------------------------------------
#  Tail ammeter
# ---------------------------------------------------------------------------

def tail_case():
    return spicerun.top_level("stscl_dly4", delay.PORTS, os.path.join(CASES, "tail_fingers.spice"))


def test_six_fingers_get_the_ammeter():
    lines = delay.with_tail_ammeter(tail_case()).splitlines()
    metered = [line.split() for line in lines
               if line.startswith("X") and "tail_meter" in line.split()[1:4]]
    assert len(metered) == 6
    assert all(sorted([words[1], words[3]]) == ["tail_meter", "xb2_nt"] for words in metered)
    assert lines[-1].split() == ["vtail", "tail_meter", "0", "0"]
    assert "X4 xb3_nt vn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6" in lines
    assert "Cw75 0 xb2_nt 8.6162e-16" in lines


EXTRA_FINGER = "X11 xb2_nt vn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6"


@pytest.mark.parametrize("drop, add", [("X9 ", None), (None, EXTRA_FINGER)])
def test_wrong_finger_count_fails(drop, add):
    lines = [line for line in tail_case().splitlines() if not (drop and line.startswith(drop))]
    text = "\n".join(lines + ([add] if add else []))
    with pytest.raises(delay.DelayError, match="found (5|7) tail fingers"):
        delay.with_tail_ammeter(text)


def test_finger_not_returning_to_vss_fails():
    text = tail_case().replace("X9 0 vn xb2_nt", "X9 xb2_ns vn xb2_nt")
    with pytest.raises(delay.DelayError, match="no nfet_01v8_lvt finger to VSS"):
        delay.with_tail_ammeter(text)


def test_existing_meter_net_fails():
    with pytest.raises(delay.DelayError, match="already holds"):
        delay.with_tail_ammeter(tail_case() + "\nR9 tail_meter 0 1")


# ---------------------------------------------------------------------------
#  Load capacitance against a hand sum
# ---------------------------------------------------------------------------

# +1 A into n2 and -1 A into n2_n give V(n2_n) = -C1/C2 V(n2), so each node
# sees its own capacitor and the coupling times 1 + its own over the other's
def hand_sum(true, complement, coupling):
    return (true + coupling * (1 + true / complement),
            complement + coupling * (1 + complement / true))


def run_load_pair(tmp_path, true, complement, coupling):
    header = tmp_path / "header.spice"
    header.write_text(f".param c_true={true} c_complement={complement} c_coupling={coupling}\n")
    setup = {"vdd": VDD, "header": str(header), "corner": "tt"}
    array = spicerun.top_level("stscl_dly4", delay.PORTS, os.path.join(CASES, "load_pair.spice"))
    folder = spicerun.run_deck(str(tmp_path / "ac"), delay.ac_deck(setup, array))
    return [delay.load_capacitance(os.path.join(folder, delay.ac_name(name, state)))
            for name, _ in delay.CURRENTS for state in delay.STATES]


@pytest.mark.parametrize("true, complement", [(10e-15, 14e-15), (14e-15, 10e-15)])
def test_capacitance_meets_hand_sum(tmp_path, true, complement):
    expected = hand_sum(true, complement, 3e-15)
    for pair in run_load_pair(tmp_path, true, complement, 3e-15):
        assert pair == pytest.approx(expected, rel=1e-3)


def test_equal_nodes_count_the_coupling_twice(tmp_path):
    values = run_load_pair(tmp_path, 10e-15, 10e-15, 3e-15)
    assert delay.mean_capacitance(values) == pytest.approx(16e-15, rel=1e-3)


def ac_row(frequency, capacitance, conductance=5e-9):
    omega = 2 * math.pi * frequency
    true = 1 / complex(conductance, omega * capacitance[0])
    complement = -1 / complex(conductance, omega * capacitance[1])
    return [frequency, true.real, true.imag, complement.real, complement.imag]


def write_ac(path, rows, header="frequency v(n2) v(n2) v(n2_n) v(n2_n)"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, np.array(rows), fmt="%.10e")
    return str(path)


@pytest.mark.parametrize("upper, fails", [(1.019, False), (0.981, False),
                                          (1.021, True), (0.979, True)])
def test_decade_check(tmp_path, upper, fails):
    rows = [ac_row(10e6, (20e-15, 22e-15)), ac_row(100e6, (20e-15 * upper, 22e-15))]
    path = write_ac(tmp_path / "ac.txt", rows)
    if fails:
        with pytest.raises(delay.DelayError, match="apart by more than"):
            delay.load_capacitance(path)
    else:
        assert delay.load_capacitance(path) == pytest.approx((20e-15, 22e-15), rel=1e-6)


@pytest.mark.parametrize("frequencies", [(1e6, 10e6), (10e6,), (10e6, 100e6, 1e9)])
def test_wrong_frequencies_fail(tmp_path, frequencies):
    path = write_ac(tmp_path / "ac.txt", [ac_row(f, (20e-15, 22e-15)) for f in frequencies])
    with pytest.raises(delay.DelayError):
        delay.load_capacitance(path)


def test_inductive_node_fails(tmp_path):
    rows = [ac_row(f, (-20e-15, 22e-15)) for f in (10e6, 100e6)]
    with pytest.raises(delay.DelayError):
        delay.load_capacitance(write_ac(tmp_path / "ac.txt", rows))


def test_mean_over_states_and_nodes():
    assert delay.mean_capacitance([(1.0, 2.0), (3.0, 6.0)]) == 3.0


# ---------------------------------------------------------------------------
#  Formula and figures
# ---------------------------------------------------------------------------

# 2 us against ln(2) 0.2 V 20 fF / 1 nA = 2.7726 us
def test_formula_ratio_by_hand():
    assert delay.formula_ratio(2e-6, 0.2, 20e-15, 1e-9) == pytest.approx(0.721348, rel=1e-5)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_formula_with_a_bad_value_fails(value):
    with pytest.raises(delay.DelayError):
        delay.formula_ratio(2e-6, 0.2, value, 1e-9)


# 3 us against ln(2) 0.2 V 20 fF / 1 nA = 2.7726 us, and 33 us against
# ln(2) 0.18 V 21 fF / 0.1 nA = 26.201 us
def test_figures_by_hand():
    points = {"1n": {"td": 3e-6, "vsw": 0.2, "cl": 20e-15, "iss": 1e-9},
              "100p": {"td": 33e-6, "vsw": 0.18, "cl": 21e-15, "iss": 0.1e-9}}
    result = delay.figures(points)
    assert result["scaling"] == pytest.approx(11.0)
    assert result["td_1n_us"] == pytest.approx(3.0) and result["cl_100p_ff"] == pytest.approx(21.0)
    assert result["iss_100p_na"] == pytest.approx(0.1) and result["vsw_100p"] == 0.18
    assert result["formula_ratio_1n"] == pytest.approx(1.082021, rel=1e-5)
    assert result["formula_ratio_100p"] == pytest.approx(1.259496, rel=1e-5)
    assert len(result) == 11


# ---------------------------------------------------------------------------
#  Environment
# ---------------------------------------------------------------------------

def environment(tmp_path, vdd="0.4"):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return {"SIGNOFF_VDD": vdd, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "tt"}


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_DIR"])
def test_missing_variable_fails(tmp_path, name):
    given = environment(tmp_path)
    del given[name]
    with pytest.raises(delay.DelayError, match=f"{name} is not set"):
        delay.settings(given)


@pytest.mark.parametrize("vdd", ["0.4 V", "", "nan"])
def test_garbled_supply_fails(tmp_path, vdd):
    with pytest.raises(delay.DelayError):
        delay.settings(environment(tmp_path, vdd))


@pytest.mark.parametrize("vdd, fails", [("0.2", True), ("0.2001", False)])
def test_supply_against_the_swing(tmp_path, vdd, fails):
    if fails:
        with pytest.raises(delay.DelayError, match="does not fit"):
            delay.settings(environment(tmp_path, vdd))
    else:
        assert delay.settings(environment(tmp_path, vdd))["vdd"] == 0.2001


def test_missing_netlist_file_fails(tmp_path):
    given = environment(tmp_path)
    os.remove(given["SIGNOFF_NETLIST"])
    with pytest.raises(delay.DelayError, match="no file"):
        delay.settings(given)


def test_netlist_without_the_array_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="no subcircuit"):
        delay.run_bench(environment(tmp_path))


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    assert delay.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "is not set" in captured.err
