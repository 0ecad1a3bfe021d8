# ---------------------------------------------------------------------------
#  test_nm_fit.py    sigma regression, sample files and the draw check
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import butterfly  # noqa: E402
import nm_fit  # noqa: E402

VSW      = 0.2
VDD      = 0.4
KNOWN    = np.array([2.0e-5, 8.0e-5, 5.0e-5])
GRID     = np.array(list(itertools.product([0.5, 1, 2, 4], [1, 2, 4, 8], [0.3, 0.75, 1.5])))
ONE_AXIS = np.array([[2, 4, 0.75], [0.5, 4, 0.75], [4, 4, 0.75], [2, 1, 0.75], [2, 8, 0.75],
                     [2, 4, 0.3], [2, 4, 1.5], [0.5, 1, 0.3], [4, 8, 1.5]])
SAMPLES  = 100


def variance_of(areas, coefficients):
    return (1 / np.asarray(areas)) @ np.asarray(coefficients)


# chi-square sample variances
def noisy(areas, coefficients, rng, samples=SAMPLES):
    factors = rng.chisquare(samples - 1, len(areas)) / (samples - 1)
    return variance_of(areas, coefficients) * factors, factors


# ---------------------------------------------------------------------------
#  Regression on synthetic data
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("areas", [GRID, ONE_AXIS], ids=["full", "one-at-a-time"])
def test_exact_data_gives_coefficients_back(areas):
    fit = nm_fit.fit_variance(areas, variance_of(areas, KNOWN), SAMPLES)
    assert fit["coefficients"] == pytest.approx(KNOWN, rel=1e-9)
    assert np.all(np.abs(fit["normalized"]) < 1e-6)
    assert fit["dof"] == len(areas) - 3


def test_noisy_data_within_spread():
    rng = np.random.default_rng(7)
    variance, _ = noisy(GRID, KNOWN, rng)
    fit = nm_fit.fit_variance(GRID, variance, SAMPLES)
    assert np.all(np.abs(fit["coefficients"] - KNOWN) < 3 * fit["errors"])
    assert np.all(fit["errors"] < 0.2 * KNOWN)


# about 68% of fits land within one spread, so the spread and the weights are right
def test_spread_covers_two_thirds_of_noisy_fits():
    rng = np.random.default_rng(11)
    inside, estimates = [], []
    for _ in range(300):
        variance, _ = noisy(GRID, KNOWN, rng)
        fit = nm_fit.fit_variance(GRID, variance, SAMPLES)
        inside.append(np.abs(fit["coefficients"] - KNOWN) < fit["errors"])
        estimates.append(fit["coefficients"])
    coverage = np.mean(inside, axis=0)
    assert np.all(coverage > 0.60) and np.all(coverage < 0.76)
    bias = np.mean(estimates, axis=0) / KNOWN - 1
    assert np.all(np.abs(bias) < 0.015)


@pytest.mark.parametrize("term", [0, 1, 2])
def test_doubled_coefficient_shows(term):
    rng = np.random.default_rng(23)
    _, factors = noisy(GRID, KNOWN, rng)
    doubled = KNOWN.copy()
    doubled[term] *= 2
    base = nm_fit.fit_variance(GRID, variance_of(GRID, KNOWN) * factors, SAMPLES)
    raised = nm_fit.fit_variance(GRID, variance_of(GRID, doubled) * factors, SAMPLES)
    step = raised["coefficients"] - base["coefficients"]
    assert step[term] > 3 * raised["errors"][term]
    assert raised["coefficients"][term] == pytest.approx(2 * KNOWN[term],
                                                         abs=3 * raised["errors"][term])
    for other in {0, 1, 2} - {term}:
        assert abs(raised["coefficients"][other] - KNOWN[other]) < 3 * raised["errors"][other]


