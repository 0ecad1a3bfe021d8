# ---------------------------------------------------------------------------
#  test_div2_model.py    the divider's Verilog model divides from time 0
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL   = os.path.join(ROOT, "verilog", "stscl_div2.v")
BENCH   = os.path.join(ROOT, "tests", "cases", "div2_tb.v")
EDGES   = 8


# Q and Q_N at time 0 and before each rising edge, from iverilog with or
# without the specify delays
def states(tmp_path, model, start, delays=False):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / f"div2_{start}.vvp"
    flags = ["-gspecify"] if delays else []
    built = subprocess.run(["iverilog", *flags, f"-DSTART={start}", "-o", str(binary),
                            model, BENCH], capture_output=True, text=True, errors="replace")
    if built.returncode:
        pytest.fail(f"iverilog failed: {built.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, errors="replace")
    if run.returncode:
        pytest.fail(f"vvp failed: {run.stderr}")
    found = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("state ")]
    return [(q, q_n) for q, q_n in found]


def divided(start, edges=EDGES):
    return [(str((start + k) % 2), str(1 - (start + k) % 2)) for k in range(edges + 1)]


@pytest.mark.parametrize("start", [0, 1])
def test_model_divides_from_time_zero(tmp_path, start):
    assert states(tmp_path, MODEL, f"1'b{start}") == divided(start)


# With the specify delays in force, iverilog delays the power-up value too,
# so Q is unknown until one clock-to-output delay; every edge then divides.
@pytest.mark.parametrize("start", [0, 1])
def test_model_divides_with_its_delays(tmp_path, start):
    assert states(tmp_path, MODEL, f"1'b{start}", delays=True)[1:] == divided(start)[1:]


# a model that holds its state is caught by the same reading
def test_a_model_that_does_not_toggle_is_caught(tmp_path):
    text = open(MODEL).read()
    assert "IQ <= ~IQ;" in text
    broken = tmp_path / "stscl_div2.v"
    broken.write_text(text.replace("IQ <= ~IQ;", "IQ <= IQ;"))
    assert states(tmp_path, str(broken), "1'b0") != divided(0)
