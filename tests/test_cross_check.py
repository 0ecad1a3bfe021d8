# ---------------------------------------------------------------------------
#  test_cross_check.py    hand sums, comparisons and readers of the cross-checks
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT  = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "cross_check")
PAIR  = os.path.join(CASES, "pair.spice")
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import cross_check  # noqa: E402

FF   = 1e-15
VREF = 0.1


# every parameter of one device, zero unless given
def device_values(**given):
    values = {parameter: 0.0 for parameter in cross_check.PARAMETERS}
    values.update({name: value * FF for name, value in given.items()})
    return values


# ---------------------------------------------------------------------------
#  Wiring
# ---------------------------------------------------------------------------

def test_wiring_counts_the_complement_twice_and_ignores_other_pairs():
    capacitors, _ = cross_check.cell_elements(PAIR)
    assert cross_check.wiring_sum(capacitors, "n2", "n2_n") == pytest.approx(4 * FF)
    assert cross_check.wiring_sum(capacitors, "n2_n", "n2") == pytest.approx(9 * FF)


def test_wiring_sum_reads_either_end():
    forward = [("C1", "n2", "vdd", 1 * FF), ("C2", "n2", "n2_n", 1 * FF)]
    backward = [("C1", "vdd", "n2", 1 * FF), ("C2", "n2_n", "n2", 1 * FF)]
    assert cross_check.wiring_sum(forward, "n2", "n2_n") == pytest.approx(3 * FF)
    assert cross_check.wiring_sum(backward, "n2", "n2_n") == pytest.approx(3 * FF)


def test_devices_on_the_pair_are_found():
    _, devices = cross_check.cell_elements(PAIR)
    found = cross_check.devices_on(devices, ("n2", "n2_n"))
    assert sorted(found) == ["X1", "X2", "X3", "X4"]
    assert found["X1"] == (["n2", "vp", "vdd", "n2"], "sky130_fd_pr__pfet_01v8")


def test_kit_device_without_capacitances_on_the_node_fails(tmp_path):
    path = tmp_path / "cap.spice"
    path.write_text(open(PAIR).read().replace(
        "C1 n2 VSS 1e-15", "X9 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2"))
    _, devices = cross_check.cell_elements(str(path))
    with pytest.raises(cross_check.CrossCheckError, match="X9"):
        cross_check.devices_on(devices, ("n2", "n2_n"))


# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------

# load pfet, drain and bulk on the node: the d-b block, the overlaps to its
# gate and the source junction, never the shorted drain junction
def test_load_with_its_bulk_on_the_drain():
    values = device_values(cdd=1, cdb=-0.2, cbd=-0.3, cbb=4, cdg=-7, cds=-9, cbs=-11,
                           cgdo=0.5, cgbo=0.25, cgso=13, capbd=17, capbs=2)
    total = cross_check.device_sum(["n2", "vp", "vdd", "n2"], values, "n2", "n2_n")
    assert total == pytest.approx((1 - 0.2 - 0.3 + 4 + 0.5 + 0.25 + 2) * FF)


def test_pair_drain_takes_its_overlap_and_junction():
    values = device_values(cdd=0.05, cdg=-2, cds=3, cgdo=1, cgso=7, capbd=2, capbs=5)
    total = cross_check.device_sum(["n2", "n1_n", "ns", "vss"], values, "n2", "n2_n")
    assert total == pytest.approx((0.05 + 1 + 2) * FF)


def test_gate_of_the_next_pair_takes_all_its_gate_charge():
    values = device_values(cgg=7, cgd=-0.1, cgs=-4.5, cgb=-2.4, cgso=1, cgdo=1, cgbo=0.01)
    total = cross_check.device_sum(["ns3", "n2", "n3_n", "vss"], values, "n2", "n2_n")
    assert total == pytest.approx((7 + 1 + 1 + 0.01) * FF)


# a terminal on the complement moves the other way: its coupling counts twice
def test_terminal_on_the_complement_counts_twice():
    values = device_values(cgg=7, cgd=-0.5, cgdo=1)
    total = cross_check.device_sum(["n2_n", "n2", "ns", "vss"], values, "n2", "n2_n")
    assert total == pytest.approx((7 + 0.5 + 2) * FF)


