# ---------------------------------------------------------------------------
#  test_characterise.py    crossings, tables and Liberty of the characteriser
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
import characterise  # noqa: E402
import liberty_writer  # noqa: E402
import measure  # noqa: E402

TAU = 2e-6


# ---------------------------------------------------------------------------
#  Synthetic edges
# ---------------------------------------------------------------------------

# input ramp from low to high, output an exponential that starts at the ramp's middle
def edge(rising_out=True, delay=1e-6, ramp=1e-6, tau=TAU, low=0.2, high=0.4, points=20001):
    time = np.linspace(0, 40e-6, points)
    middle = 2e-6 + ramp / 2
    source = np.clip(low + (high - low) * (time - 2e-6) / ramp, low, high)
    start = middle + delay - tau * math.log(2)
    share = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    sink = low + (high - low) * share if rising_out else high - (high - low) * share
    return time, source, sink


def test_crossing_on_a_ramp():
    time = np.linspace(0, 1, 101)
    assert measure.crossing(time, time, 0.25, True) == pytest.approx(0.25)


def test_crossing_in_the_wrong_sense_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        measure.crossing(time, time, 0.25, False)


@pytest.mark.parametrize("rising", [True, False])
def test_delay_of_a_known_edge(rising):
    time, source, sink = edge(rising_out=rising, delay=1.5e-6)
    assert measure.edge_delay(time, source, sink, (0.2, 0.4)) == pytest.approx(1.5e-6, rel=2e-3)


def test_delay_of_a_falling_input_uses_its_own_sense():
    time, source, sink = edge(delay=1.5e-6)
    source = 0.6 - source
    assert measure.edge_delay(time, source, sink, (0.2, 0.4)) == pytest.approx(1.5e-6, rel=2e-3)


def test_delay_scales_with_time():
    time, source, sink = edge(delay=1.5e-6)
    slow = measure.edge_delay(2 * time, source, sink, (0.2, 0.4))
    assert slow == pytest.approx(3.0e-6, rel=2e-3)


def test_slew_of_an_exponential():
    time, _, sink = edge(tau=TAU)
    assert measure.edge_slew(time, sink) == pytest.approx(TAU * math.log(4), rel=2e-3)


def test_slew_of_a_falling_exponential():
    time, _, sink = edge(rising_out=False, tau=TAU)
    assert measure.edge_slew(time, sink) == pytest.approx(TAU * math.log(4), rel=2e-3)


def test_edge_sense():
    time, _, sink = edge(rising_out=False)
    assert measure.edge_rises(sink) is False
    with pytest.raises(measure.MeasureError):
        measure.edge_rises(np.ones(5))


# ---------------------------------------------------------------------------
#  Settling
# ---------------------------------------------------------------------------

def ramp_tail(drift):
    time = np.linspace(0, 10, 101)
    value = np.where(time < 1, 0.0, 0.2)
    value = value + np.where(time >= 9, drift * (time - 9), 0.0)
    return time, value


def test_settled_just_inside_the_limit():
    time, value = ramp_tail(0.0019)
    assert measure.settled_levels(time, value) == (0.0, pytest.approx(0.2019))


def test_still_moving_just_past_the_limit():
    time, value = ramp_tail(0.0021)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.settled_levels(time, value)


def test_a_node_that_does_not_move_fails():
    with pytest.raises(measure.MeasureError, match="did not move"):
        measure.settled_levels(np.linspace(0, 1, 10), np.zeros(10))


# ---------------------------------------------------------------------------
#  Charges and energies
# ---------------------------------------------------------------------------

def test_pin_capacitance_from_a_charge_pulse():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where((time > 0.2e-6) & (time < 0.4e-6), -10e-9, 0.0)
    assert measure.pin_capacitance(time, current, 0.2) == pytest.approx(10e-15, rel=1e-2)


def test_pin_capacitance_needs_a_swing():
    with pytest.raises(measure.MeasureError):
        measure.pin_capacitance(np.arange(3.0), np.zeros(3), 0.0)


def test_energy_of_a_constant_current_is_zero():
    time = np.linspace(0, 1e-5, 101)
    assert measure.edge_energy(time, -1e-9 * np.ones(101), 0.4) == pytest.approx(0.0, abs=1e-24)