def test_three_independent_points_pass_and_two_fail():
    areas = np.array([[1, 2, 0.3], [2, 4, 1.5], [4, 1, 0.75]])
    fit = nm_fit.fit_variance(areas, variance_of(areas, KNOWN), SAMPLES)
    assert fit["coefficients"] == pytest.approx(KNOWN, rel=1e-9)
    assert fit["dof"] == 0
    with pytest.raises(nm_fit.FitError, match="fewer than the three"):
        nm_fit.fit_variance(areas[:2], variance_of(areas[:2], KNOWN), SAMPLES)


def test_repeated_points_are_not_independent():
    areas = np.array([[1, 2, 0.3], [2, 4, 1.5], [1, 2, 0.3], [2, 4, 1.5]])
    with pytest.raises(nm_fit.FitError, match="determine only 2"):
        nm_fit.fit_variance(areas, variance_of(areas, KNOWN), SAMPLES)


# tail and load area move together, so CB and CP cannot be told apart
def test_tied_areas_leave_coefficients_undetermined():
    areas = np.array([[1, 1, 1], [2, 2, 2], [4, 4, 4], [1, 4, 4], [4, 1, 1]], dtype=float)
    with pytest.raises(nm_fit.FitError, match="determine only 2"):
        nm_fit.fit_variance(areas, variance_of(areas, KNOWN), SAMPLES)


def test_one_area_held_fails():
    areas = np.array([[2, 1, 0.3], [2, 2, 0.75], [2, 4, 1.5], [2, 8, 0.3]])
    with pytest.raises(nm_fit.FitError, match="same area under CN"):
        nm_fit.fit_variance(areas, variance_of(areas, KNOWN), SAMPLES)


@pytest.mark.parametrize("change", ["zero", "negative", "nan", "inf_area", "one_sample", "short"])
def test_bad_regression_input_fails(change):
    areas = GRID.astype(float).copy()
    variance = variance_of(areas, KNOWN)
    samples = np.full(len(areas), SAMPLES)
    if change == "zero":
        variance[3] = 0
    elif change == "negative":
        variance[3] = -1e-4
    elif change == "nan":
        variance[3] = np.nan
    elif change == "inf_area":
        areas[3, 1] = np.inf
    elif change == "one_sample":
        samples[3] = 1
    else:
        variance = variance[:-1]
    with pytest.raises(nm_fit.FitError):
        nm_fit.fit_variance(areas, variance, samples)


# ---------------------------------------------------------------------------
#  Offset of one transfer curve
# ---------------------------------------------------------------------------

def tanh_gate(gain=3.0, offset=0.0, shift=0.0, points=251):
    x = np.linspace(-1.25 * VSW, 1.25 * VSW, points)
    return x, shift - VSW * np.tanh(gain * (x - offset) / VSW)


@pytest.mark.parametrize("offset", [-0.013, 0.0, 0.013])
def test_offset_of_shifted_gate(offset):
    assert nm_fit.input_offset(*tanh_gate(offset=offset)) == pytest.approx(offset, abs=2e-5)


def test_output_that_never_crosses_zero_fails():
    with pytest.raises(nm_fit.FitError, match="cross zero"):
        nm_fit.input_offset(*tanh_gate(shift=0.25))


def test_non_inverting_curve_fails():
    x, y = tanh_gate()
    with pytest.raises(butterfly.ButterflyError):
        nm_fit.input_offset(x, -y)


# ---------------------------------------------------------------------------
#  Result files of one point
# ---------------------------------------------------------------------------

def draw_rows(count, vn=0.195, vp=0.229, top=0.2):
    return "".join(f"{k} {vn} {vp} {top} {top} {1e-3 * (k - 1)} {-2e-3 * k} {3e-3}\n"
                   for k in range(count))


def test_draws_are_read(tmp_path):
    path = tmp_path / "draws.txt"
    path.write_text(draw_rows(3))
    draws = nm_fit.read_draws(str(path), 3)
    assert list(draws["pair"]) == [-1e-3, 0.0, 1e-3]
    assert list(draws["vn"]) == [0.195] * 3