# a channel terminal on the node reads the other side of the intrinsic matrix
# once the instance runs with its source above its drain
@pytest.mark.parametrize("vds, expected", [(1e-9, 0.05 + 1 + 2), (0.0, 0.05 + 1 + 2),
                                           (-1e-9, 3.1 + 1 + 2)])
def test_reversed_instance_swaps_drain_and_source(vds, expected):
    values = device_values(cdd=0.05, css=3.1, cds=-0.4, csd=-0.6, cgdo=1, capbd=2)
    values["vds"] = vds
    total = cross_check.device_sum(["n2", "n1_n", "ns", "vss"], values, "n2", "n2_n")
    assert total == pytest.approx(expected * FF)


@pytest.mark.parametrize("vds", [0.2, -0.2])
def test_reversed_load_with_source_and_bulk_on_the_node(vds):
    values = device_values(cdd=1, cdb=-0.2, cbd=-0.3, css=5, csb=-0.7, cbs=-0.9, cbb=4,
                           cgso=0.5, cgbo=0.25, capbd=2)
    values["vds"] = vds
    total = cross_check.device_sum(["vdd", "vp", "n2_n", "n2_n"], values, "n2_n", "n2")
    intrinsic = 5 - 0.7 - 0.9 + 4 if vds > 0 else 1 - 0.2 - 0.3 + 4
    assert total == pytest.approx((intrinsic + 0.5 + 0.25 + 2) * FF)


def test_missing_device_parameter_fails():
    values = device_values(cgg=7)
    del values["capbs"]
    with pytest.raises(cross_check.CrossCheckError, match="capbs"):
        cross_check.device_sum(["ns3", "n2", "n3_n", "vss"], values, "n2", "n2_n")


def test_non_finite_device_parameter_fails():
    values = device_values(cgg=7)
    values["cgdo"] = math.nan
    with pytest.raises(cross_check.CrossCheckError, match="cgdo"):
        cross_check.device_sum(["ns3", "n2", "n3_n", "vss"], values, "n2", "n2_n")


# ---------------------------------------------------------------------------
#  Comparison limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("past, agrees", [(-0.001, True), (0.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_limit(past, agrees, sign):
    ratio = 1 + sign * (cross_check.CL_TOLERANCE + past)
    result = cross_check.compare([("n2", ratio * 20 * FF, 20 * FF)], cross_check.CL_TOLERANCE,
                                 relative=True)
    assert result[0][3] == pytest.approx(ratio - 1)
    assert result[0][4] is agrees


@pytest.mark.parametrize("hand, ac", [(40, 20), (20, 40)])
def test_factor_of_two_fails_either_way(hand, ac):
    result = cross_check.compare([("n2", hand * FF, ac * FF)], cross_check.CL_TOLERANCE,
                                 relative=True)
    assert result[0][4] is False


