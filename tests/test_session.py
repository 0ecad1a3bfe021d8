# ---------------------------------------------------------------------------
#  test_session.py    ngspice in pipe mode, alter between transients
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import spicerun  # noqa: E402

DECK = """* RC step for the session tests
vin  in  0  pwl(0 0 1u 0 2u 1)
r1   in  out  1k
c1   out  0  1n
.control
set wr_singlescale
.endc
.end
"""


def final_value(folder, name):
    return float(np.loadtxt(os.path.join(folder, name))[-1, 1])


def test_alter_moves_a_source_between_transients(tmp_path):
    folder = str(tmp_path / "session")
    with spicerun.Session(folder, DECK) as session:
        session.command(["tran 0.1u 20u", "wrdata first.txt v(out)", "destroy all"])
        session.command(["alter @vin[pwl] = [ 0 0 1u 0 2u 0.5 ]", "tran 0.1u 20u",
                         "wrdata second.txt v(out)", "destroy all"])
    assert final_value(folder, "first.txt") == pytest.approx(1.0, abs=1e-3)
    assert final_value(folder, "second.txt") == pytest.approx(0.5, abs=1e-3)
    assert os.path.isfile(os.path.join(folder, "session.out"))


def test_a_failing_command_raises(tmp_path):
    with spicerun.Session(str(tmp_path / "session"), DECK) as session:
        with pytest.raises(spicerun.RunError, match="rror"):
            session.command(["alter @nosource[pwl] = [ 0 0 ]"])


def test_a_session_that_has_ended_raises(tmp_path):
    session = spicerun.Session(str(tmp_path / "session"), DECK)
    with pytest.raises(spicerun.RunError, match="ended"):
        session.command(["quit"])
    session.close()


# ngspice drops a resistor without a value with a warning alone
def test_a_deck_line_that_ngspice_ignores_raises(tmp_path):
    with pytest.raises(spicerun.RunError, match="ignored"):
        spicerun.Session(str(tmp_path / "session"), DECK.replace("r1   in  out  1k", "r1   in  out"))
