# ---------------------------------------------------------------------------
#  test_layout.py    rule table, size checks and the sizing table
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"


# one tclsh run over the table and the validators, no Magic
def tcl(script):
    text = "\n".join([
        f"source {{{LAYOUT / 'paint.tcl'}}}",
        f"source {{{LAYOUT / 'sizes.tcl'}}}",
        f"source {{{LAYOUT / 'frame.tcl'}}}",
        script,
    ])
    done = subprocess.run(["tclsh"], input=text, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


# outcome of one call: "ok <result>" or "error <message>"
def outcome(call):
    return tcl(f"if {{[catch {{{call}}} result]}} {{ puts \"error $result\" }} else {{ puts \"ok $result\" }}")


def accepted(call):
    result = outcome(call)
    assert result.startswith("ok"), result
    return result[3:]


def refused(call):
    result = outcome(call)
    assert result.startswith("error"), result
    return result[6:]


# rule lookups
def test_known_rule_returns_its_value():
    assert float(accepted("slice::rule nwell.2a")) == 1.27
    assert float(accepted("slice::rule poly.1a")) == 0.15
    assert int(accepted("slice::rule_nm via2.4a")) == 85


def test_unknown_rule_fails_clearly():
    assert refused("slice::rule nwell.99") == "no rule nwell.99 in the rule table"


def test_every_rule_is_a_positive_number():
    names = accepted("slice::rule_names").split()
    assert len(names) > 50
    values = tcl("foreach name [slice::rule_names] { puts [slice::rule $name] }").split()
    assert all(float(value) > 0 for value in values)


# transistor limits, just either side
@pytest.mark.parametrize("kind", ["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"])
def test_width_limit(kind):
    accepted(f"slice::check_fet {kind} 0.42 0.5 1")
    assert "difftap.2" in refused(f"slice::check_fet {kind} 0.415 0.5 1")


@pytest.mark.parametrize("kind", ["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"])
def test_length_limit(kind):
    accepted(f"slice::check_fet {kind} 1 0.15 1")
    assert "poly.1a" in refused(f"slice::check_fet {kind} 1 0.145 1")


def test_finger_width_limit():
    assert "finger" in accepted("slice::check_fet nfet_01v8_lvt 0.84 0.5 2")
    assert "difftap.2" in refused("slice::check_fet nfet_01v8_lvt 0.83 0.5 2")


def test_fingers_must_split_on_grid():
    assert "fingers" in refused("slice::check_fet nfet_01v8_lvt 8.005 0.5 2")


def test_off_grid_sizes_refused():
    assert "grid" in refused("slice::check_fet nfet_01v8_lvt 0.423 0.5 1")
    assert "grid" in refused("slice::check_fet pfet_01v8 1 0.152 1")
    assert "grid" in refused("slice::check_mim 5.002 5")


def test_garbled_sizes_refused():
    assert "number" in refused("slice::check_fet nfet_01v8_lvt four 0.5 1")
    assert "number" in refused("slice::check_fet pfet_01v8 1 {} 1")
    assert "whole number" in refused("slice::check_fet nfet_01v8_lvt 4 0.5 two")
    assert "positive" in refused("slice::check_fet nfet_01v8_lvt -4 0.5 1")
    assert "unknown transistor" in refused("slice::check_fet nfet_99 4 0.5 1")
    assert "number" in refused("slice::check_mim ten 10")


# MIM limits
def test_mim_limits():
    accepted("slice::check_mim 2 2")
    assert "minimum" in refused("slice::check_mim 1.995 2")
    assert "minimum" in refused("slice::check_mim 2 1.995")
    accepted("slice::check_mim 30 30")
    assert "maximum" in refused("slice::check_mim 30.005 10")


# painted rectangles and slice widths
def test_rectangle_checks():
    assert "grid" in refused("slice::check_rect m1 0 0 1003 500")
    assert "empty" in refused("slice::check_rect m1 0 0 0 500")
    assert "whole number" in refused("slice::check_rect m1 0 0 1.5 500")


def test_slice_width_in_whole_sites():
    assert "site" in refused("slice::frame_outline 6450")


# sizing table against the schematics
ROLES = {
    "stscl_buf": {"pair": ["XMPA", "XMPB"], "stack": ["XMST"], "tail": ["XMTL"], "load": ["XMLA", "XMLB"]},
    "stscl_bias": {"pair": ["XMNP", "XMPP"], "stack": ["XMNS", "XMPS"], "tail": ["XMNT", "XMPT"],
                   "load": ["XMPL"], "amp_p": ["XANA", "XANB", "XAPA", "XAPB"],
                   "amp_n": ["XANC", "XAND", "XAPC", "XAPD"],
                   "cap_cc": ["XCC"], "cap_ct": ["XCT"], "cap_cp": ["XCP"]},
}


def schematic_sizes(cell):
    found = {}
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            found[words[0]] = (model.removeprefix("sky130_fd_pr__"), float(values["W"]), float(values["L"]))
    return found


@pytest.mark.parametrize("cell", sorted(ROLES))
def test_sizes_match_schematic(cell):
    wanted = schematic_sizes(cell)
    named = {device for devices in ROLES[cell].values() for device in devices}
    assert named == set(wanted)
    table = tcl(f"dict for {{role entry}} [dict get $slice::sizes {cell}] {{ puts \"$role [slice::size {cell} $role]\" }}")
    for line in table.splitlines():
        role, *pairs = line.split()
        entry = dict(zip(pairs[::2], pairs[1::2]))
        for device in ROLES[cell][role]:
            model, width, length = wanted[device]
            if "type" in entry:
                assert entry["type"] == model, device
            else:
                assert model.startswith("cap_mim"), device
            assert int(entry["w"]) == round(width * 1000), device
            assert int(entry["l"]) == round(length * 1000), device


# the shared strip of pair, stack and tail
def test_strip_size_of_each_cell():
    for cell in ("stscl_buf", "stscl_bias"):
        size = dict(zip(*[iter(accepted(f"slice::strip_size {cell}").split())] * 2))
        table = {role: dict(zip(*[iter(accepted(f"slice::size {cell} {role}").split())] * 2))
                 for role in ("pair", "stack", "tail")}
        assert size["type"] == table["pair"]["type"] == "nfet_01v8_lvt"
        assert size["finger"] == table["pair"]["w"]
        assert size["l"] == table["pair"]["l"]
        assert int(size["stack_sides"]) * 2 == int(table["stack"]["nf"])
        assert int(size["tail_sides"]) * 2 == int(table["tail"]["nf"])


@pytest.mark.parametrize("change", ["stack l 0.65", "tail w 6", "pair nf 2"])
def test_strip_size_refuses_unequal_fingers(change):
    role, key, value = change.split()
    message = refused(f"dict set slice::sizes stscl_buf {role} {key} {value}; "
                      f"slice::strip_size stscl_buf")
    assert message.startswith("the strip of stscl_buf")


# an even count a side would end a side on the wrong net
@pytest.mark.parametrize("role, w, nf", [("stack", 16, 4), ("tail", 32, 8)])
def test_strip_size_refuses_even_fingers_a_side(role, w, nf):
    message = refused(f"dict set slice::sizes stscl_buf {role} w {w}; "
                      f"dict set slice::sizes stscl_buf {role} nf {nf}; slice::strip_size stscl_buf")
    assert "odd number of " + role in message


def test_strip_size_takes_three_fingers_a_side():
    size = accepted("dict set slice::sizes stscl_buf stack w 24; dict set slice::sizes stscl_buf stack nf 6; "
                    "dict set slice::sizes stscl_buf tail w 24; dict set slice::sizes stscl_buf tail nf 6; "
                    "slice::strip_size stscl_buf").split()
    assert size[-4:] == ["stack_sides", "3", "tail_sides", "3"]


# the net of every column and gate of a strip
def test_one_finger_a_side_is_the_drawn_strip():
    items, centre = accepted("slice::mirrored {Y_N A} [slice::strip_side NS NT 1 1]").rsplit(" ", 1)
    assert items.strip("{}").split() == "Y_N A NS VDD NT VN VSS VN NT VDD NS".split()
    assert int(centre) == 6


def test_three_fingers_a_side_alternate():
    items = accepted("slice::strip_side NS NT 3 3").split()
    assert items == "NS VDD NT VDD NS VDD NT VN VSS VN NT VN VSS".split()
    joined, centre = accepted("slice::mirrored {TOP VDD} [slice::strip_side N1 N2 3 1]").rsplit(" ", 1)
    joined = joined.strip("{}").split()
    assert joined[:2] == ["TOP", "VDD"] and joined[int(centre)] == "VSS"
    assert joined[2:int(centre) + 1] == joined[int(centre):][::-1]


@pytest.mark.parametrize("counts", ["2 1", "1 2", "0 1"])
def test_strip_side_refuses_even_counts(counts):
    assert "odd" in refused(f"slice::strip_side NS NT {counts}")


def test_strip_where_finds_columns_and_gates():
    items = "Y_N A NS VDD NT VN VSS VN NT VDD NS A_N Y"
    assert accepted(f"slice::strip_where {{{items}}} NT 0").split() == ["4", "8"]
    assert accepted(f"slice::strip_where {{{items}}} VN 1").split() == ["5", "7"]
    assert accepted(f"slice::strip_where {{{items}}} VN 0") == ""
