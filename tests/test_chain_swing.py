# ---------------------------------------------------------------------------
#  test_chain_swing.py    settled chain swing from printed levels
# ---------------------------------------------------------------------------

import os
import sys
import tomllib

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import chain_swing  # noqa: E402
from printed import PrintedError  # noqa: E402

NETS = [net for pair in chain_swing.PAIRS for net in pair]


def swing_row():
    with open(os.path.join(ROOT, "signoff", "stscl.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["figure"] == "chain.vsw_min")


# settled levels: true nets high with the input high, complements low
def levels(vdd=0.4, vsw=0.2, swing=None):
    swing = swing or {}
    high, low = {"vsw_set": vsw}, {"vsw_set": vsw}
    for true, complement in chain_swing.PAIRS:
        high[true], low[complement] = vdd, vdd
        high[complement] = vdd - swing.get(complement, vsw)
        low[true] = vdd - swing.get(true, vsw)
    return high, low


def write(folder, high, low):
    for state, values in (("chain_1.txt", high), ("chain_0.txt", low)):
        text = "".join(f"{name} = {value:.6e}\n" for name, value in values.items())
        (folder / state).write_text(text)


def run(folder, capsys):
    assert chain_swing.main(["--folder", str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

def test_full_swing(tmp_path, capsys):
    write(tmp_path, *levels())
    assert run(tmp_path, capsys) == {"vsw_min": pytest.approx(0.2), "asym": pytest.approx(0.0)}


# a pair whose nets move 0.10 V each has 0.20 V of difference but fails the row
def test_single_ended_tenth_of_a_volt_fails_the_row(tmp_path, capsys):
    write(tmp_path, *levels(swing={"n2": 0.10, "n2_n": 0.10}))
    figure = run(tmp_path, capsys)["vsw_min"]
    assert figure == pytest.approx(0.10)
    assert figure < swing_row()["min"]


def test_just_under_and_over_the_row(tmp_path, capsys):
    bound = swing_row()["min"]
    write(tmp_path, *levels(swing={"y": bound - 0.001}))
    assert run(tmp_path, capsys)["vsw_min"] < bound
    write(tmp_path, *levels(swing={"y": bound + 0.001}))
    assert run(tmp_path, capsys)["vsw_min"] > bound


@pytest.mark.parametrize("first, second", [("n1", "y_n"), ("y_n", "n1")])
def test_least_swing_in_either_place(first, second):
    high, low = levels(swing={first: 0.15, second: 0.17})
    assert chain_swing.figures(high, low)["vsw_min"] == pytest.approx(0.15)


@pytest.mark.parametrize("true, complement", [(0.18, 0.2), (0.2, 0.18)])
def test_asymmetry_either_side(true, complement):
    high, low = levels(swing={"n3": true, "n3_n": complement, "y": 0.19})
    assert chain_swing.figures(high, low)["asym"] == pytest.approx(0.1)


# ---------------------------------------------------------------------------
#  Broken chains and garbled runs
# ---------------------------------------------------------------------------

def test_chain_that_does_not_follow_fails():
    high, low = levels()
    high["n2"], high["n2_n"] = high["n2_n"], high["n2"]
    with pytest.raises(chain_swing.SwingError, match="do not follow"):
        chain_swing.figures(high, low)


def test_unequal_set_swing_fails():
    high, low = levels()
    low["vsw_set"] = 0.19
    with pytest.raises(chain_swing.SwingError):
        chain_swing.figures(high, low)


@pytest.mark.parametrize("text", ["", "vsw_set = 0.2\n", "n1 = abc\n", "Error: no such vector\n"])
def test_garbled_level_file_fails(tmp_path, capsys, text):
    write(tmp_path, *levels())
    (tmp_path / "chain_0.txt").write_text(text)
    assert chain_swing.main(["--folder", str(tmp_path)]) == 1
    assert "chain_swing:" in capsys.readouterr().err


def test_missing_level_file_fails(tmp_path, capsys):
    write(tmp_path, *levels())
    os.remove(tmp_path / "chain_1.txt")
    assert chain_swing.main(["--folder", str(tmp_path)]) == 1
    assert "wrote nothing" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert chain_swing.main([]) == 2


def test_reader_refuses_a_net_given_twice(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("n1 = 0.4\nn1 = 0.4\n")
    with pytest.raises(PrintedError, match="twice"):
        chain_swing.read_printed(str(path), ("n1",))