@pytest.mark.parametrize("text", [
    "",
    "0 0.195 0.229 0.2 0.2 0.001 0.002\n",
    "0 0.195 0.229 0.2 0.2 0.001 0.002 x\n",
    "1 0.195 0.229 0.2 0.2 0.001 0.002 0.003\n",
    "0 0.195 nan 0.2 0.2 0.001 0.002 0.003\n",
    "Error: no such vector s0_vn\n",
])
def test_garbled_draws_fail(tmp_path, text):
    path = tmp_path / "draws.txt"
    path.write_text(text)
    with pytest.raises(nm_fit.FitError):
        nm_fit.read_draws(str(path), 1)


def test_missing_draws_fail(tmp_path):
    with pytest.raises(nm_fit.FitError, match="no result"):
        nm_fit.read_draws(str(tmp_path / "draws.txt"), 1)


def test_sample_count_must_match(tmp_path):
    path = tmp_path / "draws.txt"
    path.write_text(draw_rows(99))
    with pytest.raises(nm_fit.FitError, match="99 samples, expected 100"):
        nm_fit.read_draws(str(path), 100)
    path.write_text(draw_rows(100))
    assert len(nm_fit.read_draws(str(path), 100)["vn"]) == 100


def loop_draws(rn=0.2, nx=0.2, vn=0.195, vp=0.229):
    return {"rn": np.array([0.2, rn]), "nx": np.array([0.2, nx]),
            "vn": np.array([0.195, vn]), "vp": np.array([0.229, vp])}


@pytest.mark.parametrize("top", ["rn", "nx"])
@pytest.mark.parametrize("sign", [1, -1])
def test_replica_top_just_past_tolerance_fails(top, sign):
    nm_fit.check_loops(loop_draws(**{top: 0.2 + sign * 0.00099}), VDD, 0.2)
    with pytest.raises(nm_fit.FitError, match="not at VREF"):
        nm_fit.check_loops(loop_draws(**{top: 0.2 + sign * 0.00101}), VDD, 0.2)


@pytest.mark.parametrize("track, value", [("vn", 0.0), ("vn", 0.4), ("vp", -0.01), ("vp", 0.41)])
def test_track_outside_rails_fails(track, value):
    with pytest.raises(nm_fit.FitError, match="outside the rails"):
        nm_fit.check_loops(loop_draws(**{track: value}), VDD, 0.2)


def write_point(folder, offsets):
    for k, offset in enumerate(offsets):
        np.savetxt(folder / nm_fit.sweep_name(k), np.column_stack(tanh_gate(offset=offset)))
    (folder / "draws.txt").write_text(draw_rows(len(offsets)))


def test_point_is_measured(tmp_path):
    offsets = [-0.01, 0.0, 0.01]
    write_point(tmp_path, offsets)
    result = nm_fit.measure_point(str(tmp_path), 3, VDD, VSW)
    assert result["os_sigma"] == pytest.approx(0.01, abs=1e-4)
    assert result["os_mean"] == pytest.approx(0.0, abs=1e-5)
    assert result["gain_mean"] == pytest.approx(3.0, rel=0.05)
    centred = butterfly.noise_margin(*tanh_gate())["nm"]
    assert result["margins"][1] == pytest.approx(centred, abs=1e-6)
    assert result["margins"][0] < centred and result["margins"][2] < centred


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_bad_sweep_file_fails(tmp_path, damage):
    write_point(tmp_path, [-0.01, 0.0, 0.01])
    path = tmp_path / nm_fit.sweep_name(1)
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        path.write_text("-0.25 0.2\n0.0 abc\n0.25 -0.2\n")
    with pytest.raises(nm_fit.FitError, match="sample 1"):
        nm_fit.measure_point(str(tmp_path), 3, VDD, VSW)


# ---------------------------------------------------------------------------
#  Draw check
# ---------------------------------------------------------------------------

def exact_spread(sigma, count=100):
    values = np.random.default_rng(3).normal(size=count)
    return sigma * (values - values.mean()) / values.std(ddof=1)


def test_draws_of_the_kit_sigma_give_one():
    ratio, error = nm_fit.draw_ratio([(exact_spread(3.86e-3), 3.86e-3),
                                      (exact_spread(6.76e-3) + 0.02, 6.76e-3)])
    assert ratio == pytest.approx(1.0, rel=1e-12)
    assert error == pytest.approx(1 / math.sqrt(2 * 198))


