"""The fixed template, read back from the generated GDS; damaged copies must fail."""
import gdstk
import pytest

from exitswing.layers import layer
from exitswing.rules import rules
from exitswing.template import HEIGHT_UM, SITE_UM, TRACK_PITCH_UM, TRACKS, check_template, rail_width_um

CELL = "CMOS2CML_X1"


def test_template_constants():
    assert TRACKS * TRACK_PITCH_UM == pytest.approx(HEIGHT_UM)
    assert (TRACKS, TRACK_PITCH_UM, SITE_UM, HEIGHT_UM) == (18, 0.42, 0.48, 7.56)
    r = rules()
    assert rail_width_um() == pytest.approx(r["NW.e"] + r["Cnt.c"] + r["Cnt.a"] + r["M1.c1"])
    assert rail_width_um() >= r["M1.a"]


def test_cell_follows_template(cell_gds):
    assert check_template(cell_gds, CELL) == []


def _edit(src, dst, fn):
    lib = gdstk.read_gds(src)
    cell = next(c for c in lib.cells if c.name == CELL)
    fn(cell)
    lib.write_gds(dst)
    return dst


def _move_label(cell, lay, net, dx, dy, shapes_too=True):
    ln, dt = layer(lay, "label")
    for lab in cell.labels:
        if lab.text == net and (lab.layer, lab.texttype) == (ln, dt):
            x, y = lab.origin
            lab.origin = (x + dx, y + dy)
    if shapes_too:
        pl, pd = layer(lay, "pin")
        dl, dd = layer(lay)
        for poly in cell.polygons:
            if (poly.layer, poly.datatype) in ((pl, pd),) and _holds(poly, net, cell, lay):
                poly.translate(dx, dy)


def _holds(poly, net, cell, lay):
    ln, dt = layer(lay, "label")
    (x0, y0), (x1, y1) = poly.bounding_box()
    return any(l.text == net and (l.layer, l.texttype) == (ln, dt) and x0 - 1 <= l.origin[0] <= x1 + 1
               and y0 - 1 <= l.origin[1] <= y1 + 1 for l in cell.labels)


def _grow_boundary(dx_um: float, dy_um: float):
    def grow(cell):
        bl, bd = layer("prBoundary", "boundary")
        for poly in list(cell.polygons):
            if (poly.layer, poly.datatype) == (bl, bd):
                (x0, y0), (x1, y1) = poly.bounding_box()
                cell.remove(poly)
                cell.add(gdstk.rectangle((x0, y0), (x1 + dx_um, y1 + dy_um), layer=bl, datatype=bd))
    return grow


def test_damaged_height(cell_gds, tmp_path):
    bad = _edit(cell_gds, tmp_path / "tall.gds", _grow_boundary(0, 0.005))
    assert any("height" in p for p in check_template(bad, CELL))


def test_damaged_width_off_site(cell_gds, tmp_path):
    bad = _edit(cell_gds, tmp_path / "wide.gds", _grow_boundary(0.005, 0))
    assert any("site" in p for p in check_template(bad, CELL))


def test_damaged_outp_off_track(cell_gds, tmp_path):
    # OUTP pin shape and label 5 nm off its Metal2 track
    bad = _edit(cell_gds, tmp_path / "offtrack.gds", lambda c: _move_label(c, "Metal2", "OUTP", 0.005, 0))
    assert any("off the" in p for p in check_template(bad, CELL))


def test_damaged_outp_not_adjacent(cell_gds, tmp_path):
    bad = _edit(cell_gds, tmp_path / "apart.gds", lambda c: _move_label(c, "Metal2", "OUTP", SITE_UM, 0))
    assert any("not adjacent" in p for p in check_template(bad, CELL))


def test_damaged_vbn_off_midheight(cell_gds, tmp_path):
    def shift_vbn(cell):
        ml, md = layer("Metal3")
        for poly in cell.polygons:
            (x0, y0), (x1, y1) = poly.bounding_box()
            if (poly.layer, poly.datatype) == (ml, md) and x0 <= 0.0 + 1e-9 and abs((y0 + y1) / 2 - HEIGHT_UM / 2) < 1e-6:
                poly.translate(0, 0.005)
        _move_label(cell, "Metal3", "VBN", 0, 0.005, shapes_too=True)
    bad = _edit(cell_gds, tmp_path / "vbn.gds", shift_vbn)
    assert any("VBN" in p for p in check_template(bad, CELL))


def test_damaged_rail_narrow(cell_gds, tmp_path):
    # the VDD rail 5 nm narrower than the rule-table width: a strip of it missing
    def thin(cell):
        ml, md = layer("Metal1")
        rw = rail_width_um()
        for poly in list(cell.polygons):
            (x0, y0), (x1, y1) = poly.bounding_box()
            if (poly.layer, poly.datatype) == (ml, md) and abs(y0 - (HEIGHT_UM - rw)) < 1e-6 and abs(y1 - HEIGHT_UM) < 1e-6:
                cell.remove(poly)
                cell.add(gdstk.rectangle((x0, y0 + 0.005), (x1, y1), layer=ml, datatype=md))
    bad = _edit(cell_gds, tmp_path / "rail.gds", thin)
    assert any("VDD" in p for p in check_template(bad, CELL))


def test_damaged_no_ptap_text(cell_gds, tmp_path):
    def drop(cell):
        tl, td = layer("TEXT")
        for lab in list(cell.labels):
            if lab.text == "sub!":
                cell.remove(lab)
    bad = _edit(cell_gds, tmp_path / "noptap.gds", drop)
    assert any("ptap1" in p for p in check_template(bad, CELL))
