# ---------------------------------------------------------------------------
#  test_sizing.py    sizing rules, area, pick and result files
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import sizing  # noqa: E402
import spicerun  # noqa: E402
from printed import PrintedError  # noqa: E402

FOUR_UT = 4 * sizing.UT


def candidate(finger=4, stack=1, tail=1, length=0.5, load=5):
    return sizing.Sizing(finger, stack, tail, length, load)


def row(size, current=4e-9, vn=0.15):
    return sizing.Row(size, {"headroom_current": sizing.headroom_current(current),
                             "headroom_vn": sizing.headroom_vn(vn, 0.3)})


# area against a written-out count
def test_area_of_the_first_release_strip():
    # six gates at L 0.5: 0.57 + 6 x 0.5 + 5 x 0.28 = 4.97 um of strip,
    # 6.77 um with keep-out and via, 14.7 sites, so 15 sites of 0.46 um
    size = sizing.footprint(candidate(4, 1, 1, 0.5, 5))
    assert size["gates"] == 6
    assert size["strip"] == pytest.approx(4.97)
    assert size["sites"] == 15
    assert size["width"] == pytest.approx(6.90)
    assert size["area"] == pytest.approx(93.84)


def test_area_of_a_long_strip():
    # eighteen gates at L 0.75: 0.57 + 13.5 + 17 x 0.28 = 18.83 um, 20.63 um
    # in all, 44.8 sites, so 45 sites
    size = sizing.footprint(candidate(2, 5, 3, 0.75, 4))
    assert size["gates"] == 18
    assert size["strip"] == pytest.approx(18.83)
    assert size["sites"] == 45
    assert size["area"] == pytest.approx(45 * 0.46 * 13.6)


def test_area_ignores_finger_and_load_width():
    narrow, wide = candidate(2, 3, 1, 0.6, 4), candidate(4, 3, 1, 0.6, 5)
    assert sizing.footprint(narrow) == sizing.footprint(wide)


def test_a_whole_number_of_sites_is_not_rounded_up():
    assert sizing.sites(15 * 0.46) == 15
    assert sizing.sites(15 * 0.46 + 0.001) == 16


def test_widths_follow_the_fingers():
    size = candidate(3, 5, 3, 1.0, 4)
    assert (size.pair_width, size.stack_width, size.tail_width) == (3, 30, 18)


# rule 1: stack current
def test_headroom_current_just_past_the_limit():
    assert not sizing.headroom_current(3.49e-9).passed
    assert sizing.headroom_current(3.51e-9).passed
    assert sizing.headroom_current(3.51e-9).value == 3.51e-9


# rule 2: VN below VDD
def test_headroom_vn_just_past_the_limit():
    limit = 0.3 - FOUR_UT
    assert sizing.headroom_vn(limit - 0.001, 0.3).passed
    assert not sizing.headroom_vn(limit + 0.001, 0.3).passed


def test_four_thermal_voltages_at_25_c():
    assert FOUR_UT == pytest.approx(0.10277, abs=1e-5)


# rule 3: the nearest approach to a rail decides, in either order
@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_nearest_approach(order):
    points = [("ss 0.3 V 1nA", 0.3, 0.072), ("tt 0.4 V 100pA", 0.4, 0.327),
              ("tt 0.5 V 1nA", 0.5, 0.250)][::order]
    verdict = sizing.window(points)
    assert verdict.value == pytest.approx(0.072)
    assert verdict.note == "ss 0.3 V 1nA"
    assert not verdict.passed


def test_window_just_past_the_limit():
    assert sizing.window([("a", 0.4, 0.4 - FOUR_UT + 0.001)]).passed is False
    assert sizing.window([("a", 0.4, 0.4 - FOUR_UT - 0.001)]).passed is True
    assert sizing.window([("a", 0.4, FOUR_UT - 0.001)]).passed is False
    assert sizing.window([("a", 0.4, FOUR_UT + 0.001)]).passed is True


def test_window_without_points_fails():
    with pytest.raises(sizing.SizingError, match="no points"):
        sizing.window([])


# rule 4: RL CL
def test_settling_just_past_the_limit():
    # RL = 0.2 V / 1 nA = 200 Mohm, so 19 fF gives 3.8 us
    assert sizing.settling(1e-9, 18.99e-15, 0.2).passed
    assert not sizing.settling(1e-9, 19.01e-15, 0.2).passed
    assert sizing.settling(1e-9, 19e-15, 0.2).value == pytest.approx(3.8e-6)


