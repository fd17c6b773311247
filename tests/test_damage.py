"""Damaged copies of a real cell must be caught by the real sign-off tools
(Magic drc(full), KLayout deck, netgen) -- nothing here is mocked."""
import os

import klayout.db as db
import pytest

from nesttile import arrays, library
from nesttile.build import build_gds
from nesttile.geom import track_x
from nesttile.layers import gds
from nesttile.rules import R
from nesttile.signoff import kdrc, lvs, magic

XOR = "nt_dcv__xor2_1"


def _shapes_at(layout, cell, layer, x, y):
    li = layout.layer(*gds(layer))
    return [s for s in cell.shapes(li).each() if s.bbox().contains(db.Point(x, y))]


@pytest.fixture(scope="module")
def xor_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("xor")
    p, _ = build_gds(XOR, str(d))
    return str(d), p


def test_clean_copy_passes(xor_gds):
    d, p = xor_gds
    t, top = arrays.tapped(XOR, os.path.join(d, "clean_tapped.gds"))
    assert magic.drc(t, top, d)["count"] == 0
    sp = magic.extract_lvs(p, XOR, d)
    assert lvs.lvs(sp, XOR, os.path.join(library.cell_dir(XOR), XOR + ".cdl"), XOR, d)["match"]


def test_spacing_cut_fails_drc(xor_gds, tmp_path):
    """Move the B input's li1 pad towards the Y column until the gap is
    li.3 - 0.06 um: Magic and the KLayout deck must both report li.3."""
    _, p = xor_gds
    ly = db.Layout()
    ly.read(p)
    top = ly.cell(XOR)
    x = track_x(1)                      # B pad (first gate, on x-track 1)
    y = R("pc", "row1_y0") + 80
    hits = _shapes_at(ly, top, "li1.drawing", x, y)
    assert hits, "B pad li1 not found"
    for s in hits:
        b = s.bbox()
        gap_now = b.left - max(t.bbox().right for t in top.shapes(ly.layer(*gds("li1.drawing"))).each()
                               if t.bbox().right <= b.left and t.bbox().top > y and t.bbox().bottom < y)
        s.box = b.moved(-(gap_now - (R("li", "space") - 60)), 0)
    damaged = str(tmp_path / "spacing.gds")
    ly.write(damaged)
    # place the damaged cell between taps as the real check does
    a = arrays.Assembly("damaged_tapped")
    tap, tw = a.cell(arrays.TAP)
    src = db.Layout()
    src.read(damaged)
    ci = a.layout.create_cell(XOR)
    ci.copy_tree(src.cell(XOR))
    w = src.cell(XOR).bbox_per_layer(src.layer(*gds("areaid.sc"))).width()
    for cell, x0 in ((tap, 0), (ci, tw), (tap, tw + w)):
        a.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x0, 0)))
    path = a.write(str(tmp_path / "spacing_tapped.gds"))
    m = magic.drc(path, "damaged_tapped", str(tmp_path))
    assert m["count"] > 0
    assert any("li.3" in r for r in m["rules"]), m["rules"]
    k = kdrc.drc(path, "damaged_tapped", str(tmp_path))
    assert k["rules"].get("li.3", 0) > 0, k["rules"]


def test_lone_contact_removed_fails_lvs(xor_gds, tmp_path):
    """Delete the only licon of the VSS contact between the two A gates: the
    A stack of Y loses ground and netgen must report a mismatch."""
    _, p = xor_gds
    ly = db.Layout()
    ly.read(p)
    top = ly.cell(XOR)
    lic = ly.layer(*gds("licon1.drawing"))
    y = R("ncon", "y0") + 80
    # the VSS contacts are the n contacts whose li1 reaches the VGND rail
    li = ly.layer(*gds("li1.drawing"))
    rail_straps = [s.bbox() for s in top.shapes(li).each()
                   if s.bbox().bottom < 0 < s.bbox().top and s.bbox().width() < 400]
    assert rail_straps
    x = rail_straps[0].center().x
    victims = [s for s in top.shapes(lic).each() if s.bbox().contains(db.Point(x, y))]
    assert len(victims) == 1
    top.shapes(lic).erase(victims[0])
    damaged = str(tmp_path / "nocontact.gds")
    ly.write(damaged)
    sp = magic.extract_lvs(damaged, XOR, str(tmp_path))
    r = lvs.lvs(sp, XOR, os.path.join(library.cell_dir(XOR), XOR + ".cdl"), XOR, str(tmp_path))
    assert not r["match"]
    assert r["reasons"]
