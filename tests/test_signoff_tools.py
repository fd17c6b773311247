"""Sign-off wrappers exercised on the kit's own hd cells, read from $PDK at run time."""
import os
import re

import klayout.db as db
import pytest

from nesttile.signoff import kdrc, lvs, magic, pins, tools

XOR = "sky130_fd_sc_hd__xor2_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def kit(*parts):
    return tools.kit_file("libs.ref", "sky130_fd_sc_hd", *parts)


def inject_li1(src, dst, top="top"):
    """Copy src with a 0.05 x 0.05 um li1 square added to top (an li.1 width error)."""
    layout = db.Layout()
    layout.read(src)
    layout.cell(top).shapes(layout.layer(67, 20)).insert(db.Box(2000, 1200, 2050, 1250))
    layout.write(dst)
    return dst


def swap_nets(text, a, b):
    """Swap nets a and b on the device lines (not the .subckt line) of a spice block."""
    swap = {a: b, b: a}
    lines = [line if line.lower().startswith(".") else
             " ".join(swap.get(w, w) for w in line.split()) for line in text.splitlines()]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("signoff")


@pytest.fixture(scope="module")
def top_gds(work):
    """tap | xor2_1 | tap as cell 'top', cut from the kit library GDS."""
    lib = db.Layout()
    lib.read(kit("gds", "sky130_fd_sc_hd.gds"))
    cell, tap = lib.cell(XOR), lib.cell(TAP)
    w = cell.bbox_per_layer(lib.layer(236, 0)).width()      # outline, not bbox (nwell overhang)
    out = db.Layout()
    out.dbu = lib.dbu
    cx = out.create_cell(XOR)
    cx.copy_tree(cell)
    ct = out.create_cell(TAP)
    ct.copy_tree(tap)
    top = out.create_cell("top")
    for c, x in ((ct, 0), (cx, 460), (ct, 460 + w)):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    path = str(work / "top.gds")
    out.write(path)
    return path


@pytest.fixture(scope="module")
def bad_gds(work, top_gds):
    return inject_li1(top_gds, str(work / "bad.gds"))


@pytest.fixture(scope="module")
def ref_block():
    """The .subckt xor2_1 ... .ends block of the kit spice."""
    text = open(kit("spice", "sky130_fd_sc_hd.spice")).read()
    m = re.search(rf"^\.subckt {XOR} .*?^\.ends\s*$", text, re.M | re.S)
    assert m, "xor2_1 not found in the kit spice"
    return m.group(0) + "\n"


@pytest.fixture(scope="module")
def xor_lvs_spice(work, top_gds):
    return magic.extract_lvs(top_gds, XOR, str(work / "ext"))


# ---- Magic DRC ---------------------------------------------------------------
def test_magic_drc_clean_with_taps(top_gds, work):
    r = magic.drc(top_gds, "top", str(work / "mdrc_ok"))
    assert r == dict(count=0, rules={})


def test_magic_drc_sees_tap_rules_alone(top_gds, work):
    r = magic.drc(top_gds, XOR, str(work / "mdrc_alone"))
    assert r["count"] > 0
    assert any("LU.2" in k or "LU.3" in k or "nwell.4" in k for k in r["rules"])


def test_magic_drc_injected_li1(bad_gds, work):
    r = magic.drc(bad_gds, "top", str(work / "mdrc_bad"))
    assert r["count"] > 0
    assert any("li.1" in k for k in r["rules"])


def test_magic_drc_missing_count_line_is_an_error(monkeypatch, top_gds, work):
    monkeypatch.setattr(magic, "run", lambda *a, **k: "BBOX: 0 0 800 600\n")
    with pytest.raises(magic.MagicError, match="DRC_COUNT"):
        magic.drc(top_gds, "top", str(work / "fake"))


def test_magic_empty_top_is_an_error(monkeypatch, top_gds, work):
    monkeypatch.setattr(magic, "run", lambda *a, **k: "BBOX: 0 0 1 1\nDRC_COUNT: 0\n")
    with pytest.raises(magic.MagicError, match="empty"):
        magic.drc(top_gds, "top", str(work / "fake"))


# ---- KLayout deck ------------------------------------------------------------
def test_klayout_drc_clean(top_gds, work):
    assert kdrc.drc(top_gds, "top", str(work / "kdrc_ok")) == dict(count=0, rules={})


def test_klayout_drc_injected_li1(bad_gds, work):
    r = kdrc.drc(bad_gds, "top", str(work / "kdrc_bad"))
    assert r["count"] > 0 and "li.1" in r["rules"]


