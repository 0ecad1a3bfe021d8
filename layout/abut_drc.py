#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  abut_drc.py    kit cells against an array's edges, or a row of copies, kit DRC deck
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT       = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
DECK      = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
ROW       = 2.72
SITE      = 0.46
SLICE     = 13.60
PREFIX    = "sky130_fd_sc_hd__"
TAP       = PREFIX + "tapvpwrvgnd_1"
FILL      = PREFIX + "fill_1"
INV       = PREFIX + "inv_1"

# the cell that touches the edge, row by row, then the rest of the row
SIDE_ROWS = [
    (INV,  [FILL, TAP]),
    (TAP,  [INV, FILL]),
    (FILL, [TAP, INV]),
    (INV,  [TAP, FILL]),
    (TAP,  [FILL, INV]),
]
TOP_ROW   = [TAP, INV, FILL, INV, TAP, FILL]


class AbutError(Exception):
    pass


# kit cell widths from the kit's LEF
def kit_sizes(lef_path, names):
    if not os.path.isfile(lef_path):
        raise AbutError(f"no kit LEF at {lef_path}")
    sizes, macro = {}, None
    with open(lef_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro in names and len(words) >= 4 and words[0] == "SIZE":
                sizes[macro] = (float(words[1]), float(words[3]))
    missing = sorted(set(names) - set(sizes))
    if missing:
        raise AbutError(f"kit LEF has no SIZE for {', '.join(missing)}")
    return sizes


# number of copies, a whole number of at least one
def copies_count(value):
    text = str(value).strip()
    if not text.isdigit() or int(text) < 1:
        raise AbutError(f"copies must be a whole number of at least 1, not '{value}'")
    return int(text)


# layout with copies of the array abutted in a row and kit cells around it
def compose(gds, cell_name, kit_gds, sizes, out_gds, copies=1):
    copies = copies_count(copies)
    layout = db.Layout()
    layout.dbu = 0.001
    for path in (gds, kit_gds):
        if not os.path.isfile(path):
            raise AbutError(f"no GDS at {path}")
        layout.read(path)
    array = layout.cell(cell_name)
    if array is None:
        raise AbutError(f"{gds} has no cell {cell_name}")
    box = array.dbbox()
    if abs(box.bottom) > 1e-3 or abs(box.top - SLICE) > 1e-3 or abs(box.left) > 1e-3:
        raise AbutError(f"{cell_name} spans {box}, not a slice row from the origin, {SLICE} um tall")
    sites = box.right / SITE
    if abs(sites - round(sites)) > 1e-6:
        raise AbutError(f"{cell_name} is {box.right:.3f} um wide, not a multiple of the {SITE} um site")
    top = layout.create_cell("abut_top")
    for copy in range(copies):
        top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(copy * box.right, 0))))
    width = copies * box.right

    def place(name, x, y, flipped):
        cell = layout.cell(name)
        if cell is None:
            raise AbutError(f"kit GDS has no cell {name}")
        if flipped:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + ROW))
        else:
            trans = db.DTrans(db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # rows against the left and right edges, alternating as a placer would
    for row, (edge, rest) in enumerate(SIDE_ROWS):
        y, flipped = row * ROW, row % 2 == 1
        x = 0.0
        for name in [edge] + rest:
            x -= sizes[name][0]
            place(name, x, y, flipped)
        x = width
        for name in [edge] + rest:
            place(name, x, y, flipped)
            x += sizes[name][0]

    # a flipped row on the top edge, sharing the VDD rail
    x = -sizes[TAP][0]
    while x < width + sizes[TAP][0]:
        for name in TOP_ROW:
            place(name, x, SLICE, True)
            x += sizes[name][0]
    layout.write(out_gds)
    return width


# kit deck
def run_deck(deck, gds, report, log):
    if not os.path.isfile(deck):
        raise AbutError(f"no DRC deck at {deck}")
    command = ["klayout", "-b", "-r", deck,
               "-rd", f"input={gds}", "-rd", "top_cell=abut_top",
               "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
               "-rd", "offgrid=1", "-rd", "thr=1"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise AbutError(f"the DRC deck exited {done.returncode}; see {log}")


def count_markers(report):
    if not os.path.isfile(report):
        raise AbutError(f"the DRC deck wrote no report {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AbutError(f"unreadable report {report}: {error}")
    if root.find("items") is None or root.find("categories") is None:
        raise AbutError(f"report {report} has no items or categories section")
    counts = {}
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "?").strip("'")
        counts[category] = counts.get(category, 0) + 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit cells against an array's edges")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--copies", default="1", help="copies of the cell abutted side by side (default 1)")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--kit-gds", default=os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds"))
    parser.add_argument("--kit-lef", default=os.path.join(KIT, "lef", "sky130_fd_sc_hd.lef"))
    args = parser.parse_args(argv)
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    composed = os.path.join(args.out, "abut_top.gds")
    report = os.path.join(args.out, "abut_top.lyrdb")
    try:
        copies = copies_count(args.copies)
        sizes = kit_sizes(args.kit_lef, {TAP, FILL, INV})
        width = compose(args.gds, args.cell, args.kit_gds, sizes, composed, copies)
        run_deck(args.deck, composed, report, os.path.join(args.out, "drc.log"))
        counts = count_markers(report)
    except AbutError as error:
        print(f"abut_drc: {error}", file=sys.stderr)
        return 1
    total = sum(counts.values())
    row = args.cell if copies == 1 else f"{copies} x {args.cell} abutted"
    print(f"abut_drc: {row} ({width:.2f} x {SLICE:.2f} um) with kit cells on the left, "
          f"right and top edges: {total} DRC markers")
    for category, count in sorted(counts.items()):
        print(f"  {category}: {count}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