@pytest.mark.parametrize("side", [1, -1])
def test_draw_limit_just_past(side):
    error = 0.05
    assert nm_fit.draw_agrees(1 + side * 2.99 * error, error)
    assert not nm_fit.draw_agrees(1 + side * 3.01 * error, error)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_draw_in_both_orders(order):
    rows = [("a", 1.05, 0.07), ("b", 0.85, 0.07), ("c", 1.12, 0.07), ("d", 0.99, 0.01)][::order]
    assert nm_fit.worst_draw(rows)[0] == "b"


def test_draw_group_of_one_value_fails():
    with pytest.raises(nm_fit.FitError):
        nm_fit.draw_ratio([(np.array([1e-3]), 1e-3)])


# ---------------------------------------------------------------------------
#  Options, seeds and decks
# ---------------------------------------------------------------------------

def test_sample_count_just_past_the_limit():
    with pytest.raises(nm_fit.FitError, match="fewer than 100"):
        nm_fit.options(["--samples", "99"])
    assert nm_fit.options(["--samples", "100"]).samples == 100


@pytest.mark.parametrize("argv", [["--workers", "0"], ["--vsw", "0.4"], ["--ibias", "1x"],
                                  ["--ibias=-1n"], ["--pair-w", "0"], ["--load-l", "-0.15"]])
def test_bad_options_fail(argv):
    with pytest.raises(nm_fit.FitError):
        nm_fit.options(argv)


def test_defaults_keep_three_workers_at_most():
    args = nm_fit.options([])
    assert 1 <= args.workers <= 3
    assert len(nm_fit.grid(args.pair_w, args.tail_w, args.load_w, args.load_l)) == 48


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("100p", 1e-10), ("0.5", 0.5), ("2e-9", 2e-9)])
def test_spice_numbers(text, value):
    assert nm_fit.spice_number(text) == pytest.approx(value)


def test_seed_follows_the_point_not_the_order():
    points = nm_fit.grid([1, 2], [4, 8], [5], 0.15)
    seeds = nm_fit.point_seeds(points, 1)
    assert len(set(seeds)) == 4
    assert nm_fit.point_seeds(points[::-1], 1) == seeds[::-1]
    assert nm_fit.point_seeds(points, 2) == [seed + 1 for seed in seeds]


def test_shared_seed_fails(monkeypatch):
    monkeypatch.setattr(nm_fit, "SEED_SPAN", 1)
    with pytest.raises(nm_fit.FitError, match="share seed"):
        nm_fit.point_seeds(nm_fit.grid([1, 2], [4], [5], 0.15), 1)


def deck_options(samples=2):
    return argparse.Namespace(samples=samples, corner="tt", vdd=VDD, vsw=VSW, ibias="1n")


def test_deck_carries_sizes_seed_and_replicas():
    point = nm_fit.grid([1], [16], [2], 0.15)[0]
    deck = nm_fit.point_deck(point, 4321, nm_fit.gate_devices(), deck_options())
    lines = deck.splitlines()
    devices = [line.split() for line in lines if line[:1] == "X"]
    assert len(devices) == 2 * 13
    sizes = {words[0].split("_")[0]: words[-2:] for words in devices}
    for name in ("XMPA", "XMPB", "XNP", "XPP"):
        assert sizes[name] == ["W=1", "L=0.5"]
    for name in ("XMST", "XMTL", "XNS", "XNT", "XPS", "XPT"):
        assert sizes[name] == ["W=16", "L=0.5"]
    for name in ("XMLA", "XMLB", "XPL"):
        assert sizes[name] == ["W=2", "L=0.15"]
    assert ".option seed = 4321" in lines and ".temp 25" in lines
    assert any(line.split()[-1] == "tt_mm" for line in lines if line.startswith(".lib"))
    assert "dc vid -0.250000 0.250000 0.002000" in lines
    assert "wrdata sample_1.txt v(s1_y_n)-v(s1_y)" in lines
    assert "en_1  s1_vn  0  s1_rn  vref  100000" in lines
    assert "ep_0  s0_vp  0  s0_nx  vref  100000" in lines
    assert sum(line.startswith("echo") and line.endswith("> draws.txt") for line in lines) == 2