def test_klayout_report_not_a_database(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text("<html/>")
    with pytest.raises(kdrc.KlayoutDrcError):
        kdrc.count_report(str(p))


# ---- extraction + LVS --------------------------------------------------------
def test_extract_lvs_ports(xor_lvs_spice):
    assert sorted(magic.subckt_ports(xor_lvs_spice, XOR)) == sorted(
        ["A", "B", "X", "VGND", "VNB", "VPB", "VPWR"])


def test_extract_rc_has_r_and_c(top_gds, work):
    spice = magic.extract_rc(top_gds, XOR, str(work / "rc"))
    text = open(spice).read()
    assert re.search(r"^R\S* ", text, re.M) and re.search(r"^C\S* ", text, re.M)
    assert sorted(magic.subckt_ports(spice, XOR)) == sorted(
        ["A", "B", "X", "VGND", "VNB", "VPB", "VPWR"])


def test_lvs_kit_xor_matches(xor_lvs_spice, ref_block, work):
    ref = work / "ref_ok.spice"
    ref.write_text(ref_block)
    assert lvs.lvs(xor_lvs_spice, XOR, str(ref), XOR, str(work / "lvs_ok")) == dict(match=True, reasons=[])


@pytest.mark.parametrize("a,b", [("A", "X"), ("A", "B")])
def test_lvs_swapped_pins_mismatch(xor_lvs_spice, ref_block, work, a, b):
    ref = work / f"ref_{a}{b}.spice"
    ref.write_text(swap_nets(ref_block, a, b))
    r = lvs.lvs(xor_lvs_spice, XOR, str(ref), XOR, str(work / f"lvs_{a}{b}"))
    assert not r["match"] and r["reasons"]


def test_lvs_property_mismatch(xor_lvs_spice, ref_block, work):
    ref = work / "ref_w.spice"
    ref.write_text(ref_block.replace("w=650000u", "w=420000u", 1))
    r = lvs.lvs(xor_lvs_spice, XOR, str(ref), XOR, str(work / "lvs_w"))
    assert not r["match"]
    assert "Property errors were found." in r["reasons"]


def test_lvs_json_guards():
    assert lvs.json_reasons([], "a", "a")
    assert lvs.json_reasons([{"name": ["a", "a"]}], "a", "a")
    assert lvs.text_reasons("nothing here")


# ---- pins --------------------------------------------------------------------
def test_pins_clean_on_kit_cells(top_gds):
    assert pins.check_pins(top_gds, "top") == []
    assert pins.check_pins(kit("gds", "sky130_fd_sc_hd.gds"), XOR) == []


def test_pins_flags_bad_pin_and_label(top_gds, tmp_path):
    layout = db.Layout()
    layout.read(top_gds)
    top = layout.cell("top")
    top.shapes(layout.layer(67, 16)).insert(db.Box(100, 1200, 200, 1300))     # pin over no li1
    top.shapes(layout.layer(68, 5)).insert(db.Text("Z", db.Trans(2000, 1300)))  # label off pin
    top.shapes(layout.layer(122, 16)).insert(db.Box(0, -400, 100, -300))      # pwell pin off cell
    path = str(tmp_path / "pins_bad.gds")
    layout.write(path)
    problems = pins.check_pins(path, "top")
    assert len(problems) == 3
    assert any("67/16" in p for p in problems)
    assert any("'Z'" in p for p in problems)
    assert any("122/16" in p for p in problems)


# ---- bad input ---------------------------------------------------------------
def test_missing_tool():
    with pytest.raises(tools.ToolMissing, match="not on PATH"):
        tools.require("no-such-tool-nesttile")


def test_pdk_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tools.PdkMissing):
        tools.pdk()


def test_pdk_missing_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(tools.PdkMissing, match="does not exist"):
        tools.pdk()


def test_missing_gds(tmp_path):
    with pytest.raises(FileNotFoundError, match="GDS"):
        magic.drc(str(tmp_path / "none.gds"), "top", str(tmp_path))


def test_unknown_cell(top_gds, tmp_path):
    with pytest.raises(tools.CellMissing, match="nope"):
        kdrc.drc(top_gds, "nope", str(tmp_path))
    with pytest.raises(tools.CellMissing, match="nope"):
        pins.check_pins(top_gds, "nope")


def test_run_failure_reports_stderr(tmp_path):
    with pytest.raises(tools.ToolFailed, match="boom"):
        tools.run(["sh", "-c", "echo boom >&2; exit 3"], cwd=str(tmp_path))