@pytest.mark.parametrize("past, agrees", [(-0.0001, True), (0.0001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_voltage_limit(past, agrees, sign):
    difference = sign * (cross_check.BIAS_TOLERANCE + past)
    result = cross_check.compare([("vn", 0.164 + difference, 0.164)],
                                 cross_check.BIAS_TOLERANCE, relative=False)
    assert result[0][3] == pytest.approx(difference)
    assert result[0][4] is agrees


@pytest.mark.parametrize("rows", [[("n2", 0.0, 20 * FF)], [("n2", 20 * FF, -1 * FF)],
                                  [("n2", math.inf, 20 * FF)], [("n2", 20 * FF, math.nan)], []])
def test_unusable_capacitance_fails(rows):
    with pytest.raises(cross_check.CrossCheckError):
        cross_check.compare(rows, 0.20, relative=True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_deviation_in_either_order(order):
    rows = [("a", 1.05, 1.0), ("b", 0.85, 1.0), ("c", 1.10, 1.0)][::order]
    assert cross_check.worst(cross_check.compare(rows, 0.2, relative=True))[0] == "b"


# ---------------------------------------------------------------------------
#  Bias rows
# ---------------------------------------------------------------------------

SETTLED = {"vn": 0.164, "vp": 0.139, "pin": 0.086, "nx": 0.082}


def test_equal_methods_agree():
    rows = cross_check.bias_rows(SETTLED, dict(SETTLED), 0.018, VREF)
    assert [row[0] for row in rows] == ["vn", "vp", "pin", "nx", "pin - VREF", "nx - VREF",
                                        "error_v"]
    assert all(row[4] for row in cross_check.compare(rows, 0.003, relative=False))


def test_swapped_tracks_show():
    operating = dict(SETTLED, vn=SETTLED["vp"], vp=SETTLED["vn"])
    result = cross_check.compare(cross_check.bias_rows(SETTLED, operating, 0.018, VREF),
                                 0.003, relative=False)
    assert not all(row[4] for row in result)
    assert cross_check.worst(result)[0] in ("vn", "vp")


# the replica 14 mV above VREF in one method and 14 mV below it in the other
def test_sign_of_the_error_shows():
    operating = dict(SETTLED, pin=2 * VREF - SETTLED["pin"])
    rows = cross_check.bias_rows(SETTLED, operating, 0.018, VREF)
    result = cross_check.compare(rows, 0.003, relative=False)
    assert {row[0]: row[4] for row in result}["pin - VREF"] is False
    assert {row[0]: row[4] for row in result}["pin"] is False


@pytest.mark.parametrize("pin, nx, larger", [(0.086, 0.082, 0.018), (0.082, 0.086, 0.018),
                                             (0.113, 0.095, 0.013), (0.095, 0.113, 0.013)])
def test_operating_error_is_the_larger_replica_error(pin, nx, larger):
    operating = dict(SETTLED, pin=pin, nx=nx)
    rows = cross_check.bias_rows(SETTLED, operating, 0.018, VREF)
    assert rows[-1][2] == pytest.approx(larger)


def test_settled_values_are_means_over_the_last_window():
    plan = cross_check.bias.timeline(1e-9)
    time = np.linspace(0, plan["stop"], 8001)
    ripple = 0.001 * np.sin(2 * math.pi * time / (0.01 * plan["window"]))
    nodes = {name: value + ripple for name, value in SETTLED.items()}
    values, spans = cross_check.settled_values(time, nodes, plan)
    for name in SETTLED:
        assert values[name] == pytest.approx(SETTLED[name], abs=2e-5)
        assert spans[name] == pytest.approx(0.002, rel=0.01)


def test_wave_that_stops_early_fails():
    plan = cross_check.bias.timeline(1e-9)
    time = np.linspace(0, 0.5 * plan["stop"], 4001)
    nodes = {name: np.full_like(time, value) for name, value in SETTLED.items()}
    with pytest.raises(cross_check.bias.BiasError):
        cross_check.settled_values(time, nodes, plan)


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

TRAN = """* bench deck
vscale scale  0      pwl(0 1 1 1 2 0.5)
bib    vdd    pin    i = 1e-9 * v(scale)
vhold  hold   0      pwl(0 1 1e-6 1 2e-6 0)
.control
tran 1 2
.endc
.end
"""


def test_operating_deck_opens_the_hold_at_full_current():
    text = cross_check.bias_deck(TRAN)
    assert "vscale scale  0      1\n" in text and "vhold  hold   0      0\n" in text
    assert "pwl" not in text and "tran" not in text
    assert "print vn_op vp_op pin_op nx_op > op.txt" in text


@pytest.mark.parametrize("text", [TRAN.replace("vhold", "vkeep"),
                                  TRAN.replace("vscale", "vhold"),
                                  TRAN.replace(".end\n", ".control\n.endc\n.end\n"),
                                  TRAN.replace(".control\n", "")])
def test_deck_that_does_not_fit_fails(text):
    with pytest.raises(cross_check.CrossCheckError):
        cross_check.bias_deck(text)


def test_capacitance_deck_prints_every_parameter_of_every_device():
    _, devices = cross_check.cell_elements(PAIR)
    devices = cross_check.devices_on(devices, ("n2", "n2_n"))
    text = cross_check.cl_deck(TRAN, devices, 0.4, "1n")
    assert text.count("\nop\n") == 2
    assert "let x1_capbs = @m.x1.msky130_fd_pr__pfet_01v8[capbs]" in text
    assert "let x3_cgg = @m.x3.msky130_fd_pr__nfet_01v8_lvt[cgg]" in text
    assert "let x4_vds = @m.x4.msky130_fd_pr__nfet_01v8_lvt[vds]" in text
    assert text.count("> op_high.txt") == 4 and text.count(">> op_high.txt") == 3
    assert "alter vina dc = 0.2\nalter vinan dc = 0.4" in text


# ---------------------------------------------------------------------------
#  Run folder of the capacitance check
# ---------------------------------------------------------------------------

# X1 gives its source junction of 2 fF, X2 its drain junction of 1 fF and
# X3 and X4 their gates of 3 fF, so n2 holds 4 + 2 + 1 + 3 fF and n2_n 9 + 3 fF
def write_run(folder, n2=10.5, n2_n=12.0, garble=None):
    _, devices = cross_check.cell_elements(PAIR)
    devices = cross_check.devices_on(devices, ("n2", "n2_n"))
    os.makedirs(os.path.join(folder, "op"))
    os.makedirs(os.path.join(folder, "ac"))
    values = device_values(cgg=3, capbd=1, capbs=2)
    for state in ("high", "low"):
        lines = [f"{cross_check.value_name(name, parameter)} = {value:.6e}"
                 for name in devices for parameter, value in values.items()]
        if garble and state == "low":
            lines = garble(lines)
        with open(os.path.join(folder, "op", cross_check.state_file(state)), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        rows = ["frequency v(n2) v(n2) v(n2_n) v(n2_n)"]
        for frequency in (1e7, 1e8):
            omega = 2 * math.pi * frequency
            rows.append(f"{frequency:.6e} 0 {-1 / (omega * n2 * FF):.9e} "
                        f"0 {1 / (omega * n2_n * FF):.9e}")
        with open(os.path.join(folder, "ac", f"ac_1n_{state}.txt"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
    return devices


def test_run_folder_gives_the_hand_sums_and_the_bench_mean(tmp_path):
    devices = write_run(str(tmp_path))
    capacitors, _ = cross_check.cell_elements(PAIR)
    table, rows = cross_check.cl_rows(str(tmp_path), "1n", capacitors, devices)
    hands = {(state, node): hand for state, node, _, hand, _ in table}
    assert hands[("high", "n2")] == pytest.approx(10 * FF)
    assert hands[("low", "n2_n")] == pytest.approx(12 * FF)
    assert rows[-1][1] == pytest.approx(11 * FF)
    assert rows[-1][2] == pytest.approx(11.25 * FF)
    result = cross_check.compare(rows, cross_check.CL_TOLERANCE, relative=True)
    assert cross_check.worst(result)[3] == pytest.approx(10 / 10.5 - 1)


@pytest.mark.parametrize("garble", [lambda lines: lines[:-1],
                                    lambda lines: lines + ["x1_cgg = 1e-15"],
                                    lambda lines: [lines[0].replace("e", "?")] + lines[1:],
                                    lambda lines: [lines[0].split("=")[0] + "= nan"] + lines[1:],
                                    lambda lines: lines + ["Error: no such vector"]])
def test_garbled_operating_point_fails(tmp_path, garble):
    devices = write_run(str(tmp_path), garble=garble)
    capacitors, _ = cross_check.cell_elements(PAIR)
    with pytest.raises(cross_check.CrossCheckError):
        cross_check.cl_rows(str(tmp_path), "1n", capacitors, devices)


def test_missing_ac_table_fails(tmp_path):
    devices = write_run(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "ac", "ac_1n_low.txt"))
    capacitors, _ = cross_check.cell_elements(PAIR)
    with pytest.raises(cross_check.delay.DelayError, match="no table"):
        cross_check.cl_rows(str(tmp_path), "1n", capacitors, devices)


# ---------------------------------------------------------------------------
#  Inputs that stop a check before any run
# ---------------------------------------------------------------------------

def test_unparsed_netlist_line_fails(tmp_path):
    path = tmp_path / "inductor.spice"
    path.write_text(open(PAIR).read().replace("C4 n1 n1_n 4f", "L4 n1 n1_n 1n"))
    with pytest.raises(cross_check.CrossCheckError, match="L4"):
        cross_check.cell_elements(str(path))


def test_garbled_capacitor_value_fails(tmp_path):
    path = tmp_path / "value.spice"
    path.write_text(open(PAIR).read().replace("C3 n2 n2_n 0.5f", "C3 n2 n2_n 0.5x"))
    with pytest.raises(cross_check.CrossCheckError, match="SPICE number"):
        cross_check.cell_elements(str(path))


@pytest.mark.parametrize("command", ["cl", "bias", "loop"])
def test_missing_netlist_stops_the_check(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    code = cross_check.main([command, "--netlist", str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out")])
    assert code == 2
    assert "none.spice" in capsys.readouterr().err


# ---------------------------------------------------------------------------
#  Loop margin against a step response
# ---------------------------------------------------------------------------

def margin_of(zeta):
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


@pytest.mark.parametrize("zeta", [0.1, 0.4, 0.7, 0.95])
def test_damping_inverts_the_margin_relation(zeta):
    assert cross_check.damping(margin_of(zeta)) == pytest.approx(zeta, rel=1e-9)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert cross_check.second_order_overshoot(margin_of(zeta)) == pytest.approx(overshoot)


@pytest.mark.parametrize("margin, overshoot", [(0.0, 1.0), (-138.0, 1.0), (-180.0, 1.0),
                                               (76.4, 0.0), (89.9, 0.0), (120.0, 0.0)])
def test_overshoot_at_the_ends_of_the_margin(margin, overshoot):
    assert cross_check.second_order_overshoot(margin) == overshoot


@pytest.mark.parametrize("margin", [math.nan, math.inf, "42"])
def test_unusable_margin_fails(margin):
    with pytest.raises(cross_check.CrossCheckError):
        cross_check.second_order_overshoot(margin)


@pytest.mark.parametrize("past, agrees", [(-0.001, True), (0.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_limit(past, agrees, sign):
    predicted = cross_check.second_order_overshoot(45.0)
    measured = predicted + sign * (cross_check.LOOP_TOLERANCE + past)
    result = cross_check.compare(cross_check.loop_rows(45.0, measured),
                                 cross_check.LOOP_TOLERANCE, relative=False)
    assert result[0][3] == pytest.approx(measured - predicted)
    assert result[0][4] is agrees


# a margin off by 180 degrees, a missing loop and the VP loop's margin read
# for VN, each against the overshoots of the present cell's VN loop
@pytest.mark.parametrize("measured", [0.2374, 0.4158, 0.4780])
@pytest.mark.parametrize("margin", [42.2 - 180, -180.0, 87.6])
def test_wrong_margin_fails(measured, margin):
    result = cross_check.compare(cross_check.loop_rows(margin, measured),
                                 cross_check.LOOP_TOLERANCE, relative=False)
    assert result[0][4] is False


def damped_step(time, step_at, size, zeta, omega):
    after = np.clip(time - step_at, 0, None)
    root = math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * after) / root * np.sin(omega * root * after
                                                              + math.acos(zeta))
    return 0.159 + size * np.where(time >= step_at, shape, 0.0)


@pytest.mark.parametrize("size", [0.7e-3, -0.7e-3])
def test_step_overshoot_of_a_second_order_response(size):
    plan = cross_check.step_plan(3e3, 1e-9)
    time = np.arange(0, plan["stop"], plan["step"] / 4)
    value = damped_step(time, plan["step_at"], size, 0.4, 2 * math.pi * 3e3)
    overshoot, step = cross_check.step_overshoot(time, value, plan["step_at"], plan["period"])
    assert overshoot == pytest.approx(math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.16)), rel=1e-3)
    assert step == pytest.approx(size, rel=1e-6)


def test_growing_ring_counts_as_the_whole_step():
    plan = cross_check.step_plan(3e3, 1e-9)
    time = np.arange(0, plan["stop"], plan["step"])
    value = damped_step(time, plan["step_at"], 0.7e-3, -0.02, 2 * math.pi * 3e3)
    assert cross_check.step_overshoot(time, value, plan["step_at"], plan["period"])[0] == 1.0


def test_ring_just_past_the_settled_limit_counts_as_the_whole_step():
    plan = cross_check.step_plan(3e3, 1e-9)
    time = np.arange(0, plan["stop"], plan["step"])
    value = damped_step(time, plan["step_at"], 1e-3, 0.99, 2 * math.pi * 3e3)
    inside, past = (cross_check.step_overshoot(
        time, value + ripple * np.sin(2 * math.pi * 3e3 * time), plan["step_at"],
        plan["period"])[0] for ripple in (0.49e-4, 0.51e-4))
    assert inside < 0.06
    assert past == 1.0


def test_step_that_does_not_move_vn_fails():
    plan = cross_check.step_plan(3e3, 1e-9)
    time = np.arange(0, plan["stop"], plan["step"])
    value = damped_step(time, plan["step_at"], 0.05e-3, 0.4, 2 * math.pi * 3e3)
    with pytest.raises(cross_check.CrossCheckError, match="moves by"):
        cross_check.step_overshoot(time, value, plan["step_at"], plan["period"])


def test_plan_without_a_crossing_scales_with_ibias():
    assert cross_check.step_plan(0.0, 1e-10)["period"] == pytest.approx(
        1 / (0.1 * cross_check.FALLBACK_HZ))
    assert cross_check.step_plan(2e3, 1e-10)["period"] == pytest.approx(0.5e-3)


def write_step(folder, plan, garble=None, log="Note: Simulation executed\n"):
    os.makedirs(folder, exist_ok=True)
    time = np.arange(0, plan["stop"] + plan["step"] / 2, plan["step"])
    value = damped_step(time, plan["step_at"], 0.7e-3, 0.4, 2 * math.pi * 3e3)
    lines = [" time v(vn)"] + [f" {t:.15e} {v:.15e}" for t, v in zip(time, value)]
    if garble:
        lines = garble(lines)
    with open(os.path.join(folder, "wave.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(log)


def test_step_run_folder_is_read(tmp_path):
    plan = cross_check.step_plan(3e3, 1e-9)
    write_step(str(tmp_path), plan)
    overshoot, step = cross_check.read_step(str(tmp_path), plan)
    assert overshoot == pytest.approx(0.254, abs=0.002)
    assert step == pytest.approx(0.7e-3, rel=1e-3)


# a run that stops within half a step of the plan (the deck's six digits)
# is read, one that stops a whole step short is not
@pytest.mark.parametrize("short, read", [(0.4, True), (1.0, False)])
def test_step_run_stop_rounding(tmp_path, short, read):
    plan = cross_check.step_plan(3e3, 1e-9)
    write_step(str(tmp_path), plan)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    if short < 1:
        words = lines[-1].split()
        lines[-1] = f" {float(words[0]) - short * plan['step']:.15e} {words[1]}"
    else:
        lines = lines[:-1]
    path.write_text("\n".join(lines) + "\n")
    if read:
        cross_check.read_step(str(tmp_path), plan)
    else:
        with pytest.raises(cross_check.CrossCheckError, match="before its stop"):
            cross_check.read_step(str(tmp_path), plan)


@pytest.mark.parametrize("garble, log", [
    (lambda lines: lines[:len(lines) // 2], None),
    (lambda lines: [lines[0].replace("v(vn)", "v(vp)")] + lines[1:], None),
    (lambda lines: lines[:9] + [lines[9].replace("e", "?", 1)] + lines[10:], None),
    (lambda lines: lines[:9] + [lines[9].split()[0] + " nan"] + lines[10:], None),
    (lambda lines: lines[:1], None),
    (None, "Error: timestep too small\n"),
])
def test_garbled_step_run_fails(tmp_path, garble, log):
    plan = cross_check.step_plan(3e3, 1e-9)
    write_step(str(tmp_path), plan, garble, log or "Note: Simulation executed\n")
    with pytest.raises(cross_check.CrossCheckError):
        cross_check.read_step(str(tmp_path), plan)