def test_buffer_roles_from_the_schematic():
    devices = nm_fit.gate_devices()
    assert sorted(name for name, _, _ in devices) == sorted(nm_fit.ROLES)
    assert nm_fit.role_models(devices) == {"pair": "sky130_fd_pr__nfet_01v8_lvt",
                                           "tail": "sky130_fd_pr__nfet_01v8_lvt",
                                           "load": "sky130_fd_pr__pfet_01v8"}


def test_spiceinit_in_reach_fails(tmp_path):
    run, home = tmp_path / "run", tmp_path / "home"
    run.mkdir()
    home.mkdir()
    nm_fit.check_no_spiceinit([str(run)], str(home))
    (home / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with pytest.raises(nm_fit.FitError, match="spiceinit"):
        nm_fit.check_no_spiceinit([str(run)], str(home))


# ---------------------------------------------------------------------------
#  Kit mismatch parameters
# ---------------------------------------------------------------------------

LIBRARY = """* model library
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include models.spice
.endl tt
.lib tt_mm
.param MC_MM_SWITCH={switch}
.param mismatch_factor=1
.include models.spice
.endl tt_mm
"""

MODELS = """.param
+ sw_mm_vth0_nfet_a = 5.0e-03 ;  nmos
+ sw_mm_tox_lv = 1e-3
.subckt nfet_a d g s b mult=1
* + deltox = sw_mm_tox_lv*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_mm_vth0_nfet_a*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends nfet_a
.subckt nfet_b d g s b mult=1
+ delvto = 0
.ends nfet_b
"""


def fake_kit(folder, switch=1):
    (folder / "kit.lib.spice").write_text(LIBRARY.format(switch=switch))
    (folder / "models.spice").write_text(MODELS)
    return str(folder / "kit.lib.spice")


def test_kit_parameters_are_read(tmp_path):
    kit = nm_fit.kit_mismatch(fake_kit(tmp_path), "tt_mm", ["nfet_a"])
    assert kit["switches"] == {"MC_MM_SWITCH": 1.0, "mismatch_factor": 1.0}
    assert kit["models"]["nfet_a"] == [("sw_mm_vth0_nfet_a", 5.0e-3)]
    assert nm_fit.vt_sigma(kit, "nfet_a", (4, 0.5)) == pytest.approx(5.0e-3 / math.sqrt(2))


@pytest.mark.parametrize("section, model, switch, message", [
    ("ss_mm", "nfet_a", 1, "no section"),
    ("tt_mm", "nfet_b", 1, "draws no mismatch"),
    ("tt_mm", "nfet_c", 1, "no subcircuit"),
    ("tt_mm", "nfet_a", 0, "MC_MM_SWITCH = 0"),
])
def test_kit_without_mismatch_fails(tmp_path, section, model, switch, message):
    with pytest.raises(nm_fit.FitError, match=message):
        nm_fit.kit_mismatch(fake_kit(tmp_path, switch), section, [model])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(nm_fit.FitError, match="no model library"):
        nm_fit.kit_mismatch(str(tmp_path / "nokit" / "sky130.lib.spice"), "tt_mm", ["nfet_a"])


def test_missing_include_fails(tmp_path):
    path = fake_kit(tmp_path)
    (tmp_path / "models.spice").unlink()
    with pytest.raises(nm_fit.FitError, match="missing"):
        nm_fit.kit_mismatch(path, "tt_mm", ["nfet_a"])


# ---------------------------------------------------------------------------
#  Correlation with the draws
# ---------------------------------------------------------------------------

def test_correlation_of_scaled_rows_is_one_either_sign():
    first = np.array([1.0, 2.0, 4.0, 7.0])
    groups = [(first, 3 * first + 1), (first * 1e-3, first * 5)]
    assert nm_fit.pooled_correlation(groups)[0] == pytest.approx(1.0)
    assert nm_fit.pooled_correlation([(a, -b) for a, b in groups])[0] == pytest.approx(-1.0)


def test_orthogonal_rows_do_not_correlate():
    correlation, error = nm_fit.pooled_correlation([([1.0, -1.0, 1.0, -1.0], [1.0, 1.0, -1.0, -1.0])])
    assert correlation == pytest.approx(0.0, abs=1e-12)
    assert error == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
                                           ([1.0, 2.0], [1.0, 2.0, 3.0]),
                                           ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0])])
