# ---------------------------------------------------------------------------
#  test_iss_ratio.py    tail-current ratio from supply currents
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import iss_ratio  # noqa: E402

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def currents(tmp_path, text):
    path = tmp_path / "iss_currents.txt"
    path.write_text(text)
    return str(path)


def ratio_of(path, capsys):
    assert iss_ratio.main(["--file", path]) == 0
    match = re.fullmatch(r"ratio = (\S+)\n", capsys.readouterr().out)
    assert match
    return float(match.group(1))


# the figure and its bounds
def test_four_buffers_at_ibias(tmp_path, capsys):
    path = currents(tmp_path, "i_array = 5.3e-09\ni_lone = 1.3e-09\ni_ref = 1e-09\n")
    assert ratio_of(path, capsys) == pytest.approx(1.0, abs=1e-6)


def test_just_below_lower_bound(tmp_path, capsys):
    path = currents(tmp_path, "i_array = 4.896e-09\ni_lone = 1.3e-09\ni_ref = 1e-09\n")
    assert ratio_of(path, capsys) == pytest.approx(0.899, abs=1e-6)


def test_just_above_upper_bound(tmp_path, capsys):
    path = currents(tmp_path, "i_array = 5.704e-09\ni_lone = 1.3e-09\ni_ref = 1e-09\n")
    assert ratio_of(path, capsys) == pytest.approx(1.101, abs=1e-6)


def test_array_and_lone_exchanged(tmp_path, capsys):
    path = currents(tmp_path, "i_array = 1.3e-09\ni_lone = 5.3e-09\ni_ref = 1e-09\n")
    assert ratio_of(path, capsys) == pytest.approx(-1.0, abs=1e-6)


def test_reference_doubled_halves_ratio(tmp_path, capsys):
    path = currents(tmp_path, "i_array = 5.3e-09\ni_lone = 1.3e-09\ni_ref = 2e-09\n")
    assert ratio_of(path, capsys) == pytest.approx(0.5, abs=1e-6)


# missing and garbled runs
@pytest.mark.parametrize("text, message", [
    ("i_array = 5.3e-09\ni_lone = 1.3e-09\n", "missing i_ref"),
    ("i_array = 5.3e-09\ni_lone = 1.3e-09\ni_ref = abc\n", "not a number"),
    ("i_array = 5.3e-09\ni_lone = nan\ni_ref = 1e-09\n", "not finite"),
    ("i_array = 5.3e-09\ni_array = 5.3e-09\ni_lone = 1.3e-09\ni_ref = 1e-09\n", "given twice"),
    ("Error: no such vector\n", "unparsed line"),
    ("i_array = 5.3e-09\ni_lone = 1.3e-09\ni_ref = 0\n", "not positive"),
    ("i_array = 5.3e-09\ni_lone = -1e-12\ni_ref = 1e-09\n", "not positive"),
    ("", "missing i_array"),
])
def test_garbled_run_fails(tmp_path, capsys, text, message):
    assert iss_ratio.main(["--file", currents(tmp_path, text)]) == 1
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert iss_ratio.main(["--file", str(tmp_path / "none.txt")]) == 1
    assert "wrote nothing" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert iss_ratio.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_run_folder_is_read(tmp_path, monkeypatch, capsys):
    currents(tmp_path, "i_array = 5.3e-09\ni_lone = 1.3e-09\ni_ref = 1e-09\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iss_ratio.main([]) == 0
    assert capsys.readouterr().out == "ratio = 1.000000\n"


# second simulation: tail ammeters in the schematic against the supply method
def tail_ammeter_buffer():
    text = open(os.path.join(ROOT, "cells", "stscl_buf.cdl")).read()
    tail = re.compile(r"^(XMTL\s+NT\s+VN\s+)VSS(\s+VSS\s+.*)$", re.MULTILINE)
    assert tail.search(text), "tail line of stscl_buf.cdl not found"
    return tail.sub(r"\1NTS\2\nVTAIL NTS VSS 0", text)


def test_supply_method_matches_tail_ammeters(tmp_path, capsys):
    bench = open(os.path.join(ROOT, "benches", "iss.sp")).read().splitlines()
    operating = bench.index("op")
    probes = " ".join(f"i(v.xarray.xb{k}.vtail)" for k in range(1, 5))
    deck = [
        "* tail ammeter cross-check",
        f".lib {MODELS} tt",
        ".param vdd = 0.40",
        open(os.path.join(ROOT, "cells", "stscl_bias.cdl")).read(),
        tail_ammeter_buffer(),
        open(os.path.join(ROOT, "cells", "stscl_dly4.cdl")).read(),
    ] + bench[1:operating + 1] + [f"print {probes} > tails.txt"] + bench[operating + 1:]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = ratio_of(str(tmp_path / "iss_currents.txt"), capsys)
    tails = [float(line.split("=")[1]) for line in (tmp_path / "tails.txt").read_text().splitlines()
             if "=" in line]
    reference = iss_ratio.read_currents(str(tmp_path / "iss_currents.txt"))["i_ref"]
    assert len(tails) == 4
    direct = sum(tails) / (4 * reference)
    assert measured == pytest.approx(direct, rel=0.005)
    assert direct == pytest.approx(1.0, abs=0.1)
