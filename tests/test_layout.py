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
        f"source {{{LAYOUT / 'stscl_bias.tcl'}}}",
        f"source {{{LAYOUT / 'stscl_latch.tcl'}}}",
        f"source {{{LAYOUT / 'stscl_div2.tcl'}}}",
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


# MIM pieces of either model, just either side of the generator's limits
@pytest.mark.parametrize("model", ["cap_mim_m3_1", "cap_mim_m3_2"])
def test_mim_piece_limits(model):
    assert accepted(f"slice::check_mim_piece {model} 2 30").split() == ["model", model, "w", "2000", "l", "30000"]
    assert "minimum" in refused(f"slice::check_mim_piece {model} 1.995 12")
    assert "minimum" in refused(f"slice::check_mim_piece {model} 12 1.995")
    assert "maximum" in refused(f"slice::check_mim_piece {model} 30.005 12")
    assert "maximum" in refused(f"slice::check_mim_piece {model} 12 30.005")


def test_mim_piece_refuses_unknown_model_and_garbled_sizes():
    assert "unknown MIM model" in refused("slice::check_mim_piece cap_mim_m9_9 10 10")
    assert "number" in refused("slice::check_mim_piece cap_mim_m3_2 ten 10")
    assert "grid" in refused("slice::check_mim_piece cap_mim_m3_2 10.002 10")


def test_size_entry_needs_a_type_or_a_model():
    message = refused("dict set slice::sizes stscl_bias cap_cp {w 2.035 l 12.3}; slice::size stscl_bias cap_cp")
    assert "names no transistor type or MIM model" in message


# a capture of painted rectangles, in place of Magic's box and paint
CAPTURE = "set ::painted {}; proc slice::rect {layer x1 y1 x2 y2} { lappend ::painted [list $layer $x1 $y1 $x2 $y2] }; "


def painted(call):
    rows = accepted(CAPTURE + f"{call}; set ::painted").strip("{}").split("} {")
    return [(row.split()[0], *map(int, row.split()[1:])) for row in rows if row]


def overlap(a, b):
    return a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]


def test_stacked_contacts_never_cross_and_keep_their_enclosures():
    x0, y0, x1, y1 = 1000, 600, 24495, 12900
    shapes = painted(f"slice::mim_stack_contacts {x0} {y0} {x1} {y1} 450")
    upper = [shape for shape in shapes if shape[0] == "mim2cc"]
    lower = [shape for shape in shapes if shape[0] == "mimcc"]
    assert len(upper) > 20 and len(lower) > 100
    assert not any(overlap(a, b) for a in upper for b in lower)
    for layer, a1, b1, a2, b2 in upper:
        assert a2 - a1 == b2 - b1 == 1180
        assert min(a1 - x0, b1 - y0, x1 - a2, y1 - b2) >= 450
    for layer, a1, b1, a2, b2 in lower:
        assert a2 - a1 == b2 - b1 == 320
        assert min(a1 - x0, b1 - y0, x1 - a2, y1 - b2) >= 80


def test_stacked_contacts_refuse_a_short_inset_or_a_small_rectangle():
    assert "inset" in refused("slice::mim_stack_contacts 0 0 20000 12000 445")
    assert "no room" in refused("slice::mim_stack_contacts 0 0 2075 12000 450")


# fingers of one device in a strip, counted against its size
def test_strip_fingers_of_each_bias_strip():
    items = "VREF IBIAS IBIAS VREF KM VREF KD VREF KM VREF IBIAS"
    accepted(f"slice::strip_fingers stscl_bias {{precharge IBIAS IBIAS VREF}} {{{items}}}")
    accepted(f"slice::strip_fingers stscl_bias {{start_feed VREF IBIAS KM}} {{{items}}}")
    accepted(f"slice::strip_fingers stscl_bias {{start_feed VREF KM KD}} {{{items}}}")
    items = "KD KD VSS KD PB KD VSS KD PB KD VSS"
    accepted(f"slice::strip_fingers stscl_bias {{start_diode KD KD VSS}} {{{items}}}")
    accepted(f"slice::strip_fingers stscl_bias {{start_sink KD PB VSS}} {{{items}}}")


def test_strip_fingers_refuses_a_start_sink_finger_short():
    message = refused("slice::strip_fingers stscl_bias {start_sink KD PB VSS} {KD KD VSS KD PB KD VSS KD PB}")
    assert "holds 3 fingers of start_sink" in message


