#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  loop.py    phase margin of the VN and VP bias loops
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import bias  # noqa: E402
import delay  # noqa: E402
import spicerun  # noqa: E402
from printed import PrintedError, read_printed  # noqa: E402

CELL            = "stscl_bias"
BUFFER          = bias.BUFFER
TRACKS          = ("vn", "vp")
PORTS           = {"IBIAS": "pin", "VREF": "vref", "VN": "vn", "VP": "vp", "VDD": "vdd",
                   "VSS": "0"}
PREFIX          = "bias_"
REPLICA         = PREFIX + "nx"
SENSED          = ("vn", "vp", "pin", "nx")
LOCK            = 0.020
START_HZ        = 0.01
STOP_HZ         = 100e6
PER_DECADE      = 40
FAILED          = -180.0
PROBE_TOLERANCE = 1e-6
UT              = bias.UT

CIRCUIT = """* stscl_bias {title}, macro load
.include {header}
.include {buffer}

* supply, reference and static chain input at STSCL levels
vdd    vdd    0      {vdd:.6g}
vref   vref   0      {vref:.6g}
vina   in_a   0      {vdd:.6g}
vinan  in_an  0      {vref:.6g}

* IBIAS from a PMOS-like source whose current falls to zero at the rail
vscale scale  0      {scale}
bib    vdd    pin    i = {ibias:.6g} * v(scale) * (1 - exp(-max(v(vdd) - v(pin), -0.1) / {ut}))
{cpin}

* stscl_bias at the top level
{cell}

{probe}

* load on the tracks
{load}
"""

PROBE = """* Tian probe on {net}
vprobe {net}_drive {net}_load dc 0 ac 1
iprobe 0 {net}_load dc 0 ac 0"""

CONTROL = """.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set numdgt = 15
{operating}
ac dec {per_decade} {start:.6g} {stop:.6g}
wrdata voltage.txt {columns}
alter vprobe ac = 0
alter iprobe ac = 1
ac dec {per_decade} {start:.6g} {stop:.6g}
wrdata current.txt {columns}
.endc
.end
"""

OPERATING = """op
{values}
print {names} > op.txt"""


class LoopError(bias.BiasError):
    pass


# ---------------------------------------------------------------------------
#  Cell at the top level
# ---------------------------------------------------------------------------

def top_net(node):
    return PORTS.get(node.upper(), PREFIX + node.lower())


# name, top nets, model and the words after the nodes of every element
def inline_cell(path, cell=CELL):
    ports, body = bias.read_subcircuit(path, cell)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise LoopError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    elements = []
    for words in body:
        nodes, model = bias.element_nodes(words)
        name = words[0][0] + PREFIX + words[0][1:]
        elements.append((name, [top_net(node) for node in nodes], model,
                         words[1 + len(nodes):]))
    return elements


def element_line(name, nodes, rest):
    return " ".join([name] + nodes + rest)


# The loop is broken at the amplifier's output. A MOS device with its drain
# or source on the net drives it and goes to the drive side whole, so that a
# diode or a device with its gate on its own drain is never cut through; the
# cell's capacitors on the net (the output's compensation and its wiring) go
# with the drivers too. The gates of the cell's devices, and the whole
# external load, are the load side.
def split_cell(elements, net):
    lines, drives, loads = [], 0, 0
    for name, nodes, model, rest in elements:
        if net not in nodes:
            lines.append(element_line(name, nodes, rest))
            continue
        if bias.is_mos(model) and net in (nodes[0], nodes[2]):
            side = f"{net}_drive"
            drives += 1
        elif not bias.is_mos(model):
            side = f"{net}_drive"
        else:
            side = f"{net}_load"
            loads += nodes.count(net)
        lines.append(element_line(name, [side if node == net else node for node in nodes],
                                  rest))
    return "\n".join(lines), drives, loads


# the external load's terminals on the net, moved to the load side
def split_load(text, net):
    lines, loads = [], 0
    for line in text.splitlines():
        words = line.split()
        loads += words.count(net)
        lines.append(" ".join(f"{net}_load" if word == net else word for word in words))
    return "\n".join(lines), loads


def broken_loop(elements, load, net):
    cell, drives, inside = split_cell(elements, net)
    load, outside = split_load(load, net)
    if drives == 0:
        raise LoopError(f"no MOS device of {CELL} has its drain or source on {net}, "
                        f"so the cell has no loop there")
    if inside + outside == 0:
        raise LoopError(f"nothing but the drivers sits on {net}, so the cell has no loop there")
    return cell, load


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

def sensed_node(name, net):
    node = REPLICA if name == "nx" else name
    return f"{node}_load" if node == net else node


# the closed circuit, or the circuit with the loop of one track broken
def circuit(setting, elements, load, buffer, net=None, scale="1"):
    if net is None:
        cell = "\n".join(element_line(name, nodes, rest) for name, nodes, _, rest in elements)
        probe, title = "* no probe, both loops closed", "with both loops closed"
    else:
        cell, load = broken_loop(elements, load, net)
        probe, title = PROBE.format(net=net), f"{net.upper()} loop broken by a Tian probe"
    cpin = (f"cpin   pin    0      {setting['cpin']:.6g}" if setting["cpin"] > 0
            else "* no capacitance on the pin")
    return CIRCUIT.format(title=title, header=os.path.abspath(setting["header"]),
                          buffer=os.path.abspath(buffer), vdd=setting["vdd"],
                          vref=setting["vref"], scale=scale, ibias=setting["ibias"], ut=UT,
                          cpin=cpin, cell=cell, probe=probe, load=load)