def test_energy_of_a_charge_pulse():
    time = np.linspace(0, 1e-5, 10001)
    drawn = 1e-9 + np.where((time > 2e-6) & (time < 4e-6), 2e-9, 0.0)
    energy = measure.edge_energy(time, -drawn, 0.4)
    assert energy == pytest.approx(0.4 * 4e-15, rel=1e-2)


# ---------------------------------------------------------------------------
#  Waveform files
# ---------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wave(str(tmp_path / "wave.txt"), ("a",))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-9 oops\n2e-9 0.3\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wave(str(path), ("a",))


def test_waveform_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wave(str(path), ("a", "b"))


def test_waveform_with_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(measure.MeasureError, match="time"):
        measure.read_wave(str(path), ("a",))


# ---------------------------------------------------------------------------
#  Configuration
# ---------------------------------------------------------------------------

def test_levels_in_vdd():
    assert characterise.level("vdd - 0.2", 0.4) == pytest.approx(0.2)
    assert characterise.level(0.1, 0.4) == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["vdd - ", "os.getcwd()", "vss - 0.2"])
def test_garbled_level_fails(text):
    with pytest.raises(characterise.CharError):
        characterise.level(text, 0.4)


def test_levels_beyond_the_supply_fail():
    settings = {"levels": {"A": ["vdd - 0.2", "vdd + 0.01"]}}
    with pytest.raises(characterise.CharError, match="do not lie"):
        characterise.pin_levels(settings, "A", 0.4)


def test_fixture_current():
    fixture = "xb a b c stscl_bias\nifix vdd b 1n\nvref r 0 {vdd - 0.2}\n"
    assert characterise.fixture_current(fixture) == "1nA"
    with pytest.raises(characterise.CharError, match="2 current sources"):
        characterise.fixture_current(fixture + "itwo vdd c 2n\n")


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\n  SIZE 13.8 BY 13.6 ;\nEND x\n")
    assert characterise.lef_area(str(path)) == pytest.approx(187.68)
    path.write_text("MACRO x\nEND x\n")
    with pytest.raises(characterise.CharError, match="0 SIZE"):
        characterise.lef_area(str(path))


# ---------------------------------------------------------------------------
#  Tables
# ---------------------------------------------------------------------------

# one run pair for each grid point: a rise of A then a fall, with distinct figures
def synthetic_runs():
    runs = {}
    for i in range(len(characterise.SLEWS)):
        for j in range(len(characterise.LOADS)):
            base = 1e-6 * (1 + i) + 1e-7 * j
            rise = {"rises": True, "cap_a": 9e-15, "cap_a_n": 10e-15, "energy": 1e-16,
                    "static_before": 4.0e-10, "static_after": 4.2e-10,
                    "y": {"delay": base, "slew": 2 * base, "out_rises": True},
                    "y_n": {"delay": base + 5e-8, "slew": 2 * base, "out_rises": False}}
            fall = {"rises": False, "cap_a": 9e-15, "cap_a_n": 10e-15, "energy": -1e-16,
                    "static_before": 4.2e-10, "static_after": 4.0e-10,
                    "y": {"delay": 3 * base, "slew": 4 * base, "out_rises": False},
                    "y_n": {"delay": 3 * base + 5e-8, "slew": 4 * base, "out_rises": True}}
            runs[i, j] = (rise, fall)
    return runs


def test_tables_take_each_edge_from_its_own_run():
    cell = characterise.cell_tables(synthetic_runs(), 187.68, 0.4)
    y, y_n = cell["outputs"]
    assert y["name"] == "Y" and y["function"] == "A"
    assert y_n["function"] == "!A"
    assert y["arcs"][0]["cell_rise"][1][2] == pytest.approx(2.2e-6)
    assert y["arcs"][0]["cell_fall"][1][2] == pytest.approx(6.6e-6)
    assert y_n["arcs"][0]["cell_fall"][1][2] == pytest.approx(2.25e-6)
    assert y_n["arcs"][0]["cell_rise"][1][2] == pytest.approx(6.65e-6)