def test_start_mirror_strip_needs_one_finger_size():
    devices = "{start_diode KD KD VSS} {start_sink KD PB VSS}"
    items = "KD KD VSS KD PB KD VSS KD PB KD VSS"
    assert painted(f"slice::role_strip stscl_bias {{{devices}}} 0 0 {{{items}}}")
    message = refused("dict set slice::sizes stscl_bias start_sink {type nfet_01v8_lvt w 4 l 1 nf 2}; "
                      f"slice::role_strip stscl_bias {{{devices}}} 0 0 {{KD KD VSS KD PB KD VSS}}")
    assert message == "start_sink does not share the finger of start_diode in one strip"


# the VN output mirror: XANP and seven XANQ fingers below, seven above
MIRROR = "{vn_mirror P2 P2 VDD} {vn_source P2 VN VDD}"
MIRROR_LOW = "P2 P2 VDD" + " P2 VN P2 VDD" * 3 + " P2 VN"
MIRROR_HIGH = MIRROR_LOW.split(" ", 2)[2]


def mirror_rows(low=MIRROR_LOW, high=MIRROR_HIGH, offset=1):
    return f"slice::role_rows stscl_bias {{{MIRROR}}} 0 0 {{{{0 {{{low}}}}} {{{offset} {{{high}}}}}}}"


def test_mirror_rows_hold_every_finger_of_one_size():
    shapes = painted(mirror_rows())
    gates = sorted(shape for shape in shapes if shape[0] == "pfetlvt")
    assert len(gates) == 15
    assert {(x2 - x1, y2 - y1) for _, x1, y1, x2, y2 in gates} == {(1000, 500)}
    lower = [gate for gate in gates if gate[2] == 0]
    upper = [gate for gate in gates if gate[2] > 0]
    assert len(lower) == 8 and len(upper) == 7
    assert {gate[2] for gate in upper} == {500 + 270}
    assert {gate[1] for gate in upper} == {gate[1] for gate in lower[1:]}


def test_mirror_rows_join_gates_in_poly_and_like_columns_in_li():
    shapes = painted(mirror_rows())
    poly = [shape for shape in shapes if shape[0] == "poly" and shape[2] == 500 and shape[4] == 770]
    li = [shape for shape in shapes if shape[0] == "li" and shape[2] < 500 and shape[4] > 770]
    assert len(poly) == 7 and len(li) == 8
    # the XANP drain column has no column above it, so nothing joins it
    first_column = min(shape[1] for shape in shapes if shape[0] == "li")
    assert all(shape[1] > first_column for shape in li)


@pytest.mark.parametrize("high, count", [(MIRROR_HIGH.rsplit(" ", 2)[0], 13),
                                         (MIRROR_HIGH + " P2 VDD", 15)])
def test_mirror_rows_refuse_a_finger_short_or_over(high, count):
    assert f"the rows hold {count} fingers of vn_source" in refused(mirror_rows(high=high))


# a finger one grid step wider, or narrower, than XANP's
@pytest.mark.parametrize("role, entry", [("vn_source", "w 7.07 l 1 nf 14"), ("vn_mirror", "w 0.495 l 1 nf 1")])
def test_mirror_rows_refuse_unequal_fingers(role, entry):
    message = refused(f"dict set slice::sizes stscl_bias {role} {{type pfet_01v8_lvt {entry}}}; " + mirror_rows())
    assert message == "vn_source does not share the finger of vn_mirror in one array"


def test_mirror_rows_refuse_other_gates_above():
    size = "dict set slice::sizes stscl_bias vn_source {type pfet_01v8_lvt w 6.5 l 1 nf 13}; "
    message = refused(CAPTURE + size + mirror_rows(high="VDD VN VN P2 VDD P2 VN P2 VDD P2 VN P2 VDD P2 VN"))
    assert message == "gate VN of an upper row stands over gate P2"


@pytest.mark.parametrize("offset", ["one", "-1", "1.5"])
def test_mirror_rows_refuse_a_garbled_offset(offset):
    assert "whole number of gates" in refused(mirror_rows(offset=offset))


@pytest.mark.parametrize("items", ["TN VREF ON", "TN VREF ON VREF TN VREF ON"])
def test_strip_fingers_refuses_a_finger_short_or_over(items):
    assert "fingers of amp_input" in refused(f"slice::strip_fingers stscl_bias {{amp_input VREF ON TN}} {{{items}}}")


def test_strip_fingers_refuses_an_unknown_role():
    assert "no size of amp_output" in refused("slice::strip_fingers stscl_bias {amp_output VREF ON TN} {TN VREF ON}")


