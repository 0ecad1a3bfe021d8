# ---------------------------------------------------------------------------
#  test_abut_drc.py    kit cells against an array, planted well distances
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import abut_drc  # noqa: E402

WIDTH = 29.90


# a bare slice row with rails and one floating n-well
def bare_row(path, well_left=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stscl_dly4")
    met1 = layout.layer(68, 20)
    cell.shapes(met1).insert(db.DBox(0, 0, WIDTH, 0.48))
    cell.shapes(met1).insert(db.DBox(0, 13.12, WIDTH, 13.60))
    if well_left is not None:
        nwell = layout.layer(64, 20)
        cell.shapes(nwell).insert(db.DBox(well_left, 1.0, well_left + 1.0, 12.0))
    layout.write(str(path))
    return str(path)


def run(tmp_path, gds, cell="stscl_dly4"):
    return abut_drc.main(["--gds", gds, "--cell", cell, "--out", str(tmp_path / "out")])


# well keep-out at the array edge
def test_well_at_keepout_is_clean(tmp_path):
    assert run(tmp_path, bare_row(tmp_path / "at.gds", well_left=1.46)) == 0


def test_well_just_inside_keepout_fails(tmp_path, capsys):
    assert run(tmp_path, bare_row(tmp_path / "past.gds", well_left=1.45)) == 1
    assert "nwell.2a" in capsys.readouterr().out


# missing and garbled inputs
def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path, str(tmp_path / "none.gds")) == 1
    assert "no GDS" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    assert run(tmp_path, bare_row(tmp_path / "row.gds"), cell="nocell") == 1
    assert "has no cell nocell" in capsys.readouterr().err


def test_off_site_width_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stscl_dly4")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 30.0, 13.6))
    layout.write(str(tmp_path / "wide.gds"))
    assert run(tmp_path, str(tmp_path / "wide.gds")) == 1
    assert "not a multiple" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "bad.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(abut_drc.AbutError, match="unreadable report"):
        abut_drc.count_markers(str(report))


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "short.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(abut_drc.AbutError, match="no items"):
        abut_drc.count_markers(str(report))


def test_missing_report_fails(tmp_path):
    with pytest.raises(abut_drc.AbutError, match="no report"):
        abut_drc.count_markers(str(tmp_path / "none.lyrdb"))


def test_missing_deck_fails(tmp_path, capsys):
    gds = bare_row(tmp_path / "row.gds")
    code = abut_drc.main(["--gds", gds, "--cell", "stscl_dly4", "--out", str(tmp_path / "out"),
                          "--deck", str(tmp_path / "nodeck.drc")])
    assert code == 1
    assert "no DRC deck" in capsys.readouterr().err


# copies of the cell abutted side by side
@pytest.mark.parametrize("copies", ["0", "two", "-1", "1.5", ""])
def test_no_or_garbled_copies_fail(tmp_path, capsys, copies):
    gds = bare_row(tmp_path / "row.gds")
    code = abut_drc.main(["--gds", gds, "--cell", "stscl_dly4", "--out", str(tmp_path / "out"),
                          "--copies", copies])
    assert code == 1
    assert f"copies must be a whole number of at least 1, not '{copies}'" in capsys.readouterr().err


def test_compose_refuses_no_copies(tmp_path):
    with pytest.raises(abut_drc.AbutError, match="at least 1, not '0'"):
        abut_drc.compose(bare_row(tmp_path / "row.gds"), "stscl_dly4", "unused.gds", {},
                         str(tmp_path / "out.gds"), copies=0)


def kit_paths():
    gds = os.path.join(abut_drc.KIT, "gds", "sky130_fd_sc_hd.gds")
    lef = os.path.join(abut_drc.KIT, "lef", "sky130_fd_sc_hd.lef")
    return gds, abut_drc.kit_sizes(lef, {abut_drc.TAP, abut_drc.FILL, abut_drc.INV})


def test_two_copies_give_twice_the_width(tmp_path):
    kit_gds, sizes = kit_paths()
    gds = bare_row(tmp_path / "row.gds")
    out = str(tmp_path / "two.gds")
    assert abut_drc.compose(gds, "stscl_dly4", kit_gds, sizes, out, copies=2) == pytest.approx(2 * WIDTH)
    layout = db.Layout()
    layout.read(out)
    top = layout.cell("abut_top")
    placed = sorted(inst.dcplx_trans.disp.x for inst in top.each_inst() if inst.cell.name == "stscl_dly4")
    assert placed == pytest.approx([0.0, WIDTH])
    # the right rows of kit cells start at the second copy's right edge
    right = min(inst.dcplx_trans.disp.x for inst in top.each_inst()
                if inst.cell.name != "stscl_dly4" and inst.dcplx_trans.disp.x > 0 and inst.dcplx_trans.disp.y < 13.6)
    assert right == pytest.approx(2 * WIDTH)


def test_one_copy_is_the_default(tmp_path):
    kit_gds, sizes = kit_paths()
    width = abut_drc.compose(bare_row(tmp_path / "row.gds"), "stscl_dly4", kit_gds, sizes, str(tmp_path / "one.gds"))
    assert width == pytest.approx(WIDTH)


# two rows whose wells keep the margin from the outer edges are clean
def test_two_copies_at_keepout_are_clean(tmp_path, capsys):
    gds = bare_row(tmp_path / "at.gds", well_left=1.46)
    code = abut_drc.main(["--gds", gds, "--cell", "stscl_dly4", "--out", str(tmp_path / "out"), "--copies", "2"])
    assert code == 0
    assert f"2 x stscl_dly4 abutted ({2 * WIDTH:.2f} x 13.60 um)" in capsys.readouterr().out