def test_tables_take_energy_less_the_loads():
    cell = characterise.cell_tables(synthetic_runs(), 187.68, 0.4)
    y, y_n = cell["outputs"]
    load = characterise.LOADS[2]
    assert y["arcs"][0]["rise_power"][0][2] == pytest.approx(1e-16 - load * 0.16)
    assert "rise_power" not in y_n["arcs"][0]


def test_leakage_states_follow_the_input():
    cell = characterise.cell_tables(synthetic_runs(), 187.68, 0.4)
    states = dict(cell["leakage_states"])
    assert states["A"] == pytest.approx(4.2e-10)
    assert states["!A"] == pytest.approx(4.0e-10)


def test_an_output_against_its_arc_fails():
    runs = synthetic_runs()
    runs[0, 0][0]["y"]["out_rises"] = False
    with pytest.raises(characterise.CharError, match="against"):
        characterise.cell_tables(runs, 187.68, 0.4)


def test_edges_in_the_wrong_order_fail():
    runs = synthetic_runs()
    runs[1, 1] = runs[1, 1][::-1]
    with pytest.raises(characterise.CharError, match="rise then a fall"):
        characterise.cell_tables(runs, 187.68, 0.4)


# ---------------------------------------------------------------------------
#  Liberty text
# ---------------------------------------------------------------------------

CORNER = {"name": "tt", "vdd": 0.4, "temp": 25.0}


def written_library():
    cell = characterise.cell_tables(synthetic_runs(), 187.68, 0.4)
    text = liberty_writer.library("test_lib", CORNER, [cell], (characterise.SLEWS, characterise.LOADS))
    return parse_liberty(text)


def test_liberty_round_trip_in_its_units():
    library = written_library()
    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    timing = pins["Y"].get_groups("timing")[0]
    rise = timing.get_group("cell_rise").get_array("values")
    assert rise[1][2] == pytest.approx(2200.0)
    assert float(pins["A"]["capacitance"]) == pytest.approx(9.0)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.41)
    template = library.get_groups("lu_table_template")[0]
    assert list(template.get_array("index_1")[0]) == [1000.0, 4000.0, 16000.0]
    assert list(template.get_array("index_2")[0]) == [2.0, 10.0, 40.0]


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(liberty_writer.LibertyError, match="3 by 3"):
        liberty_writer.table("cell_rise", "t", [[1.0, 2.0, 3.0]] * 2, 1e-9, (3, 3))


def test_non_finite_value_fails():
    with pytest.raises(liberty_writer.LibertyError, match="not finite"):
        liberty_writer.number(float("nan"))


# a constraint table's rows are the clock's transition, its columns the data's
def test_constraint_tables_round_trip_by_clock_and_data():
    cell = characterise.cell_tables(synthetic_runs(), 187.68, 0.4)
    setup = [[1e-6, 2e-6, 3e-6], [4e-6, 5e-6, 6e-6], [7e-6, 8e-6, 9e-6]]
    cell["constraints"] = {"A": [{"related": "A_N", "type": "setup_falling", "rise": setup,
                                  "fall": [row[::-1] for row in setup]}]}
    text = liberty_writer.library("test_lib", CORNER, [cell], (characterise.SLEWS, characterise.LOADS))
    library = parse_liberty(text)
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    template = templates["constraint_template"]
    assert str(template["variable_1"]) == "related_pin_transition"
    assert list(template.get_array("index_2")[0]) == [1000.0, 4000.0, 16000.0]
    pin = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if str(pin.args[0]) == "A"][0]
    timing = pin.get_groups("timing")[0]
    assert timing.get_group("rise_constraint").get_array("values")[0][2] == pytest.approx(3000.0)
    assert timing.get_group("fall_constraint").get_array("values")[2][0] == pytest.approx(9000.0)


def test_a_constraint_table_of_the_wrong_shape_fails():
    check = {"related": "CLK", "type": "hold_falling", "rise": [[1e-6] * 3] * 2, "fall": [[1e-6] * 3] * 3}
    with pytest.raises(liberty_writer.LibertyError, match="3 by 3"):
        liberty_writer.constraint(check, (3, 3))