@pytest.mark.parametrize("iss, cl", [(0.0, 1e-14), (1e-9, -1e-14), (float("nan"), 1e-14),
                                     (1e-9, float("inf"))])
def test_settling_on_bad_values_fails(iss, cl):
    with pytest.raises(sizing.SizingError):
        sizing.settling(iss, cl, 0.2)


# rule 5: noise margin
def coefficients(sigma, size, n=1.379, k_os=3.0):
    return {"cn": 0.0, "cb": 0.0, "cp": sigma ** 2 * size.load_width * sizing.LOAD_LENGTH,
            "n": n, "k_os": k_os}


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
def test_noise_margin_with_sigma_either_side(share, passed):
    size = candidate()
    limit = (0.2 - 4 * 1.379 * sizing.UT) / 3.0
    verdict = sizing.noise_margin(size, 0.2, coefficients(limit * share, size))
    assert verdict.passed is passed
    assert verdict.value == pytest.approx(3.0 * limit * (1 - share), abs=1e-9)


def test_noise_margin_sums_the_three_areas():
    size = candidate(4, 1, 3, 0.5, 5)
    terms = {"cn": 2e-5, "cb": 8e-5, "cp": 5e-5, "n": 1.4, "k_os": 3.0}
    sigma = math.sqrt(2e-5 / (4 * 0.5) + 8e-5 / (24 * 0.5) + 5e-5 / (5 * 0.15))
    expected = 0.2 - 4 * 1.4 * sizing.UT - 3.0 * sigma
    assert sizing.noise_margin(size, 0.2, terms).value == pytest.approx(expected)


@pytest.mark.parametrize("terms", [None, {"cn": 1e-5, "cb": 1e-5, "cp": 1e-5, "n": 1.4},
                                   {"cn": None, "cb": 1e-5, "cp": 1e-5, "n": 1.4, "k_os": 3}])
def test_noise_margin_refuses_without_coefficients(terms):
    with pytest.raises(sizing.SizingError, match="must all be given"):
        sizing.noise_margin(candidate(), 0.2, terms)


def test_main_refuses_part_of_the_coefficients(capsys):
    assert sizing.main(["--cn", "1e-5", "--out", "unused"]) == 2
    assert "must all be given" in capsys.readouterr().err


# the pick
@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_area(order):
    small, large = candidate(2, 1, 1, 0.5), candidate(2, 3, 3, 0.5)
    rows = [row(large, 9e-9), row(small, 4e-9)][::order]
    assert sizing.pick(rows).sizing == small


@pytest.mark.parametrize("order", [1, -1])
def test_pick_skips_a_failing_smaller_candidate(order):
    small, large = candidate(2, 1, 1, 0.5), candidate(2, 3, 3, 0.5)
    rows = [row(small, 3.4e-9), row(large, 9e-9)][::order]
    assert sizing.pick(rows).sizing == large


@pytest.mark.parametrize("order", [1, -1])
def test_pick_breaks_an_area_tie_by_current(order):
    weak, strong = candidate(3, 3, 1, 0.6), candidate(4, 3, 1, 0.6)
    assert sizing.footprint(weak)["sites"] == sizing.footprint(strong)["sites"]
    rows = [row(weak, 5e-9), row(strong, 6e-9)][::order]
    assert sizing.pick(rows).sizing == strong


def test_pick_keeps_the_earlier_of_equal_currents():
    first, second = candidate(4, 3, 1, 0.6, 4), candidate(4, 3, 1, 0.6, 5)
    rows = [row(first, 6e-9), row(second, 6e-9 * (1 + 1e-9))]
    assert sizing.pick(rows).sizing == first
    assert sizing.pick(rows[::-1]).sizing == second


@pytest.mark.parametrize("order", [1, -1])
def test_pick_breaks_a_current_tie_by_the_noise_margin(order):
    narrow, wide = candidate(4, 3, 3, 0.6, 4), candidate(4, 3, 3, 0.6, 5)
    rows = [row(narrow, 3.53e-9), row(wide, 3.53e-9)]
    rows[0].rules["noise_margin"] = sizing.Verdict(0.0285, 0.0, True)
    rows[1].rules["noise_margin"] = sizing.Verdict(0.0306, 0.0, True)
    assert sizing.pick(rows[::order], sizing.BINDING + ("noise_margin",)).sizing == wide