# the VDD well's top follows the highest PMOS strip
@pytest.mark.parametrize("tops", ["10310 10315", "10315 10310"])
def test_highest_top_takes_the_greater_in_either_order(tops):
    strips = " ".join(f"{{top {top} bottom 6310}}" for top in tops.split())
    assert accepted(f"slice::highest_top {{{strips}}}") == "10315"


@pytest.mark.parametrize("strips", ["", "{bottom 6310}", "{top 10.31}", "{top tall}"])
def test_highest_top_refuses_no_or_garbled_strips(strips):
    message = refused(f"slice::highest_top {{{strips}}}")
    assert message.startswith(("no strips to take", "a strip has no top edge"))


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
                   "load": ["XMPL"], "copy_stack": ["XMBS"], "copy_tail": ["XMBT"], "vn_diode": ["XANL"],
                   "reference": ["XMBD", "XANT", "XAPT"], "amp_input": ["XANI", "XANR", "XAPI", "XAPR"],
                   "amp_mirror": ["XAND", "XANM", "XAPD", "XAPM"], "zero": ["XANZ"], "vn_sink": ["XANO"],
                   "vn_mirror": ["XANP"], "vn_source": ["XANQ"], "vp_source": ["XAPS"], "vp_sink": ["XAPO"],
                   "precharge": ["XSUP"], "start_feed": ["XSUN", "XSUM"], "start_diode": ["XSUD"],
                   "start_sink": ["XSUK"],
                   "cap_cn": ["XCN1", "XCN2"], "cap_cn_upper": ["XCN3", "XCN4"], "cap_ct": ["XCT1"],
                   "cap_ct_upper": ["XCT2"], "cap_cm": ["XCM1"], "cap_cm_upper": ["XCM2"], "cap_cp": ["XCP"]},
    "stscl_latch": {"pair": ["XMDA", "XMDB"], "hold": ["XMHA", "XMHB"], "track_clock": ["XMCA"],
                    "hold_clock": ["XMCB"], "tail": ["XMTL"], "load": ["XMLA", "XMLB"]},
    "stscl_div2": {"pair": ["XMDA", "XMDB"], "hold": ["XMHA", "XMHB"], "track_clock": ["XMCA"],
                   "hold_clock": ["XMCB"], "tail": ["XMTL"], "load": ["XMLA", "XMLB"]},
}

# the cell whose devices a cell's sizes describe, where it is not the cell's own
SUBCIRCUITS = {"stscl_div2": "stscl_latch"}