def test_bad_correlation_rows_fail(first, second):
    with pytest.raises(nm_fit.FitError):
        nm_fit.pooled_correlation([(first, second)])


# ---------------------------------------------------------------------------
#  Report and CSV from a synthetic study
# ---------------------------------------------------------------------------

def synthetic_study(tmp_path):
    points = nm_fit.grid([2, 4], [4, 8], [2, 5], 0.15)
    rng = np.random.default_rng(5)
    results = []
    for point in points:
        sigma = math.sqrt(variance_of([nm_fit.areas_of(point)], KNOWN)[0])
        margins = 0.085 + sigma * rng.normal(size=SAMPLES)
        offsets = 0.6 * sigma * rng.normal(size=SAMPLES)
        draws = {field: rng.normal(size=SAMPLES) * 1e-3 for field in nm_fit.FIELDS}
        results.append({"samples": SAMPLES, "margins": margins, "offsets": offsets,
                        "gains": np.full(SAMPLES, 2.6), "draws": draws,
                        "nm_mean": float(margins.mean()), "nm_sigma": nm_fit.spread(margins),
                        "os_mean": float(offsets.mean()), "os_sigma": nm_fit.spread(offsets),
                        "gain_mean": 2.6, "vn_mean": 0.195, "vp_mean": 0.229})
    kit = nm_fit.kit_mismatch(fake_kit(tmp_path), "tt_mm", ["nfet_a"])
    kit["models"]["pfet_a"] = [("sw_mm_vth0_pfet_a", 6e-3)]
    models = {"pair": "nfet_a", "tail": "nfet_a", "load": "pfet_a"}
    draws = nm_fit.draw_summary(points, results, kit, models)
    fits = {quantity: nm_fit.fit_variance([nm_fit.areas_of(point) for point in points],
                                          [result[f"{quantity}_sigma"] ** 2 for result in results],
                                          SAMPLES) for quantity in ("nm", "os")}
    return points, results, fits, draws, kit, models


def test_report_and_csv_of_a_synthetic_study(tmp_path, capsys):
    points, results, fits, draws, kit, models = synthetic_study(tmp_path)
    seeds = nm_fit.point_seeds(points, 1)
    args = nm_fit.options([])
    nm_fit.report(args, points, seeds, results, fits, {}, draws, kit, models)
    text = capsys.readouterr().out
    assert "fit of sigma_NM^2" in text and "fit of sigma_OS^2" in text
    assert "first release sizes (pair 4/0.5, tail 8/0.5, load 5/0.15): 100 samples" in text
    assert "sw_mm_vth0_nfet_a" in text and "draw check" in text
    path = nm_fit.write_csv(str(tmp_path / "out"), points, seeds, results, fits)
    rows = [line.split(",") for line in open(path).read().splitlines()]
    assert len(rows) == 1 + len(points)
    assert all(len(row) == len(rows[0]) for row in rows)
    fit_rows = open(tmp_path / "out" / "fit.csv").read().splitlines()
    assert len(fit_rows) == 1 + 6


# the cell's own sizes, as its schematic draws them
def test_cell_sizes_follow_the_schematic():
    text = open(os.path.join(os.path.dirname(__file__), "..", "cells", "stscl_buf.cdl")).read()
    drawn = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("XMPA", "XMTL", "XMLA"):
            values = dict(word.split("=") for word in words if "=" in word)
            drawn[nm_fit.ROLES[words[0]]] = (float(values["W"]), float(values["L"]))
    assert nm_fit.cell_sizes() == drawn
