"""The rule table and the cell registry: consistency and clear errors on bad input."""
import subprocess
import sys

import pytest

from nesttile import library, rules


def test_rule_table_consistent():
    rules.check()                       # raises RuleError when inconsistent


def test_every_entry_tagged():
    for key, (value, tag) in rules.TABLE.items():
        assert isinstance(value, int), key
        assert tag and (tag.startswith(("tmpl.", "design:")) or "." in tag or "/" in tag), (key, tag)


def test_template_numbers():
    assert rules.R("row", "height") == 2380 == 7 * rules.R("track", "pitch_y")
    assert rules.R("row", "site") == 460
    assert rules.R("rail", "m1_width") == 480


def test_missing_rule_names_itself():
    with pytest.raises(rules.RuleError, match="no entry .'poly', 'nonsense'."):
        rules.R("poly", "nonsense")


def test_inconsistent_table_is_caught(monkeypatch):
    monkeypatch.setitem(rules.TABLE, ("pc", "row1_y0"), (700, "tmpl.pc"))
    with pytest.raises(rules.RuleError, match="licon.14"):
        rules.check()


def test_unknown_cell_clear_error():
    with pytest.raises(library.UnknownCell, match="unknown cell 'nand9_1'"):
        library.cell("nand9_1")
    r = subprocess.run([sys.executable, "-m", "nesttile.flow", "drc", "nand9_1"],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "unknown cell 'nand9_1'" in r.stderr and "Traceback" not in r.stderr


def test_legal_vectors_are_complementary():
    for name in library.names():
        c = library.cell(name)
        for v in library.legal_vectors(name):
            for a, b in c["pairs"]:
                if a in v:
                    assert v[a] + v[b] == 1


def test_load_length_checked(monkeypatch):
    """A load gate length below poly.1a, or outside the model bin its tag names, is caught."""
    monkeypatch.setitem(rules.DESIGN, ("pload", "xor2_1.Y"), (140, "design: x; bin phighvt_model.48"))
    with pytest.raises(rules.RuleError, match="poly.1a"):
        rules.check()
    monkeypatch.setitem(rules.DESIGN, ("pload", "xor2_1.Y"), (300, "design: x; bin phighvt_model.47"))
    with pytest.raises(rules.RuleError, match="model bin"):
        rules.check()


def test_load_length_model_valid(monkeypatch):
    """Bins are lmin <= L < lmax as ngspice picks them (L 0.25 -> .46, 0.18 -> .47); a load
    longer than the lengths whose model passes the BSIM4 checks at tt and ss is refused
    even when its tag names the right bin; a stack needs a pload entry and a count >= 2."""
    assert rules.phvt_bin(250) == "phighvt_model.46" and rules.phvt_bin(245) == "phighvt_model.47"
    assert rules.phvt_bin(180) == "phighvt_model.47" and rules.phvt_bin(500) == "phighvt_model.45"
    monkeypatch.setitem(rules.DESIGN, ("pload", "xor2_1.Y"), (500, "design: x; bin phighvt_model.45"))
    with pytest.raises(rules.RuleError, match="valid at tt and ss"):
        rules.check()
    monkeypatch.setitem(rules.DESIGN, ("pload", "xor2_1.Y"), (300, "design: x; bin phighvt_model.46"))
    with pytest.raises(rules.RuleError, match="valid at tt and ss"):
        rules.check()
    monkeypatch.setitem(rules.DESIGN, ("pload", "xor2_1.Y"), (250, "design: x; bin phighvt_model.46"))
    rules.check()
    monkeypatch.setitem(rules.DESIGN, ("pstack", "xor2_1.Y"), (1, "design: x"))
    with pytest.raises(rules.RuleError, match="pstack"):
        rules.check()
    monkeypatch.setitem(rules.DESIGN, ("pstack", "and2_1.q_n"), (2, "design: x"))
    monkeypatch.setitem(rules.DESIGN, ("pstack", "xor2_1.Y"), (2, "design: x"))
    rules.check()
    monkeypatch.setitem(rules.DESIGN, ("pstack", "inv_1.Y"), (2, "design: x"))
    with pytest.raises(rules.RuleError, match="pload entry"):
        rules.check()
    assert rules.pstack("xor3u_1", "Y") == 2 and rules.pstack("xor3_1", "q_n") == 2
    assert rules.pstack("maj3_4", "q") == 2 and rules.pstack("xor2_1", "q_n") == 1


def test_gate_stack_geometry():
    """A series pmos stack: one finger per gate over the pdiff (L wide, no poly between
    them over diffusion), joined by a poly.1a bar whose top is the row-2 pad top, one
    poly.1a neck down to the pad; fingers closer than L + poly.2 are refused."""
    import klayout.db as db
    from nesttile.geom import Cell, stack_pitch
    R = rules.R
    c = Cell("t", 6)
    sp = stack_pitch(150)
    assert sp == 150 + R("poly", "space")
    c.gate_stack([1000, 1000 + sp], 420, to=Cell.pad_bottom(1), l=150, neck=1000 + sp // 2)
    r = db.Region(c.top.shapes(c.L("poly.drawing"))).merged()
    assert r.count() == 1
    band = r & db.Region(db.Box(0, R("pdiff", "y0"), 6000, R("pdiff", "y0") + 420))
    assert band.count() == 2 and all(p.bbox().width() == 150 for p in band.each())
    assert band.bbox().width() == sp + 150
    assert r.space_check(R("poly", "space")).count() == 0 and r.width_check(R("poly", "width")).count() == 0
    bar = r & db.Region(db.Box(0, Cell.pad_top(2) - R("poly", "width"), 6000, Cell.pad_top(2)))
    assert bar.count() == 1 and bar.bbox().width() == sp + 150
    neck = r & db.Region(db.Box(0, 0, 6000, Cell.pad_top(2) - R("poly", "width")))
    assert neck.bbox().width() == R("poly", "width") and neck.bbox().bottom == Cell.pad_bottom(1)
    with pytest.raises(ValueError, match="poly.2"):
        c.gate_stack([1000, 1000 + sp - 5], 420, l=150)
    with pytest.raises(ValueError, match="two gates"):
        c.gate_stack([1000], 420, l=150)


def test_long_pmos_gate_necks():
    """A long pmos gate is wide only from the row-2 pad top up (pdiff band + poly.8 endcap)
    and necks to poly.1a below; L=poly.1a draws one plain rect."""
    import klayout.db as db
    from nesttile.geom import Cell, contact_gate
    c = Cell("t", 4)
    c.gate("p", 1000, 420, to=Cell.pad_bottom(2), l=500)
    r = db.Region(c.top.shapes(c.L("poly.drawing"))).merged()
    wide = r & db.Region(db.Box(0, Cell.pad_top(2), 4000, 2380))
    neck = r & db.Region(db.Box(0, 0, 4000, Cell.pad_top(2)))
    assert wide.bbox().width() == 500 and wide.bbox().top == rules.R("pdiff", "y0") + 420 + rules.R("poly", "endcap")
    assert neck.bbox().width() == rules.R("poly", "width") and neck.bbox().bottom == Cell.pad_bottom(2)
    assert contact_gate(500) == 85 + 55 + 250 and contact_gate() == 85 + 55 + 75
    with pytest.raises(ValueError, match="only drawn for pmos"):
        c.gate("n", 1000, 420, l=250)


def test_decap_pmos_length_checked(monkeypatch):
    """decap_3's pmos length must lie in the lengths whose model is valid at tt and ss (0.54 was Fatal at ss)."""
    monkeypatch.setitem(rules.DESIGN, ("pdecap", "decap_3"), (540, "design: x; bin phighvt_model.45"))
    with pytest.raises(rules.RuleError, match="pdecap"):
        rules.check()