def test_pick_fails_when_no_candidate_meets_the_rules():
    rows = [row(candidate(2, 1, 1, 0.5), 2e-9), row(candidate(4, 1, 1, 0.5), 5e-9, vn=0.25)]
    with pytest.raises(sizing.SizingError, match="no candidate of 2 meets"):
        sizing.pick(rows)


def test_pick_without_a_binding_result_fails():
    rows = [row(candidate())]
    with pytest.raises(sizing.SizingError, match="no noise_margin result"):
        sizing.pick(rows, sizing.BINDING + ("noise_margin",))


def test_pick_holds_to_the_noise_margin_when_asked():
    small, large = candidate(2, 1, 1, 0.5), candidate(2, 3, 3, 0.5)
    rows = [row(small), row(large)]
    rows[0].rules["noise_margin"] = sizing.Verdict(-0.001, 0.0, False)
    rows[1].rules["noise_margin"] = sizing.Verdict(0.001, 0.0, True)
    assert sizing.pick(rows, sizing.BINDING + ("noise_margin",)).sizing == large


# schematic substitution
def device_line(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_sizes_reach_buffer_and_replicas():
    size = candidate(3, 3, 5, 0.75, 4)
    text = sizing.with_sizes(spicerun.schematic_text(), sizing.device_sizes(size))
    for name, width, length in (("XMNP", 3, 0.75), ("XMPA", 3, 0.75), ("XMST", 18, 0.75),
                                ("XMPS", 18, 0.75), ("XMTL", 30, 0.75), ("XMNT", 30, 0.75),
                                ("XMLB", 4, 0.15), ("XMPL", 4, 0.15)):
        assert device_line(text, name)[-2:] == [f"W={width:g}", f"L={length:g}"]
    assert device_line(text, "XANI")[-2:] == ["W=8", "L=4"]


def test_drive_two_doubles_the_buffer_only():
    size = candidate(4, 1, 1, 0.5, 5)
    text = sizing.with_sizes(spicerun.schematic_text(), sizing.device_sizes(size, 2))
    assert device_line(text, "XMPB")[-2] == "W=8"
    assert device_line(text, "XMTL")[-2] == "W=16"
    assert device_line(text, "XMLA")[-2] == "W=10"
    assert device_line(text, "XMST")[-2] == "W=8"
    assert device_line(text, "XMPP")[-2] == "W=4"
    assert device_line(text, "XMPT")[-2] == "W=8"
    assert device_line(text, "XMPL")[-2] == "W=5"


def test_missing_device_fails():
    text = "\n".join(line for line in spicerun.schematic_text().splitlines()
                     if not line.startswith("XMNP"))
    with pytest.raises(sizing.SizingError, match="0 devices named XMNP"):
        sizing.with_sizes(text, sizing.device_sizes(candidate()))


def test_every_deck_runs_at_25_c():
    size = candidate()
    for template in (sizing.DECK_HEADROOM, sizing.DECK_WINDOW, sizing.DECK_SETTLING):
        text = sizing.deck(template, size, "", "", sizing.SLOW, 0.2, drive=1,
                           tail_current=sizing.TAIL, frequency=sizing.FREQUENCY)
        assert "\n.temp 25\n" in text


# result files
def test_headroom_result_is_read(tmp_path):
    (tmp_path / "headroom.txt").write_text("stack_current = 2.27e-09\nvn = 2.33e-01\n")
    assert sizing.read_headroom(str(tmp_path)) == {"stack_current": 2.27e-9, "vn": 0.233}


@pytest.mark.parametrize("text", ["", "stack_current = 2.27e-09\n",
                                  "stack_current = 2.27e-09\nvn = abc\n",
                                  "Error: no such vector\n",
                                  "stack_current = nan\nvn = 0.2\n"])
def test_garbled_headroom_result_fails(tmp_path, text):
    (tmp_path / "headroom.txt").write_text(text)
    with pytest.raises(PrintedError):
        sizing.read_headroom(str(tmp_path))


def test_missing_headroom_result_fails(tmp_path):
    with pytest.raises(PrintedError, match="no file"):
        sizing.read_headroom(str(tmp_path))


def test_negative_stack_current_fails(tmp_path):
    (tmp_path / "headroom.txt").write_text("stack_current = -2.27e-09\nvn = 2.33e-01\n")
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.read_headroom(str(tmp_path))


def test_missing_window_result_fails(tmp_path):
    with pytest.raises(PrintedError, match="no file"):
        sizing.read_window(str(tmp_path))


def settling_files(folder, swing=(0.2, -0.2), cl=(12e-15, 14e-15), gl=(5e-9, 5e-9)):
    for level, index in ((1, 0), (0, 1)):
        (folder / f"op_{level}.txt").write_text(f"iss = {1e-9 + index * 0.2e-9}\n"
                                                f"swing = {swing[index]}\n")
        (folder / f"ac_{level}.txt").write_text(f"cl = {cl[index]}\ngl = {gl[index]}\n")


def test_settling_averages_the_two_states(tmp_path):
    settling_files(tmp_path)
    measured = sizing.read_settling(str(tmp_path), 0.2)
    assert measured["iss"] == pytest.approx(1.1e-9)
    assert measured["cl"] == pytest.approx(13e-15)


def test_settling_state_that_does_not_follow_the_input_fails(tmp_path):
    settling_files(tmp_path, swing=(0.2, 0.2))
    with pytest.raises(sizing.SizingError, match="does not follow"):
        sizing.read_settling(str(tmp_path), 0.2)


def test_settling_off_the_capacitive_region_fails(tmp_path):
    settling_files(tmp_path, gl=(5e-9, 1e-7))
    with pytest.raises(sizing.SizingError, match="not capacitive"):
        sizing.read_settling(str(tmp_path), 0.2)


def test_settling_with_a_state_missing_fails(tmp_path):
    settling_files(tmp_path)
    os.remove(tmp_path / "ac_0.txt")
    with pytest.raises(PrintedError, match="no file"):
        sizing.read_settling(str(tmp_path), 0.2)


def test_settling_with_an_empty_file_fails(tmp_path):
    settling_files(tmp_path)
    (tmp_path / "op_1.txt").write_text("")
    with pytest.raises(PrintedError, match="missing"):
        sizing.read_settling(str(tmp_path), 0.2)


def test_old_results_are_removed_before_a_run(tmp_path):
    (tmp_path / "headroom.txt").write_text("stack_current = 4e-09\nvn = 0.15\n")
    sizing.clear(str(tmp_path), ["headroom.txt"])
    with pytest.raises(PrintedError, match="no file"):
        sizing.read_headroom(str(tmp_path))


# ---------------------------------------------------------------------------
#  Settling on the extracted array
# ---------------------------------------------------------------------------

EXTRACTED = """* stscl_dly4, extracted by Magic
.subckt stscl_dly4 IBIAS VREF A A_N Y Y_N VDD VSS
X1 xb1_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.56 w=4 l=0.6
X2 VSS vn xb1_nt VSS sky130_fd_pr__nfet_01v8_lvt ad=0.56 w=4 l=0.6
X3 xb2_nt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.56 w=4 l=0.6
X4 xb1_ns A n1_n VSS sky130_fd_pr__nfet_01v8_lvt ad=0.56 w=4 l=0.6
Cw0 A A_N 1e-16
.ends stscl_dly4
"""


def test_extracted_array_comes_to_the_top_level(tmp_path):
    path = tmp_path / "stscl_dly4.spice"
    path.write_text(EXTRACTED)
    text, tails = sizing.extracted_top_level(str(path))
    assert tails == ["x1", "x2"]
    assert "X4 xb1_ns in_a n1_n 0 " in text and "Cw0 in_a in_an 1e-16" in text
    assert "vn 0 0 sky130_fd_pr__nfet_01v8_lvt" in text
    expression = sizing.tail_expression(tails)
    assert expression == ("abs(@m.x1.msky130_fd_pr__nfet_01v8_lvt[id]) + "
                          "abs(@m.x2.msky130_fd_pr__nfet_01v8_lvt[id])")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("stscl_dly4 IBIAS", "stscl_buf IBIAS"), "no subcircuit stscl_dly4"),
    (EXTRACTED.replace(" VDD VSS\n", " VDD\n", 1), "has ports"),
    (EXTRACTED.replace("xb1_nt", "xb9_nt"), "no tail finger"),
])
def test_bad_extracted_array_fails(tmp_path, text, message):
    path = tmp_path / "stscl_dly4.spice"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.extracted_top_level(str(path))


def test_missing_extracted_array_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="make extract"):
        sizing.extracted_top_level(str(tmp_path / "absent.spice"))
