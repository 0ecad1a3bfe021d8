#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  generate.py    Verilog models with specify delays from Liberty
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib

from liberty.parser import parse_liberty

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG   = "signoff/stscl.toml"
TYPICAL  = "lib/stscl__tt_025C_0v40.lib"
SLOW     = "lib/stscl__ss_025C_0v30.lib"
POINT    = (1, 1)
TOKENS   = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|(!|\^|&|\*|\||\+|\(|\)|'))")


class GenerateError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Liberty
# ---------------------------------------------------------------------------

def read_library(path):
    if not os.path.isfile(path):
        raise GenerateError(f"no Liberty file {path}")
    try:
        return parse_liberty(open(path).read())
    except Exception as error:
        raise GenerateError(f"{path} does not parse: {error}")


def unquote(value):
    return str(value).strip().strip('"')


def library_cells(library):
    return {unquote(cell.args[0]): cell for cell in library.get_groups("cell")}


# a Liberty function in Verilog operators
def verilog_expression(function, pins):
    out, position = [], 0
    text = function.strip()
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            raise GenerateError(f"function {function!r} does not parse at {text[position:]!r}")
        name, symbol = match.groups()
        if name:
            if name not in pins:
                raise GenerateError(f"function {function!r} names {name}, not an input")
            out.append(name)
        elif symbol == "'":
            raise GenerateError(f"function {function!r}: postfix negation is not handled")
        else:
            out.append({"!": "~", "*": "&", "+": "|"}.get(symbol, symbol))
        position = match.end()
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


# the greatest entry of a constraint table, scalar or indexed by transitions
def greatest_value(timing, group):
    if not timing.get_groups(group):
        raise GenerateError(f"constraint has no {group} table")
    values = timing.get_group(group).get_array("values")
    if values.size == 0:
        raise GenerateError(f"{group} table has no values")
    return float(values.max())


# table entry at the stated grid point
def table_value(timing, group):
    if not timing.get_groups(group):
        raise GenerateError(f"arc has no {group} table")
    values = timing.get_group(group).get_array("values")
    row, column = POINT
    if values.shape[0] <= row or values.shape[1] <= column:
        raise GenerateError(f"{group} table of {values.shape} has no entry {POINT}")
    return float(values[row, column])


def timing_type(timing):
    return unquote(timing["timing_type"]) if "timing_type" in timing else "combinational"


# delay arcs, {(related, pin, edge): (rise, fall)}, edge being the related
# pin's edge for an edge arc and "" for a combinational one
def arcs(cell):
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = timing_type(timing)
            if kind.startswith(("setup", "hold")):
                continue
            if kind not in ("combinational", "rising_edge", "falling_edge"):
                raise GenerateError(f"timing type {kind} is not handled")
            edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(kind, "")
            related = unquote(timing["related_pin"])
            found[related, unquote(pin.args[0]), edge] = (table_value(timing, "cell_rise"),
                                                          table_value(timing, "cell_fall"))
    return found


# setup and hold, {(pin, related, edge): (setup, hold)}, each the greatest
# entry of the pin's rise and fall tables
def constraints(cell):
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = timing_type(timing)
            if not kind.startswith(("setup", "hold")):
                continue
            check, _, edge = kind.partition("_")
            if edge not in ("rising", "falling"):
                raise GenerateError(f"timing type {kind} is not handled")
            key = (unquote(pin.args[0]), unquote(timing["related_pin"]),
                   "posedge" if edge == "rising" else "negedge")
            value = max(greatest_value(timing, "rise_constraint"), greatest_value(timing, "fall_constraint"))
            entry = found.setdefault(key, {})
            entry[check] = value
    for key, entry in found.items():
        if set(entry) != {"setup", "hold"}:
            raise GenerateError(f"{key[0]} against {key[1]} has a {' '.join(entry)} check alone")
    return {key: (entry["setup"], entry["hold"]) for key, entry in found.items()}


# The storage of a latch or flip-flop: {kind, clock, data} with data a
# Verilog expression of the inputs and the state IQ.
def storage(cell, pins, inputs):
    latches, flops = cell.get_groups("latch"), cell.get_groups("ff")
    if len(latches) + len(flops) == 0:
        return None
    if len(latches) + len(flops) > 1:
        raise GenerateError("a cell with more than one latch or flip-flop is not handled")
    group = (latches or flops)[0]
    if [unquote(arg) for arg in group.args] != ["IQ", "IQN"]:
        raise GenerateError(f"state variables {group.args} are not IQ and IQN")
    keys = ("enable", "data_in") if latches else ("clocked_on", "next_state")
    for key in keys:
        if key not in group:
            raise GenerateError(f"the {'latch' if latches else 'ff'} group has no {key}")
    clock, data = (unquote(group[key]) for key in keys)
    if clock not in inputs:
        raise GenerateError(f"the state is clocked by {clock}, not an input")
    states = {"IQ": "IQ", "IQN": "~IQ"}
    outputs = {name: states.get(unquote(pin["function"]), None) for name, pin in pins.items()
               if "function" in pin}
    if data in outputs and outputs[data]:
        data = outputs[data]
    else:
        data = verilog_expression(data, inputs)
    return {"kind": "latch" if latches else "ff", "clock": clock, "data": data}


# ---------------------------------------------------------------------------
#  Verilog
# ---------------------------------------------------------------------------

HEADER = """\
// ---------------------------------------------------------------------------
//  {cell}.v    {title}
// ---------------------------------------------------------------------------
// Generated by verilog/generate.py from {typical} and {slow}; do not edit.
// Delays are min:typ:max, with min and typ from the typical corner and max
// from the slow one, each at the tables' second slew and second load; setup
// and hold are the greatest entries of the data pin's rise and fall tables.
`timescale 1ns / 1ps
"""


# The data source of an edge path: the value that the output takes at the
# edge, written in ports (the state's own outputs stand for IQ and ~IQ).
def next_value(state, output, pins):
    if state is None:
        raise GenerateError(f"an edge arc to {output} in a cell with no latch or flip-flop")
    function = unquote(pins[output]["function"])
    value = state["data"]
    if function == "IQN":
        value = value[1:] if value.startswith("~") else f"~{value}"
    for name, pin in pins.items():
        if "function" in pin and value in ("IQ", "~IQ"):
            own = unquote(pin["function"])
            if (own, value) in (("IQ", "IQ"), ("IQN", "~IQ")):
                return name
    return value


def module(name, ports, cell_typical, cell_slow, title, start=None):
    pins = {unquote(pin.args[0]): pin for pin in cell_typical.get_groups("pin")}
    inputs = [port for port in ports if port in pins and unquote(pins[port]["direction"]) == "input"
              and "function" not in pins[port]]
    outputs = [port for port in ports if port in pins
               and unquote(pins[port]["direction"]) == "output"]
    others = [port for port in ports if port not in inputs + outputs]
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise GenerateError(f"{name}: Liberty pins {' '.join(missing)} are not ports")
    lines = [f"module {name} ({', '.join(ports)});"]
    if inputs:
        lines.append(f"  input  {', '.join(inputs)};")
    if outputs:
        lines.append(f"  output {', '.join(outputs)};")
    if others:
        lines.append(f"  inout  {', '.join(others)};")
    lines.append("")
    state = storage(cell_typical, pins, inputs)
    if state and state["kind"] == "ff" and start is None:
        raise GenerateError(f"{name}: a flip-flop with no reset needs a start key in the configuration")
    if state:
        lines.append("  reg IQ;")
    if state and state["kind"] == "ff":
        lines += ["", "  // power-up state, 0 as the start key sets it", "  parameter START = 1'b0;",
                  "  initial IQ = START;",
                  f"  always @(posedge {state['clock']}) IQ <= {state['data']};", ""]
    elif state:
        lines += ["", f"  always @(*) if ({state['clock']}) IQ = {state['data']};", ""]
    for output in outputs:
        if "function" not in pins[output]:
            raise GenerateError(f"{name}: output {output} has no function")
        function = unquote(pins[output]["function"])
        if state and function in ("IQ", "IQN"):
            expression = "IQ" if function == "IQ" else "~IQ"
        else:
            expression = verilog_expression(function, inputs)
        lines.append(f"  assign {output} = {expression};")
    typical, slow = arcs(cell_typical), arcs(cell_slow)
    if set(typical) != set(slow):
        raise GenerateError(f"{name}: the corners have different arcs")
    checks, slow_checks = constraints(cell_typical), constraints(cell_slow)
    if set(checks) != set(slow_checks):
        raise GenerateError(f"{name}: the corners have different setup and hold checks")
    if typical or checks:
        lines += ["", "  specify"]
        for (related, output, edge), (rise, fall) in sorted(typical.items()):
            slow_rise, slow_fall = slow[related, output, edge]
            target = output
            if edge:
                target = f"({output} : {next_value(state, output, pins)})"
                related = f"{edge} {related}"
            lines.append(f"    ({related} => {target}) = ({rise:.2f}:{rise:.2f}:{slow_rise:.2f}, "
                         f"{fall:.2f}:{fall:.2f}:{slow_fall:.2f});")
        for (pin, related, edge), (setup, hold) in sorted(checks.items()):
            slow_setup, slow_hold = slow_checks[pin, related, edge]
            lines.append(f"    $setuphold({edge} {related}, {pin}, {setup:.2f}:{setup:.2f}:{slow_setup:.2f}, "
                         f"{hold:.2f}:{hold:.2f}:{slow_hold:.2f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
#  Main
# ---------------------------------------------------------------------------

def cell_ports(config_path):
    if not os.path.isfile(config_path):
        raise GenerateError(f"no configuration {config_path}")
    try:
        with open(config_path, "rb") as handle:
            project = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise GenerateError(f"{config_path}: {error}")
    return ({entry["name"]: entry["ports"].split() for entry in project.get("cell", [])
             if "ports" in entry},
            {entry["name"]: entry["start"] for entry in project.get("cell", []) if "start" in entry})


def generate(config_path, typical_path, slow_path, out):
    ports, starts = cell_ports(config_path)
    typical = library_cells(read_library(typical_path))
    slow = library_cells(read_library(slow_path))
    if set(typical) != set(slow):
        raise GenerateError("the two Liberty files hold different cells")
    written = []
    for name in sorted(typical):
        if name not in ports:
            raise GenerateError(f"cell {name} has no ports in {config_path}")
        text = HEADER.format(cell=name, title="behavioural model with Liberty delays",
                             typical=os.path.relpath(typical_path, ROOT),
                             slow=os.path.relpath(slow_path, ROOT))
        text += module(name, ports[name], typical[name], slow[name], name, starts.get(name))
        path = os.path.join(out, f"{name}.v")
        with open(path, "w") as handle:
            handle.write(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog models from Liberty")
    parser.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    parser.add_argument("--typical", default=os.path.join(ROOT, TYPICAL))
    parser.add_argument("--slow", default=os.path.join(ROOT, SLOW))
    parser.add_argument("--out", default=os.path.join(ROOT, "verilog"))
    args = parser.parse_args(argv)
    try:
        written = generate(args.config, args.typical, args.slow, args.out)
    except GenerateError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"generate: wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
