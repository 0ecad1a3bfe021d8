# ---------------------------------------------------------------------------
#  test_vp_window.py    VP rail margin, result files and load substitution
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import spicerun  # noqa: E402
import vp_window  # noqa: E402


# the nearer rail, from either side
@pytest.mark.parametrize("vp, vdd, margin", [(0.078, 0.30, 0.078), (0.333, 0.40, 0.067),
                                             (0.067, 0.40, 0.067), (0.2, 0.4, 0.2)])
def test_rail_margin_picks_nearer_rail(vp, vdd, margin):
    assert vp_window.rail_margin(vp, vdd) == pytest.approx(margin)


def test_limit_is_four_thermal_voltages():
    assert 4 * vp_window.UT == pytest.approx(0.1028, abs=2e-4)


def test_bad_supply_fails():
    with pytest.raises(vp_window.WindowError):
        vp_window.rail_margin(0.1, 0.0)


# result files
def test_result_is_read(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text("vp = 7.800000e-02\nnx = 7.761000e-02\n")
    assert vp_window.read_window(str(path)) == {"vp": 0.078, "nx": 0.07761}


@pytest.mark.parametrize("text", ["vp = 0.1\n", "vp = 0.1\nnx = abc\n", "Error: singular matrix\n", ""])
def test_garbled_result_fails(tmp_path, text):
    path = tmp_path / "window.txt"
    path.write_text(text)
    with pytest.raises(vp_window.WindowError):
        vp_window.read_window(str(path))


def test_missing_result_fails(tmp_path):
    with pytest.raises(vp_window.WindowError, match="no result"):
        vp_window.read_window(str(tmp_path / "none.txt"))


# load width substitution touches the three loads only
def test_load_width_substitution():
    text = vp_window.with_load_width(spicerun.schematic_text(), 12)
    loads = [line for line in text.splitlines() if line.split()[:1] in (["XMLA"], ["XMLB"], ["XMPL"])]
    assert len(loads) == 3 and all(line.split()[-2:] == ["W=12", "L=0.15"] for line in loads)
    assert "XSUN  KM     VREF   IBIAS  VDD  sky130_fd_pr__pfet_01v8      W=4    L=0.15" in text


def test_load_width_without_loads_fails():
    with pytest.raises(vp_window.WindowError, match="three load devices"):
        vp_window.with_load_width("XMPA Y_N A NS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5\n", 12)


# the worst point decides, whichever order the points come in
@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_decides(order):
    margins = [(5, 0.150), (5, 0.067), (12, 0.110), (12, 0.104)][::order]
    assert vp_window.widths_in_window(margins, 0.1028) == [12]


def test_margin_just_past_the_limit():
    assert vp_window.widths_in_window([(5, 0.1028)], 0.1028) == [5]
    assert vp_window.widths_in_window([(5, 0.1027)], 0.1028) == []