# devices of the cell's subcircuit (or of the cell named in SUBCIRCUITS)
def schematic_sizes(cell):
    wanted = SUBCIRCUITS.get(cell, cell)
    found, inside = {}, None
    for line in (ROOT / "cells" / f"{wanted}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = words[1]
        elif words and words[0].upper() == ".ENDS":
            inside = None
        elif words and words[0].startswith("X") and inside == wanted:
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
            assert entry.get("type", entry.get("model")) == model, device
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


# ---- latch strips and loads -------------------------------------------------

# one finger size for both strips of a latch, and the fingers and groups of each cell
@pytest.mark.parametrize("cell, load_nf", [("stscl_latch", "1"), ("stscl_div2", "1")])
def test_latch_size_of_each_cell(cell, load_nf):
    size = accepted(f"slice::latch_size {cell}").split()
    plan = dict(zip(size[:12:2], size[1:12:2]))
    assert plan == {"type": "nfet_01v8_lvt", "finger": "4000", "l": "600",
                    "track_fingers": "1", "hold_fingers": "2", "tail_groups": "3"}
    assert accepted(f"dict get [slice::latch_size {cell}] load nf") == load_nf


@pytest.mark.parametrize("change", ["hold l 0.65", "track_clock w 4.02", "hold_clock w 8.02",
                                    "tail type nfet_01v8", "pair w 4.005"])
def test_latch_size_refuses_unequal_fingers(change):
    role, key, value = change.split()
    message = refused(f"dict set slice::sizes stscl_latch {role} {key} {value}; slice::latch_size stscl_latch")
    assert message == "the strips of stscl_latch need one finger size for pair, hold, clocks and tail"


# an odd tail count is one finger past a whole group
def test_latch_size_refuses_an_odd_tail_group():
    message = refused("dict set slice::sizes stscl_latch tail w 28; dict set slice::sizes stscl_latch tail nf 7; "
                      "slice::latch_size stscl_latch")
    assert message == "the clock strip of stscl_latch holds tail fingers in groups of two, not 7 in all"


# clock devices take any count of fingers, odd ones with a lone finger at an end
@pytest.mark.parametrize("track, hold", [("1", "2"), ("2", "1"), ("3", "4")])
def test_latch_size_takes_any_clock_count(track, hold):
    plan = accepted(f"dict set slice::sizes stscl_latch track_clock {{type nfet_01v8_lvt w {4 * int(track)} l 0.6 nf {track}}}; "
                    f"dict set slice::sizes stscl_latch hold_clock {{type nfet_01v8_lvt w {4 * int(hold)} l 0.6 nf {hold}}}; "
                    "slice::latch_size stscl_latch").split()
    assert dict(zip(plan[:12:2], plan[1:12:2]))["track_fingers"] == track
    assert dict(zip(plan[:12:2], plan[1:12:2]))["hold_fingers"] == hold


def test_latch_size_refuses_a_second_hold_finger():
    message = refused("dict set slice::sizes stscl_latch hold w 8; dict set slice::sizes stscl_latch hold nf 2; "
                      "slice::latch_size stscl_latch")
    assert message == "the pair strip of stscl_latch holds one finger of each hold device, not 2"


def test_latch_size_takes_two_load_fingers_not_three():
    accepted("dict set slice::sizes stscl_latch load w 10; dict set slice::sizes stscl_latch load nf 2; "
             "slice::latch_size stscl_latch")
    message = refused("dict set slice::sizes stscl_latch load w 15; dict set slice::sizes stscl_latch load nf 3; "
                      "slice::latch_size stscl_latch")
    assert message == "a load of stscl_latch is one finger or two that share a drain, not 3"


@pytest.mark.parametrize("entry, message", [
    ("{type nfet_01v8_lvt w four l 0.6 nf 6}", "nfet_01v8_lvt W must be a number, not 'four'"),
    ("{w 8 l 0.6 nf 2}", "the hold_clock entry of stscl_latch names no transistor type or MIM model"),
])
def test_latch_size_refuses_a_garbled_entry(entry, message):
    assert refused(f"dict set slice::sizes stscl_latch hold_clock {entry}; slice::latch_size stscl_latch") == message


def test_latch_size_refuses_a_missing_entry():
    message = refused("dict unset slice::sizes stscl_latch track_clock; slice::latch_size stscl_latch")
    assert message == "no size of track_clock in stscl_latch"


# every device ends on its own columns, every group on an NT column
def test_clock_strip_holds_each_finger():
    items = accepted("slice::latch_clock_items 1 1 2").split()
    assert items == "NS CLK NT VN VSS VN NT CLK_N NH CLK_N NT".split()
    items = accepted("slice::latch_clock_items 2 1 1").split()
    assert items == "NT CLK NS CLK NT VN VSS VN NT CLK_N NH".split()
    items = accepted("slice::latch_clock_items 3 6 5").split()
    assert len(items) == 1 + 2 * (3 + 12 + 5)
    gates = items[1::2]
    assert (gates.count("CLK"), gates.count("CLK_N"), gates.count("VN")) == (3, 5, 12)
    for k in range(1, len(items), 2):
        ends = {items[k - 1], items[k + 1]}
        assert ends == {"CLK": {"NS", "NT"}, "CLK_N": {"NH", "NT"}, "VN": {"NT", "VSS"}}[items[k]]


@pytest.mark.parametrize("counts", ["0 3 2", "1 0 2", "1 3 0", "one 3 2", "1 1.5 2"])
def test_clock_strip_refuses_no_or_garbled_counts(counts):
    assert "whole number of at least one finger or group" in refused(f"slice::latch_clock_items {counts}")


# the strips hold every finger of each drive's sizes, mirrored or not
@pytest.mark.parametrize("cell, nmos, pmos, mirror", [("stscl_latch", 13, 2, 0), ("stscl_div2", 13, 2, 0),
                                                      ("stscl_div2", 13, 2, 1)])
def test_latch_body_paints_every_finger(cell, nmos, pmos, mirror):
    shapes = painted(f"slice::latch_body {cell} [slice::latch_x0 {cell} 640 500 {mirror}] {mirror}")
    assert sum(1 for shape in shapes if shape[0] == "nfetlvt") == nmos
    assert sum(1 for shape in shapes if shape[0] == "pfet") == pmos
    wells = sorted(shape for shape in shapes if shape[0] == "nwell")
    assert len(wells) == 2
    assert wells[1][1] - wells[0][3] >= 1270


# a mirrored body is the plain one reflected about the body's centre line
def test_mirrored_body_reflects_the_plain_one():
    x0 = 10000
    plain = painted(f"slice::latch_body stscl_div2 {x0}")
    mirrored = painted(f"slice::latch_body stscl_div2 {x0} 1")
    ends = [shape[3] for shape in plain if shape[0] == "ndiff"]
    axis = x0 + max(ends)
    for layer in ("ndiff", "nfetlvt", "pdiff", "pfet", "nwell", "nsd"):
        reflected = sorted((layer, axis - x2, y1, axis - x1, y2) for name, x1, y1, x2, y2 in plain if name == layer)
        assert sorted(shape for shape in mirrored if shape[0] == layer) == reflected, layer


# the wells that latch_wells reckons are those that the body paints
@pytest.mark.parametrize("mirror", [0, 1])
def test_latch_wells_are_the_painted_wells(mirror):
    x0 = 10000
    result = accepted(CAPTURE + f"dict get [slice::latch_body stscl_div2 {x0} {mirror}] wells")
    shapes = painted(f"slice::latch_body stscl_div2 {x0} {mirror}")
    wells = [(x1, x2) for name, x1, y1, x2, y2 in shapes if name == "nwell"]
    returned = [tuple(map(int, pair.split())) for pair in result.strip("{}").split("} {")]
    reckoned = [tuple(int(value) + x0 for value in pair.split())
                for pair in accepted(f"slice::latch_wells stscl_div2 {mirror}").strip("{}").split("} {")]
    assert returned == reckoned
    assert sorted(wells) == sorted(reckoned)


@pytest.mark.parametrize("mirror", ["2", "-1", "yes", "{}"])
def test_latch_body_refuses_a_garbled_mirror(mirror):
    assert "mirrored (1) or not (0)" in refused(f"slice::latch_body stscl_div2 10000 {mirror}")
    assert "mirrored (1) or not (0)" in refused(f"slice::latch_wells stscl_div2 {mirror}")


# a tail count one finger short of whole groups stops the body before it paints
def test_latch_body_refuses_a_tail_finger_short():
    message = refused("dict set slice::sizes stscl_div2 tail w 20; dict set slice::sizes stscl_div2 tail nf 5; "
                      "slice::latch_body stscl_div2 2070")
    assert "groups of two" in message


# both load wells keep the margin asked for from the left edge, and no more
@pytest.mark.parametrize("cell, margin, mirror", [("stscl_latch", 640, 0), ("stscl_div2", 1460, 0),
                                                  ("stscl_div2", 18000, 1)])
def test_latch_x0_keeps_the_well_margin(cell, margin, mirror):
    x0 = int(accepted(f"slice::latch_x0 {cell} {margin} 500 {mirror}"))
    shapes = painted(f"slice::latch_body {cell} {x0} {mirror}")
    assert min(shape[1] for shape in shapes if shape[0] == "nwell") == margin
    shapes = painted(f"slice::latch_body {cell} {x0 - 5} {mirror}")
    assert min(shape[1] for shape in shapes if shape[0] == "nwell") == margin - 5


# a load of two 5 um fingers, as a cell of drive 2 would draw it
TWO_FINGERS = "[dict merge {type pfet_01v8} [slice::check_fet pfet_01v8 10 0.15 2]]"


def test_two_finger_load_shares_a_drain_and_a_well():
    size = TWO_FINGERS
    shapes = painted(f"slice::load_pfet {size} 5000 centre")
    gates = [shape for shape in shapes if shape[0] == "pfet"]
    assert [(x2 - x1, y2 - y1) for _, x1, y1, x2, y2 in gates] == [(150, 5000), (150, 5000)]
    assert sum(1 for shape in shapes if shape[0] == "nwell") == 1
    assert sum(1 for shape in shapes if shape[0] == "nsd") == 1
    # one gate contact, on the VP track over the drain
    contacts = [shape for shape in shapes if shape[0] == "pc"]
    assert len(contacts) == 1 and (contacts[0][2] + contacts[0][4]) // 2 == 12280
    drain = accepted(CAPTURE + f"dict get [slice::load_pfet {size} 5000 centre] x")
    assert (contacts[0][1] + contacts[0][3]) // 2 == int(drain) == 5575


@pytest.mark.parametrize("call", [f"{TWO_FINGERS} 5000 left",
                                  "[slice::size stscl_latch load] 5000 centre",
                                  f"[dict replace {TWO_FINGERS} nf 3] 5000 centre",
                                  "[slice::size stscl_latch load] 5000 middle"])
def test_load_refuses_a_side_that_does_not_fit_its_fingers(call):
    assert refused(f"slice::load_pfet {call}").startswith("a load is one finger with its drain left or right")


def test_load_reach_of_each_side():
    assert accepted("slice::load_reach [slice::size stscl_latch load] left") == "325 755"
    assert accepted("slice::load_reach [slice::size stscl_latch load] right") == "755 325"
    assert accepted(f"slice::load_reach {TWO_FINGERS} centre") == "755 755"
    assert "no load side" in refused(f"slice::load_reach {TWO_FINGERS} up")


def test_join_columns_needs_two():
    assert len(painted("slice::join_columns {1000 3000} 1490")) == 5
    assert "two columns or more, not 1" in refused("slice::join_columns {1000} 1490")


def test_top_pin_sits_on_a_site_centre_line():
    assert accepted(CAPTURE + "slice::top_pin 7590") == "12560"
    assert "off the centre lines" in refused(CAPTURE + "slice::top_pin 7595")
    assert accepted("slice::centre_line {5485 9885}") == "7590"
    assert "no site centre line" in refused("slice::centre_line {5485 5500}")
    assert accepted("slice::nearest_line {5485 5500}") == "5290"


# each clock pin of stscl_latch stands on a site centre line, over li that
# its riser lands on, the lone CLK gate's row among them
def test_latch_clock_riser_reaches_its_gate():
    rows = accepted(STUBS + "slice::stscl_latch; set slice::shapes").strip("{}").split("} {")
    shapes = [(row.split()[0], *map(int, row.split()[1:])) for row in rows]
    pins = [shape for shape in shapes if shape[0] == "m2" and shape[4] == 13600 and shape[3] - shape[1] == 280]
    assert len(pins) == 2
    for _, x1, y1, x2, y2 in pins:
        assert ((x1 + x2) // 2 - 230) % 460 == 0
        lis = [shape for shape in shapes if shape[0] == "li" and shape[1] <= (x1 + x2) // 2 <= shape[3]
               and shape[2] < 11000]
        assert lis


# ---- divider nets and lanes ---------------------------------------------------

def test_lane_heights_of_the_table():
    heights = accepted("slice::lane_heights $slice::div2_lanes").split()
    assert dict(zip(heights[::2], map(int, heights[1::2]))) == {
        "M": 5775, "Q_N": 6335, "M_N": 6895, "Q": 7735, "CLK": 10500, "CLK_N": 11600}


# the lowest and highest centres, and the least pitch, just either side
def test_lane_heights_keep_the_tracks_and_the_pitch():
    assert accepted("slice::lane_heights {{A 3.93} {B 11.86}}") == "A 3930 B 11860"
    assert "within met2.2 of the chain high track" in refused("slice::lane_heights {{A 3.925}}")
    assert "within met2.2 of the VP track" in refused("slice::lane_heights {{A 11.865}}")
    assert accepted("slice::lane_heights {{A 6} {B 6.42}}") == "A 6000 B 6420"
    assert "less than 0.42 um above the lane below it" in refused("slice::lane_heights {{A 6} {B 6.415}}")
    assert "less than 0.42 um above the lane below it" in refused("slice::lane_heights {{A 7} {B 6}}")


@pytest.mark.parametrize("table, message", [
    ("{}", "the divider has no lanes"),
    ("{{A}}", "a lane is {net height}"),
    ("{{A 6 um}}", "a lane is {net height}"),
    ("{{A six}}", "must be a number"),
    ("{{A -6}}", "must be positive"),
    ("{{A 6.002}}", "grid"),
    ("{{A 6} {A 7}}", "a net has two lanes: A"),
])
def test_lane_heights_refuse_a_garbled_table(table, message):
    assert message in refused(f"slice::lane_heights {table}")


def div2_nets(latches=None, lanes=None, ports=None):
    latches = latches or "$slice::div2_latches"
    lanes = lanes or "[dict keys [slice::lane_heights $slice::div2_lanes]]"
    ports = ports or "$slice::div2_ports"
    return f"slice::div2_nets {latches} {lanes} {ports}"


def test_div2_nets_follow_the_schematic():
    rows = accepted(div2_nets()).strip("{}").split("} {")
    assert "master D Q_N" in rows and "master D_N Q" in rows
    assert "master CLK CLK_N" in rows and "master CLK_N CLK" in rows
    assert "master Q M" in rows and "slave D M" in rows and "slave Q_N Q_N" in rows
    assert len(rows) == 12


# the two planted faults: each an exchange of two names in the master's entry
@pytest.mark.parametrize("master", ["{master {Q_N Q} {CLK CLK_N} {M M_N}}", "{master {Q Q_N} {CLK_N CLK} {M M_N}}"])
def test_div2_nets_take_each_fault(master):
    table = f"{{{master} {{slave {{M M_N}} {{CLK CLK_N}} {{Q Q_N}}}}}}"
    assert len(accepted(div2_nets(latches=table)).split("} {")) == 12


SLAVE = "{slave {M M_N} {CLK CLK_N} {Q Q_N}}"


@pytest.mark.parametrize("table, message", [
    ("{{master {Q_N Q} {CLK_N CLK}}}", "a latch entry is"),
    ("{{master {Q_N Q} {CLK_N CLK} {M M_N}} {master {M M_N} {CLK CLK_N} {Q Q_N}}}", "two latches are named master"),
    ("{{master {Q_N Q} {CLK CLK} {M M_N}} {slave {M M_N} {CLK CLK_N} {Q Q_N}}}", "two different nets"),
    ("{{master {Q_N Q} {CLK_N CLK} {M M_X}} {slave {M M_N} {CLK CLK_N} {Q Q_N}}}", "net M_X of latch master has no lane"),
    ("{{master {Q_N Q} {CLK_N CLK} {M M_N}} {slave {M M_N} {CLK CLK_N} {Q}}}", "two different nets"),
    ("{}", "the divider has no latches"),
    (f"{{{SLAVE}}}", "the divider faces two latch bodies, not 1"),
    (f"{{{{master {{Q_N Q}} {{CLK_N CLK}} {{M M_N}}}} {SLAVE} {{third {{M M_N}} {{CLK CLK_N}} {{Q Q_N}}}}}}",
     "the divider faces two latch bodies, not 3"),
])
def test_div2_nets_refuse_a_garbled_table(table, message):
    assert message in refused(div2_nets(latches=table))


def test_div2_nets_refuse_a_lane_that_joins_one_point():
    assert "net X joins fewer than two points" in refused(div2_nets(lanes="{CLK CLK_N Q Q_N M M_N X}"))
    assert "a net has two lanes" in refused(div2_nets(lanes="{CLK CLK_N Q Q_N M M_N M}"))


PORTS = "{CLK_N chain_lo left lane} {Q chain_hi right lane} {Q_N chain_lo right column}"


@pytest.mark.parametrize("port", ["{CLK chain_mid left lane}", "{CLK chain_hi top lane}", "{CLK chain_hi left}",
                                  "{X chain_hi left lane}", "{CLK chain_hi left riser}",
                                  "{CLK chain_hi left lane 1}"])
def test_div2_nets_refuse_a_garbled_port(port):
    message = refused(div2_nets(ports=f"{{{port} {PORTS}}}"))
    assert "a port is {net chain_hi|chain_lo left|right lane|column}" in message


# a column piece runs from the right edge to the output column of its driver
@pytest.mark.parametrize("port", ["{CLK chain_hi left column}", "{CLK chain_hi right column}"])
def test_div2_nets_refuse_a_column_port_off_an_output(port):
    message = refused(div2_nets(ports=f"{{{port} {PORTS}}}"))
    assert "port CLK is a column piece, which needs the right edge and a net that a latch drives" in message


# two drops of different nets stand a pitch apart, drops of one net may meet
def test_drops_keep_their_pitch():
    assert accepted("slice::check_drops {A {{1000 5435 li}} B {{1415 5775 li}}}") == "415"
    message = refused("slice::check_drops {A {{1000 5435 li}} B {{1410 5775 li}}}")
    assert message == "drops of A and B stand 410 nm apart, under the 415 nm pitch"
    accepted("slice::check_drops {A {{1000 5435 li} {1100 5775 li}} B {{1515 5775 li}}}")


def test_lane_net_refuses_a_point_of_no_kind():
    assert "no drop from a point of kind 'm3'" in refused("slice::lane_net 6600 {{1000 5435 m3}}")


# drops rise to their lane, and a point at the lane's height takes no wire
def test_lane_net_drops_only_rise():
    assert "would fall to its lane" in refused(CAPTURE + "slice::lane_net 5775 {{1000 6335 li} {3000 5435 li}}")
    shapes = painted("slice::lane_net 5775 {{1000 5775 li} {3000 5435 li}}")
    wires = [shape for shape in shapes if shape[0] == "m1" and (shape[2], shape[4]) == (5435, 5775)]
    assert [(x1, x2) for _, x1, y1, x2, y2 in wires] == [(2885, 3115)]
    pads = [shape for shape in shapes if shape[0] == "m1" and shape[1] < 1000 < shape[3]]
    assert pads and max(y2 - y1 for _, x1, y1, x2, y2 in pads) <= 370
    lanes = [shape for shape in shapes if shape[0] == "m2" and shape[4] - shape[2] == 280]
    assert lanes == [("m2", 840, 5635, 3160, 5915)]


def test_nearest_gate_of_a_row():
    assert accepted("slice::nearest_gate {1000 1880 2760} 2500") == "2760"
    assert accepted("slice::nearest_gate {1000 1880 2760} -40") == "1000"
    assert "a clock row has no gates" in refused("slice::nearest_gate {} 2500")


# the plain body beside a mirrored one: its load well nwell.2a from the other
def test_facing_body_keeps_nwell_2a():
    shapes = painted("set master [slice::latch_body stscl_div2 1460 1]; "
                     "slice::latch_body stscl_div2 [slice::facing_x0 stscl_div2 $master]")
    wells = sorted((x1, x2) for name, x1, y1, x2, y2 in shapes if name == "nwell")
    gaps = [right[0] - left[1] for left, right in zip(wells, wells[1:])]
    assert min(gaps) == 1270


# ---- whole slices, with Magic's own commands stubbed --------------------------

STUBS = "foreach name {load box paint label port property} { proc ::$name args {} }; "
DIV2_WIDTH = 28980


def slice_run(cell, before=""):
    result = accepted(STUBS + before + f"set width [slice::{cell}]; "
                      "list $width [llength $slice::shapes] [dict keys [dict get $slice::made " + cell + " ports]]")
    width, count, ports = result.split(" ", 2)
    return int(width), int(count), ports.strip("{}").split()


@pytest.mark.parametrize("cell, width, ports", [
    ("stscl_latch", 13800, "D D_N CLK CLK_N Q Q_N VN VP VDD VSS"),
    ("stscl_div2", DIV2_WIDTH, "CLK CLK_N Q Q_N VN VP VDD VSS"),
])
def test_slice_width_and_ports(cell, width, ports):
    drawn, count, names = slice_run(cell)
    assert drawn == width and drawn % 460 == 0
    assert names == ports.split()


# each fault redraws only the wiring: the same shapes but for metal1 drops,
# metal2 lanes and the via1 cuts where drops meet lanes, and the frame check
# still passes
@pytest.mark.parametrize("master", ["{master {Q_N Q} {CLK CLK_N} {M M_N}}", "{master {Q Q_N} {CLK_N CLK} {M M_N}}"])
def test_div2_fault_changes_only_drops_and_lanes(master):
    def shapes(before=""):
        rows = accepted(STUBS + before + "slice::stscl_div2; set slice::shapes").strip("{}").split("} {")
        return sorted(rows)
    table = f"set slice::div2_latches {{{master} {{slave {{M M_N}} {{CLK CLK_N}} {{Q Q_N}}}}}}; "
    plain, fault = shapes(), shapes(table)
    assert plain != fault
    changed = set(plain) ^ set(fault)
    assert {row.split()[0] for row in changed} <= {"m1", "m2", "via1"}


def test_div2_refuses_a_lane_past_the_vp_track():
    message = refused(STUBS + "lset slice::div2_lanes end {CLK_N 11.865}; slice::stscl_div2")
    assert "within met2.2 of the VP track" in message


def test_div2_refuses_a_lane_below_a_point():
    message = refused(STUBS + "lset slice::div2_lanes 0 {M 5.6}; slice::stscl_div2")
    assert "would fall to its lane" in message


# metal2 of the divider at one lane's height, as {x1 x2}
def div2_metal2(y, before=""):
    rows = accepted(STUBS + before + "slice::stscl_div2; set slice::shapes").strip("{}").split("} {")
    shapes = [(row.split()[0], *map(int, row.split()[1:])) for row in rows]
    return sorted((x1, x2) for layer, x1, y1, x2, y2 in shapes if layer == "m2" and y1 == y - 140 and y2 == y + 140)


# The pair strips face each other, so the joins of M, M_N and the feedback
# are a few um long; Q runs on to the riser at the right edge, and Q_N
# leaves on its chain piece from the slave's output column.
def test_div2_joins_stay_between_the_pair_strips():
    for y in (5775, 6335, 6895):
        (x1, x2), = div2_metal2(y)
        assert x2 - x1 < 5000
    (x1, x2), = div2_metal2(7735)
    assert x2 - x1 < 18000 and x2 > DIV2_WIDTH - 1000
    pieces = div2_metal2(2810)
    assert pieces[-1][1] == DIV2_WIDTH and 18000 < pieces[-1][0] < 20000
