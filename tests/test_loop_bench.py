# ---------------------------------------------------------------------------
#  test_loop_bench.py    loop bench margin reader, net split and probe
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402

FREQUENCY = np.logspace(-2, 8, 10 * loop.PER_DECADE + 1)
VREF      = 0.2


# ---------------------------------------------------------------------------
#  Loops in closed form
# ---------------------------------------------------------------------------

def poles(frequency, gain, *corners):
    value = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        value = value / (1 + 1j * frequency / corner)
    return value


# unity-gain crossing and margin of A0 over real poles, by bisection in log f
def exact_margin(gain, *corners):
    low, high = math.log(1e-6), math.log(1e12)
    for _ in range(200):
        middle = 0.5 * (low + high)
        size = gain / math.prod(math.hypot(1, math.exp(middle) / c) for c in corners)
        low, high = (middle, high) if size > 1 else (low, middle)
    crossing = math.exp(low)
    phase = sum(math.degrees(math.atan(crossing / c)) for c in corners)
    return crossing, 180 - phase


# second pole that gives a two-pole loop of A0 = 1000 and p1 = 1 Hz this margin
def second_pole(margin):
    low, high = math.log(1.0), math.log(1e9)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = ((low, middle) if exact_margin(1000, 1, math.exp(middle))[1] > margin
                     else (middle, high))
    return math.exp(low)


# ---------------------------------------------------------------------------
#  Margin reader
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("margin", [45.0, 60.0])
def test_two_pole_loop_reads_its_margin(margin):
    corner = second_pole(margin)
    crossing, exact = exact_margin(1000, 1, corner)
    assert exact == pytest.approx(margin, abs=1e-6)
    figures = loop.phase_margin(FREQUENCY, poles(FREQUENCY, 1000, 1, corner))
    assert figures["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossing_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_three_pole_loop_reads_a_negative_margin():
    crossing, exact = exact_margin(1000, 1, 100, 300)
    assert exact < -10
    figures = loop.phase_margin(FREQUENCY, poles(FREQUENCY, 1000, 1, 100, 300))
    assert figures["margin_deg"] == pytest.approx(exact, abs=0.5)
    assert figures["crossing_hz"] == pytest.approx(crossing, rel=0.01)


# a phase that winds past +180 or -180 degrees before the crossing
@pytest.mark.parametrize("phase_at_crossing, margin", [(214.0, 34.0), (-200.0, -20.0),
                                                       (-146.0, 34.0)])
def test_margin_is_taken_into_one_turn(phase_at_crossing, margin):
    share = np.linspace(0, 1, len(FREQUENCY))
    magnitude = 10 ** (2 - 4 * share)
    phase = np.radians(phase_at_crossing * share / 0.5)
    figures = loop.phase_margin(FREQUENCY, magnitude * np.exp(1j * phase))
    assert figures["margin_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("gain, corner", [(0.5, 10.0), (1000.0, 1e12)])
def test_no_crossing_in_the_sweep_fails_the_row(gain, corner):
    figures = loop.phase_margin(FREQUENCY, poles(FREQUENCY, gain, corner))
    assert figures["margin_deg"] == loop.FAILED
    assert figures["crossing_hz"] == 0.0


def test_positive_feedback_fails_the_row():
    figures = loop.phase_margin(FREQUENCY, -poles(FREQUENCY, 1000, 1, second_pole(60)))
    assert figures["margin_deg"] == loop.FAILED
    assert figures["crossing_hz"] == 0.0


# |T| falls through 1 at 10 Hz, rises past it at 100 Hz and falls again at
# 1 kHz, with the phase set so that either crossing has the smaller margin
@pytest.mark.parametrize("first, second", [(-60.0, -200.0), (-150.0, -100.0)])
def test_first_of_two_crossings_is_read_in_either_order(first, second):
    frequency = np.logspace(0, 4, 161)
    decades = np.log10(frequency)
    level = np.interp(decades, [0, 1, 1.5, 2, 2.5, 3, 4], [1, 0, -0.5, 0, 0.5, 0, -1])
    phase = np.interp(decades, [0, 1, 3, 4], [-10, first, second, second - 10])
    gain = 10 ** level * np.exp(1j * np.radians(phase))
    figures = loop.phase_margin(frequency, gain)
    assert figures["crossing_hz"] == pytest.approx(10, rel=1e-6)
    assert figures["margin_deg"] == pytest.approx(180 + first, abs=1e-6)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:1], poles(FREQUENCY[:1], 1000, 1)),
    (FREQUENCY, poles(FREQUENCY, 1000, 1)[:-1]),
    (FREQUENCY[::-1], poles(FREQUENCY, 1000, 1)),
    (np.where(FREQUENCY > 1, np.nan, FREQUENCY), poles(FREQUENCY, 1000, 1)),
    (FREQUENCY, np.where(FREQUENCY > 1, np.inf, poles(FREQUENCY, 1000, 1))),
    (FREQUENCY, np.where(FREQUENCY > 1, 0, poles(FREQUENCY, 1000, 1))),
])
def test_garbled_loop_gain_fails(frequency, gain):
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, gain)