def columns(net):
    return f"v({net}_drive) v({net}_load) i(vprobe)"


# both runs of the probe, after the operating point when one is asked for
def control(net, operating=""):
    return CONTROL.format(operating=operating, per_decade=PER_DECADE, start=START_HZ,
                          stop=STOP_HZ, columns=columns(net))


def deck(setting, elements, load, buffer, net):
    values = "\n".join(f"let {name}_op = v({sensed_node(name, net)})" for name in SENSED)
    names = " ".join(f"{name}_op" for name in SENSED)
    operating = OPERATING.format(values=values, names=names)
    return circuit(setting, elements, load, buffer, net) + control(net, operating)


# ---------------------------------------------------------------------------
#  Operating point and loop gain
# ---------------------------------------------------------------------------

def operating_point(folder):
    try:
        values = read_printed(os.path.join(folder, "op.txt"), [f"{name}_op" for name in SENSED])
    except PrintedError as error:
        raise LoopError(str(error))
    return {name: values[f"{name}_op"] for name in SENSED}


def check_lock(values, vref, limit=LOCK):
    apart = {name: values[name] - vref for name in ("pin", "nx")}
    if any(abs(value) > limit for value in apart.values()):
        raise LoopError(f"not in lock: pin {values['pin']:.4f} V and nx {values['nx']:.4f} V "
                        f"against VREF {vref:.4f} V, more than {limit * 1e3:.0f} mV apart")


# frequency and the complex drive, load and probe current of one AC run
def read_probe(path, net):
    names = [name for name in columns(net).split() for _ in range(2)]
    try:
        data = delay.read_table(path, "frequency", names)
    except delay.DelayError as error:
        raise LoopError(str(error))
    return (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4],
            data[:, 5] + 1j * data[:, 6])


# Middlebrook's double injection from the two runs of the probe: Tv = -v(drive)/v(load)
# with 1 V in series, Ti = -i(vprobe)/(i(vprobe) + 1) with 1 A into the load side.
# T = (Tv Ti - 1)/(Tv + Ti + 2) then reduces to the form below, which is positive
# at low frequency for negative feedback.
def loop_gain(voltage_run, current_run):
    frequency, drive, load, _ = voltage_run
    other, drive_i, load_i, current = current_run
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-9):
        raise LoopError("the two probe runs do not share their frequencies")
    if np.max(np.abs(drive - load - 1)) > PROBE_TOLERANCE:
        raise LoopError("the voltage run does not hold 1 V across the probe")
    if np.max(np.abs(drive_i - load_i) / np.maximum(1, np.abs(drive_i))) > PROBE_TOLERANCE:
        raise LoopError("the current run does not hold 0 V across the probe")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (drive - current - 1) / (2 + current - drive)
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite at every frequency")
    return frequency, gain


# The margin is read where |T| first falls through 1, interpolated in log f:
# 180 degrees plus the phase of T unwrapped from the lowest frequency, which
# stands for DC, taken into -180 to 180 degrees. A loop with no such
# crossing, or one whose phase at the lowest frequency is more than 90
# degrees from zero (positive feedback), gets a margin of -180 and a
# crossing of 0, so its row fails on the value.
def phase_margin(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise LoopError("frequency and loop gain must be two equal lists of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("a frequency or loop gain is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies are not positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    figures = {"margin_deg": FAILED, "crossing_hz": 0.0,
               "dc_gain_db": 20 * math.log10(magnitude[0])}
    if abs(phase[0]) > 90:
        return figures
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        return figures
    k = falls[0]
    level = np.log(magnitude[k:k + 2])
    share = -level[0] / (level[1] - level[0])
    logs = np.log(frequency[k:k + 2])
    figures["crossing_hz"] = float(np.exp(logs[0] + share * (logs[1] - logs[0])))
    margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    figures["margin_deg"] = float((margin + 180) % 360 - 180)
    return figures


# figures of one broken loop, from its run folder
def read_loop(folder, net, vref):
    bias.checked_log(folder)
    values = operating_point(folder)
    check_lock(values, vref)
    runs = [read_probe(os.path.join(folder, name), net)
            for name in ("voltage.txt", "current.txt")]
    return values, phase_margin(*loop_gain(*runs))


# ---------------------------------------------------------------------------
#  Bench
# ---------------------------------------------------------------------------

def run_bench(environment, buffer, workers):
    setting = bias.settings(environment)
    elements = inline_cell(setting["netlist"])
    load, _ = bias.macro_load(buffer)
    jobs = [(os.path.join(setting["folder"], net), deck(setting, elements, load, buffer, net))
            for net in TRACKS]
    folders = spicerun.run_all(jobs, workers)
    figures = {}
    for folder, net in zip(folders, TRACKS):
        values, loop = read_loop(folder, net, setting["vref"])
        figures[f"margin_{net}_deg"] = loop["margin_deg"]
        figures[f"crossing_{net}_hz"] = loop["crossing_hz"]
        figures[f"dc_gain_{net}_db"] = loop["dc_gain_db"]
    # both decks hold the same DC circuit, so the last gives the operating point
    figures.update({f"{name}_op": value for name, value in values.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the VN and VP bias loops")
    parser.add_argument("--buffer", default=BUFFER, help="extracted stscl_buf netlist")
    # signoff already runs one point on each core, so the two decks go one at a time
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        figures = run_bench(os.environ, args.buffer, args.workers)
    except (bias.BiasError, spicerun.RunError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"loop: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