# ---------------------------------------------------------------------------
#  Net split
# ---------------------------------------------------------------------------

CELL = """* small bias cell
.subckt stscl_bias IBIAS VREF VN VP VDD VSS
X0 VSS ndn VN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 VDD VREF VP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 nn2 VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X4 ndp VP VSS VN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X5 VN IBIAS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 IBIAS ndn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 VN VSS 9e-15
Cw1 VP nx 1e-16
.ends stscl_bias
"""

LOAD = "evp    vp_copy  0  vp  0  1\nxmacro1 in_a in_an y y_n vn vp vdd 0 stscl_buf"


def cell_file(tmp_path, text=CELL):
    path = tmp_path / "bias.spice"
    path.write_text(text)
    return str(path)


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


def test_cell_is_laid_out_with_top_nets_and_prefixed_names(tmp_path):
    elements = loop.inline_cell(cell_file(tmp_path))
    names = [name for name, _, _, _ in elements]
    assert names[0] == "Xbias_0" and names[-1] == "Cbias_w1"
    assert elements[0][1] == ["0", "bias_ndn", "vn", "0"]
    assert elements[5][1:3] == (["vn", "pin"], "sky130_fd_pr__cap_mim_m3_1")
    assert elements[-1][1] == ["vp", "bias_nx"]


def test_split_keeps_drivers_whole_and_moves_the_rest_to_the_load(tmp_path):
    elements = loop.inline_cell(cell_file(tmp_path))
    cell, load = loop.broken_loop(elements, LOAD, "vn")
    words = lines_of(cell)
    assert words["Xbias_0"][1:5] == ["0", "bias_ndn", "vn_drive", "0"]
    assert words["Xbias_1"][1:5] == ["vn_drive", "vn_drive", "0", "0"]
    assert words["Xbias_3"][1:5] == ["bias_nn2", "vn_load", "0", "0"]
    assert words["Xbias_4"][1:5] == ["bias_ndp", "vp", "0", "vn_load"]
    assert words["Xbias_5"][1:3] == ["vn_drive", "pin"]
    assert words["Cbias_w0"][1:3] == ["vn_drive", "0"]
    assert lines_of(load)["xmacro1"][5:7] == ["vn_load", "vp"]
    assert " vn " not in f" {cell} {load} ".replace("\n", " ")


def test_split_of_vp_moves_the_copy_and_the_load_gates(tmp_path):
    elements = loop.inline_cell(cell_file(tmp_path))
    cell, load = loop.broken_loop(elements, LOAD, "vp")
    words = lines_of(cell)
    assert words["Xbias_2"][1:5] == ["vdd", "vref", "vp_drive", "vdd"]
    assert words["Xbias_4"][1:5] == ["bias_ndp", "vp_load", "0", "vn"]
    assert words["Cbias_w1"][1:3] == ["vp_drive", "bias_nx"]
    assert lines_of(load)["evp"][1:5] == ["vp_copy", "0", "vp_load", "0"]


def test_net_with_no_driver_fails(tmp_path):
    elements = loop.inline_cell(cell_file(tmp_path, CELL.replace("X2 VDD VREF VP VDD",
                                                                 "X2 VDD VREF nv VDD")))
    with pytest.raises(loop.LoopError, match="no MOS device .* on vp"):
        loop.broken_loop(elements, LOAD, "vp")


def test_net_with_no_load_fails(tmp_path):
    text = "\n".join(line for line in CELL.splitlines()
                     if not line.startswith(("X3", "X4")))
    elements = loop.inline_cell(cell_file(tmp_path, text + "\n"))
    with pytest.raises(loop.LoopError, match="nothing but the drivers"):
        loop.broken_loop(elements, "", "vn")
    cell, load = loop.broken_loop(elements, LOAD, "vn")
    assert "vn_load" in load and "vn_load" not in cell


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no netlist"):
        loop.inline_cell(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("change, message", [
    (("IBIAS VREF VN VP VDD VSS", "IBIAS VREF VN VQ VDD VSS"), "has ports"),
    (("X3 nn2 VN VSS VSS", "X3 nn2 VN VSS"), "3 nodes"),
    (("Cw1 VP nx 1e-16", "L1 VP nx 1n"), "unexpected element"),
    ((".ends stscl_bias", ""), "no .ends"),
    (("X5 VN IBIAS sky130_fd_pr__cap_mim_m3_1", "X5 VN IBIAS stscl_buf"), "not a kit device"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    with pytest.raises(bias.BiasError, match=message):
        loop.inline_cell(cell_file(tmp_path, CELL.replace(*change)))


# ---------------------------------------------------------------------------
#  Settings and decks
# ---------------------------------------------------------------------------

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": cell_file(tmp_path),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "0.4",
              "SIGNOFF_IBIAS": "1n", "SIGNOFF_CPIN": "0"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("name", bias.ENVIRONMENT)
def test_missing_environment_fails(tmp_path, name, capsys, monkeypatch):
    for variable, value in environment(tmp_path, **{name: None}).items():
        monkeypatch.setenv(variable, value)
    monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 1
    assert name in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "run")


@pytest.mark.parametrize("net", loop.TRACKS)
def test_deck_breaks_one_track_and_reads_the_other_whole(tmp_path, net):
    setting = bias.settings(environment(tmp_path, SIGNOFF_CPIN="1p"))
    elements = loop.inline_cell(setting["netlist"])
    text = loop.deck(setting, elements, LOAD, bias.BUFFER, net)
    lines = text.splitlines()
    other = "vp" if net == "vn" else "vn"
    assert f"vprobe {net}_drive {net}_load dc 0 ac 1" in lines
    assert f"iprobe 0 {net}_load dc 0 ac 0" in lines
    assert f"let {net}_op = v({net}_load)" in lines
    assert f"let {other}_op = v({other})" in lines
    assert "let nx_op = v(bias_nx)" in lines
    assert "cpin   pin    0      1e-12" in lines
    assert lines.count("ac dec 40 0.01 1e+08") == 2
    assert "alter vprobe ac = 0" in lines and "alter iprobe ac = 1" in lines
    assert lines.index("alter iprobe ac = 1") < lines.index("wrdata current.txt "
                                                            + loop.columns(net))


@pytest.mark.parametrize("pin, nx, locked", [
    (0.2 + 0.0199, 0.2, True), (0.2 - 0.0199, 0.2, True), (0.2, 0.2 + 0.0199, True),
    (0.2 + 0.0201, 0.2, False), (0.2 - 0.0201, 0.2, False), (0.2, 0.2 - 0.0201, False),
])
def test_lock_limit(pin, nx, locked):
    values = {"vn": 0.16, "vp": 0.23, "pin": pin, "nx": nx}
    if locked:
        loop.check_lock(values, VREF)
    else:
        with pytest.raises(loop.LoopError, match="not in lock"):
            loop.check_lock(values, VREF)


# ---------------------------------------------------------------------------
#  Run folders
# ---------------------------------------------------------------------------

# the two probe runs of a loop whose drive side is an ideal source of -A v(load)
# behind Zd, with Zl on the load side
def write_runs(folder, net="vn", gain=1000.0, drive=1e6, load=1e7, garble=None):
    frequency = np.logspace(-2, 8, 41)
    tv = gain + drive / load
    v1 = tv / (1 + tv)
    i2 = -(1 + gain) * load / drive / (1 + (1 + gain) * load / drive)
    voltage = [(f, v1, v1 - 1, 0.0) for f in frequency]
    current = [(f, 1e3, 1e3, i2) for f in frequency]
    header = "frequency " + " ".join(name for name in loop.columns(net).split()
                                     for _ in range(2))
    for name, rows in (("voltage.txt", voltage), ("current.txt", current)):
        text = [header] + [f"{f:.15e} {complex(a).real:.15e} {complex(a).imag:.15e} "
                           f"{complex(b).real:.15e} {complex(b).imag:.15e} "
                           f"{complex(c).real:.15e} {complex(c).imag:.15e}"
                           for f, a, b, c in rows]
        if garble and name == "current.txt":
            text = garble(text)
        (folder / name).write_text("\n".join(text) + "\n")
    (folder / "op.txt").write_text("vn_op = 0.16\nvp_op = 0.23\npin_op = 0.19\nnx_op = 0.2\n")
    (folder / "ngspice.out").write_text("Note: Simulation executed from .control section\n")


def test_run_folder_gives_the_return_ratio(tmp_path):
    write_runs(tmp_path)
    values, figures = loop.read_loop(str(tmp_path), "vn", VREF)
    assert values == {"vn": 0.16, "vp": 0.23, "pin": 0.19, "nx": 0.2}
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(1000 * 10 / 11), abs=1e-6)


def test_ngspice_error_in_the_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ngspice.out").write_text("Error: unknown subckt: xbias_0\n")
    with pytest.raises(bias.BiasError, match="ngspice reported"):
        loop.read_loop(str(tmp_path), "vn", VREF)


@pytest.mark.parametrize("garble", [
    lambda text: text[:1],
    lambda text: [text[0].replace("i(vprobe)", "i(vother)")] + text[1:],
    lambda text: text[:5] + [text[5].rsplit(" ", 1)[0]] + text[6:],
    lambda text: text[:5] + [text[5].replace("e", "?", 1)] + text[6:],
    lambda text: text[:5] + [text[5].rsplit(" ", 1)[0] + " nan"] + text[6:],
    lambda text: text[:5] + [text[4]] + text[6:],
    lambda text: text[:-1],
])
def test_garbled_ac_output_fails(tmp_path, garble):
    write_runs(tmp_path, garble=garble)
    with pytest.raises(loop.LoopError):
        loop.read_loop(str(tmp_path), "vn", VREF)


def test_missing_ac_output_fails(tmp_path):
    write_runs(tmp_path)
    os.remove(tmp_path / "current.txt")
    with pytest.raises(loop.LoopError, match="no table"):
        loop.read_loop(str(tmp_path), "vn", VREF)


def test_probe_that_does_not_hold_its_volt_fails(tmp_path):
    write_runs(tmp_path)
    text = (tmp_path / "voltage.txt").read_text().splitlines()
    words = text[3].split()
    words[3] = f"{float(words[3]) + 1e-3:.15e}"
    (tmp_path / "voltage.txt").write_text("\n".join(text[:3] + [" ".join(words)] + text[4:]))
    with pytest.raises(loop.LoopError, match="1 V across the probe"):
        loop.read_loop(str(tmp_path), "vn", VREF)


def test_missing_operating_point_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "op.txt").write_text("vn_op = 0.16\nvp_op = 0.23\npin_op = 0.19\n")
    with pytest.raises(loop.LoopError, match="nx_op"):
        loop.read_loop(str(tmp_path), "vn", VREF)


# ---------------------------------------------------------------------------
#  Probe in ngspice on a loop of ideal elements
# ---------------------------------------------------------------------------

# x -> g1 into R1 C1 at y (inverting) -> g2 into R2 C2 at the drive side of x,
# with C3 on the load side, so the probe sees a load that the drive shares
IDEAL = """* ideal loop broken by the bench's probe
g1     y      0      x_load  0  {g1}
r1     y      0      {r1}
c1     y      0      {c1}
g2     0      x_drive  y     0  {g2}
r2     x_drive  0    {r2}
c2     x_drive  0    {c2}
c3     x_load   0    {c3}
{probe}
"""

ELEMENTS = {"g1": 1e-6, "r1": 1e6, "c1": 15.9155e-12, "g2": 1e-3, "r2": 1e6, "c2": 10e-9,
            "c3": 5.9155e-9}


def ideal_gain(frequency, e=ELEMENTS):
    s = 2j * math.pi * frequency
    first = e["r1"] / (1 + s * e["r1"] * e["c1"])
    second = e["r2"] / (1 + s * e["r2"] * (e["c2"] + e["c3"]))
    return e["g1"] * first * e["g2"] * second


def test_probe_reads_the_loop_gain_of_an_ideal_loop(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = IDEAL.format(probe=loop.PROBE.format(net="x"), **ELEMENTS) + loop.control("x")
    folder = spicerun.run_deck(str(tmp_path / "ideal"), deck)
    bias.checked_log(folder)
    runs = [loop.read_probe(os.path.join(folder, name), "x")
            for name in ("voltage.txt", "current.txt")]
    frequency, gain = loop.loop_gain(*runs)
    for target in (100.0, 10e3):
        k = int(np.argmin(np.abs(np.log(frequency / target))))
        assert frequency[k] == pytest.approx(target, rel=1e-6)
        assert abs(gain[k] / ideal_gain(frequency[k]) - 1) < 0.01
    exact = exact_margin(1000, 10, 10e3)
    figures = loop.phase_margin(frequency, gain)
    assert figures["margin_deg"] == pytest.approx(exact[1], abs=0.5)
    assert figures["crossing_hz"] == pytest.approx(exact[0], rel=0.01)
