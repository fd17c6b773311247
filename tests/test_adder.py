"""The adder macro, every variant (nt_dcv__adder8d dense, nt_dcv__adder8f fast:
nesttile.macro.variant): rule table, layout sign-off (DRC, LVS), committed views,
the Verilog model over all 65,536 operand pairs, and the CI subset (>= 512
vectors, every full-ripple case) on the extracted R+C netlist at tt and ss.

The CI subset runs on 2 ngspice processes per corner (a few minutes on 2 cores).
"""
import os
import re
import shutil

import pytest

from nesttile import library
from nesttile.macro.geometry import leaf
from nesttile.rules import R
from nesttile.macro import exhaustive, flow, sim, tile, views
from nesttile.macro import rules_macro, variant

_tools = all(shutil.which(t) for t in ("magic", "netgen", "klayout"))
_pdk = os.environ.get("PDK_ROOT") and os.environ.get("PDK")
needs_signoff = pytest.mark.skipif(not (_tools and _pdk), reason="magic/netgen/klayout or PDK not available")
needs_spice = pytest.mark.skipif(not (shutil.which("ngspice") and _pdk and shutil.which("magic")),
                                 reason="ngspice, magic or PDK not available")
needs_iverilog = pytest.mark.skipif(not shutil.which("iverilog"), reason="iverilog not available")


# ---------------------------------------------------------------- rule table
def test_macro_rules_consistent():
    rules_macro.check()
    assert rules_macro.R("via1", "size") == 150 and rules_macro.rule_id("via1", "size") == "via.1a"
    assert rules_macro.R("m1", "space") == 140          # falls back to nesttile.rules


def test_macro_rules_check_can_fail(monkeypatch):
    monkeypatch.setitem(rules_macro.TABLE, ("m3trk", "pitch"), (600, "tmpl.m3trk"))
    with pytest.raises(rules_macro.MacroRuleError, match="met3.2"):
        rules_macro.check()
    monkeypatch.setitem(rules_macro.TABLE, ("m3trk", "pitch"), (630, "tmpl.m3trk"))
    monkeypatch.setitem(rules_macro.TABLE, ("m2trk", "c_y"), (2400, "tmpl.m2trk"))
    with pytest.raises(rules_macro.MacroRuleError, match="C met2 track"):
        rules_macro.check()


def test_unknown_rule_is_named():
    with pytest.raises(rules_macro.MacroRuleError, match="'via9'"):
        rules_macro.R("via9", "size")


# ---------------------------------------------------------------- variants
VARIANTS = [v.key for v in variant.all_variants()]


@pytest.fixture(scope="module", params=VARIANTS)
def v(request):
    """Every test that takes `v` runs once per adder variant (the flow works on it)."""
    return variant.use(request.param)


@pytest.fixture(autouse=True)
def _select_variant(request):
    """The flow's current variant is the test's `v` (another test may have selected another)."""
    if "v" in request.fixturenames:
        variant.use(request.getfixturevalue("v"))


def test_variants_named_apart_and_pin_compatible():
    vs = variant.all_variants()
    assert {x.key for x in vs} == {"d", "f"}
    assert len({x.macro for x in vs}) == len(vs) and all(x.macro.startswith("nt_dcv__adder8") for x in vs)
    assert variant.check() == []
    assert {variant.get("dense").key, variant.get("nt_dcv__adder8f").key} == {"d", "f"}
    # pin compatible: the same ports in the hand-written netlists and the committed LEFs
    from nesttile.views import lef as leflib
    pins, ports = {}, {}
    for x in vs:
        m = leflib.parse_lef(open(os.path.join(views.MACRO_DIR, f"{x.macro}.lef")).read())[x.macro]
        pins[x.key] = sorted(m["pins"])
        text = re.sub(r"\n\+", " ", open(x.cdl).read())
        ports[x.key] = re.search(rf"^\.subckt {x.macro} (.*)$", text, re.M).group(1).split()
    assert pins["d"] == pins["f"] and ports["d"] == ports["f"]
    assert set(ports["d"]) == set(sim.INS + sim.OUTS + ["VPWR", "VGND"])


def test_variant_errors_are_named():
    with pytest.raises(variant.UnknownVariant, match="unknown adder variant 'q'.*nt_dcv__adder8d"):
        variant.get("q")
    assert flow.main(["gds", "--variant", "q"]) == 2


def test_variant_check_catches_a_missing_stop(monkeypatch):
    f = variant.get("f")
    monkeypatch.setattr(f, "stops", f.stops[:-1])
    assert any("differ from its connections" in e for e in variant.check())


# ---------------------------------------------------------------- layout
@pytest.fixture(scope="module")
def built(v):
    """gds + pex of the variant's macro (a few seconds); the other steps use them."""
    if not (_tools and _pdk):
        pytest.skip("sign-off tools or PDK not available")
    for s in ("gds", "pex"):
        d = flow.run_step(s)
        assert d["ok"], d
    return flow.load("pex")


def test_tile_plan(v):
    p = tile.plan(v)
    assert len(p["stacks"]) == len(v.stops)
    # every leaf pin the tile connects gets exactly one stack
    assert sorted((s["inst"], s["pin"]) for s in p["stacks"]) == sorted((s[0], s[1]) for s in v.stops)
    # the tile is exactly its three leaves abutted (no gap, no overlap)
    assert p["W"] == sum(leaf(n)["W"] for n in v.leaves())
    assert p["W"] % R("row", "site") == 0
    nets = {n for n, *_ in p["m3"]}
    assert nets == {"A", "A_N", "B", "B_N", "S", "S_N"} | set(v.local)
    # segments on one met3 track never overlap (met3.2 apart)
    for trk in range(4):
        segs = sorted((x0, x1) for _, t, x0, x1 in p["m3"] if t == trk)
        assert all(b[0] - a[1] >= rules_macro.R("m3", "space") for a, b in zip(segs, segs[1:])), (trk, segs)
    # every carry-out stop lies right of the carry-in stops of its track (the track is cut between)
    for trk in ("C", "CN"):
        xin = [s["x"] for s in p["stacks"] if s["target"] == ("m2", trk) and s["net"].startswith("CI")]
        xout = [s["x"] for s in p["stacks"] if s["target"] == ("m2", trk) and s["net"].startswith("CO")]
        assert max(xin) < min(xout), (trk, xin, xout)


def test_m3_segments_kept_apart_in_the_search():
    """tile._m3_free: a stop may not put its net's met3 segment over another net's
    stops on the same track, nor land inside another net's segment (met3.2)."""
    st = [dict(x=1000, target=("m3", 0), net="A"), dict(x=5000, target=("m3", 0), net="A"),
          dict(x=9000, target=("m3", 1), net="cq")]
    assert not tile._m3_free(st, "cq", ("m3", 0), 3000)              # inside A's segment
    assert not tile._m3_free(st, "cq", ("m3", 0), 5500)              # closer than met3.2
    assert tile._m3_free(st, "cq", ("m3", 0), 5700)                  # 5000 + 165 + 300 <= 5700 - 165
    st.append(dict(x=5700, target=("m3", 0), net="cq"))
    assert not tile._m3_free(st, "cq", ("m3", 0), 500)               # cq's segment would swallow A's
    assert tile._m3_free(st, "A", ("m3", 1), 500)                    # another track
    assert tile._m3_free(st, "CI", ("m2", "C"), 3000)                # carry tracks: not met3


def test_fast_variant_carries_into_the_sum_top_pair():
    """nt_dcv__adder8f: the carry enters the sum cell on A (its steering pair next to
    the outputs) and the carry cell on C (its top device)."""
    f = variant.get("f")
    assert f.conn[("X", "A")] == "CI" and f.conn[("X", "A_N")] == "CI_N"
    assert f.conn[("M", "C")] == "CI" and f.conn[("M", "C_N")] == "CI_N"
    cdl = open(f.cdl).read()
    assert re.search(r"^XS CI CI_N A A_N B B_N sq sq_n VPWR VGND VPWR VGND " + re.escape(f.sum_cell) + "$", cdl, re.M)
    assert re.search(r"^XC A A_N B B_N CI CI_N cq cq_n VPWR VGND VPWR VGND " + re.escape(f.carry_cell) + "$", cdl, re.M)
    # every rail leaving a tile comes out of a static inverter (no load on a ratioed node)
    for rail in ("S", "S_N", "CO", "CO_N"):
        drivers = [k for k, net in f.conn.items() if net == rail]
        assert len(drivers) == 1 and drivers[0][1] == "Y" and dict(f.order)[drivers[0][0]].startswith("nt_dcv__inv_")


@needs_signoff
def test_drc_clean(v, built):
    d = flow.run_step("drc")
    for top in (v.tile, v.macro):
        assert d[top]["magic"] == 0 and d[top]["klayout"] == 0, d[top]
    assert d["ok"]


@needs_signoff
def test_lvs_clean(v, built):
    d = flow.run_step("lvs")
    assert d["ok"], d


@needs_signoff
def test_lvs_detects_swapped_carry(v, built, tmp_path):
    """A reference with CI/CI_N of bit 3 crossed must NOT match."""
    from nesttile.signoff import lvs, magic
    src = v.cdl
    text = open(src).read()
    bad = text.replace("XB3 A[3] A_N[3] B[3] B_N[3] c3 c3_n", "XB3 A[3] A_N[3] B[3] B_N[3] c3_n c3")
    assert bad != text
    p = tmp_path / "bad.cdl"
    p.write_text(bad.replace("../../cells/", os.path.join(library.ROOT, "cells") + "/"))
    ref = views.resolved_cdl(str(tmp_path / "ref.cdl"), src=str(p))
    sp = magic.extract_lvs(flow.gds_path(), v.macro, str(tmp_path / "x"))
    r = lvs.lvs(sp, v.macro, ref, v.macro, str(tmp_path / "lvs"))
    assert not r["match"] and r["reasons"]


@needs_signoff
def test_lvs_detects_the_other_variants_sum_wiring(v, built, tmp_path):
    """The two variants wire the sum cell differently (carry on C vs on A): each
    layout against the other's sum connection must NOT match."""
    from nesttile.signoff import lvs, magic
    text = open(v.cdl).read()
    line = next(l for l in text.splitlines() if l.startswith("XS "))
    other = ("XS A A_N B B_N CI CI_N" if v.key == "f" else "XS CI CI_N A A_N B B_N")
    bad = text.replace(" ".join(line.split()[:7]), other)
    assert bad != text
    p = tmp_path / "bad.cdl"
    p.write_text(bad.replace("../../cells/", os.path.join(library.ROOT, "cells") + "/"))
    ref = views.resolved_cdl(str(tmp_path / "ref.cdl"), src=str(p))
    sp = magic.extract_lvs(flow.gds_path(), v.macro, str(tmp_path / "x"))
    r = lvs.lvs(sp, v.macro, ref, v.macro, str(tmp_path / "lvs"))
    assert not r["match"] and r["reasons"]


@needs_signoff
def test_views_match_committed(v, built):
    d = flow.run_step("views")
    assert d["ok"], (f"regenerate with `python -m nesttile.macro.views macro/adder8 --variant {v.key}`: "
                     f"{d['differ']}")


def test_missing_cdl_is_named(tmp_path):
    with pytest.raises(views.ViewError, match="missing"):
        views.resolved_cdl(str(tmp_path / "r.cdl"), src=str(tmp_path / "nope.cdl"))


# ---------------------------------------------------------------- vectors and model
def test_exhaustive_order_covers_everything():
    v = sim.exhaustive()
    assert len(v) == 65536 and len({(a, b) for a, b, _ in v}) == 65536
    cov = sim.coverage(v)
    for i in range(sim.NBITS):
        assert len(cov[i]) == 8, (i, cov[i])          # every (a_i, b_i, carry-in) combination


def test_subset_contents():
    v = exhaustive.subset_vectors()
    assert len(v) >= 512
    for a in range(256):                               # every full-ripple case, CI 0 then 1
        i = v.index((a, 0xFF ^ a, 0))
        assert v[i + 1] == (a, 0xFF ^ a, 1)
    assert (0xFF, 0xFF, 1) in v and (0, 0, 0) in v


@needs_iverilog
def test_verilog_model_all_pairs(tmp_path):
    vecs = sim.exhaustive()
    out = sim.verilog_run(vecs, 8.0, str(tmp_path))
    for k, (a, b, ci) in enumerate(vecs):
        s, co = sim.expected(a, b, ci)
        assert out[k] == (s, 0xFF ^ s, co, 1 - co), (k, a, b, ci, out[k])


def test_check_catches_wrong_and_non_complementary():
    vdd, period, ph = 1.8, 8.0, 2
    vecs = [(3, 5, 0), (255, 1, 0)]

    def row(s, sn, co, con):
        return ([vdd * ((s >> i) & 1) for i in range(8)] + [vdd * ((sn >> i) & 1) for i in range(8)]
                + [vdd * co, vdd * con])
    good = [[row(8, 0xF7, 0, 1)] * ph, [row(0, 0xFF, 1, 0)] * ph]
    assert sim.check(vecs, good, vdd, period, ph)["problems"] == []
    wrong = [[row(8, 0xF7, 0, 1)] * ph, [row(1, 0xFE, 1, 0)] * ph]
    assert any("expected" in p for p in sim.check(vecs, wrong, vdd, period, ph)["problems"])
    half = [r[:] for r in good[1]]
    half[-1][16] = vdd / 2                               # CO mid-rail at the strobe
    assert any("complementary" in p for p in sim.check(vecs, [good[0], half], vdd, period, ph)["problems"])
    both = [[row(8, 0xF7, 0, 1)] * ph, [row(0, 0xFF, 1, 1)] * ph]
    assert any("complementary" in p for p in sim.check(vecs, both, vdd, period, ph)["problems"])


def test_bad_netlist_is_named(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt nt_dcv__adder8 A B VPWR VGND\n.ends\n")
    with pytest.raises(sim.SimError, match="differ"):
        sim.subckt_ports(str(p), "nt_dcv__adder8")
    with pytest.raises(sim.SimError, match="no .subckt"):
        sim.subckt_ports(str(p), "other")


def test_unknown_corner_is_named(tmp_path):
    with pytest.raises(exhaustive.ProofError, match="unknown corner"):
        exhaustive.prove("ff", [(0, 0, 0)], 1, 2, str(tmp_path))


# ---------------------------------------------------------------- CI subset on the extracted netlist
@needs_spice
@needs_iverilog
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_ci_subset(v, built, corner, tmp_path):
    vecs = exhaustive.subset_vectors()
    r = exhaustive.prove(corner, vecs, 2, exhaustive.SUBSET_PHASES, str(tmp_path), progress=print)
    assert r["ok"], r["problems"][:10]
    assert r["n_problems"] == 0
    # the period must cover the slowest settle seen, with margin
    assert r["period_ns"] >= exhaustive.MIN_MARGIN * r["settle_bound_ns"], r["settle_bound_ns"]


@needs_signoff
def test_pins_on_drawing_and_labelled(v, built):
    """Every macro pin shape lies on its drawn metal and carries its label; the
    pins are exactly the ports of the hand-written netlist."""
    import klayout.db as db
    from nesttile.macro.geometry import layer_gds
    lay = db.Layout()
    lay.read(flow.gds_path())
    top = lay.cell(v.macro)
    names = set()
    for metal in ("met1", "met2", "met3"):
        pin = db.Region(top.shapes(lay.layer(*layer_gds(f"{metal}.pin"))))
        drw = db.Region(top.begin_shapes_rec(lay.layer(*layer_gds(f"{metal}.drawing"))))
        assert (pin - drw).is_empty(), f"{metal} pin shapes off the drawing"
        for t in top.shapes(lay.layer(*layer_gds(f"{metal}.label"))).each():
            p = t.text.trans.disp
            assert not (pin & db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty(), t.text.string
            names.add(t.text.string)
    ports = set(sim.INS + sim.OUTS + ["VPWR", "VGND"])
    assert names == ports, names ^ ports


# ---------------------------------------------------------------- macro Liberty (issue 4)
from nesttile.macro import char  # noqa: E402

def _libs():
    return [os.path.join(char.LIBDIR, char.lib_file(c)) for c in variant.current().lib_corners]


def test_macro_liberty_corners_committed_or_in_the_ledger(v):
    """The variant's Liberty files are committed for exactly its lib_corners; every corner
    not yet characterised is a row of FIGURES.md (liberty-<macro>-<corner>)."""
    from nesttile import ledger
    rows = {r["id"] for r in ledger.read()}
    for c in exhaustive.PERIOD:
        present = os.path.isfile(os.path.join(char.LIBDIR, char.lib_file(c)))
        assert present == (c in v.lib_corners), (v.macro, c)
        if c not in v.lib_corners:
            rid = f"liberty-{v.macro.split('__')[1]}-{c}"
            assert rid in rows, f"{v.macro}: no Liberty at {c} and no ledger row {rid}"


def test_macro_liberty_committed_and_dual_rail(v):
    """Both corner files exist; every pin names its other rail as complementary_pin;
    every output rail has arcs from every input pair that reaches it, related to
    BOTH rails of the pair."""
    for p in _libs():
        text = open(p).read()
        pins = dict(re.findall(r'pin \("([^"]+)"\) \{\s*direction : "\w+";(?:\s*capacitance : [0-9.]+;)?'
                               r'\s*complementary_pin : "([^"]+)";', text))
        assert set(pins) == set(sim.INS + sim.OUTS), set(pins) ^ set(sim.INS + sim.OUTS)
        for a, b in pins.items():
            assert pins[b] == a, (p, a, b)
        tabs = char.committed_tables(text)
        # CI reaches every output; A[i] reaches S[i..7] and CO
        for o in sim.OUTS:
            assert (o, "CI CI_N", "cell_rise") in tabs and (o, "CI CI_N", "cell_fall") in tabs, (p, o)
        assert ("S[0]", "A[7] A_N[7]", "cell_rise") not in tabs
        assert ("CO", "A[0] A_N[0]", "cell_rise") in tabs


@pytest.mark.skipif(not shutil.which("sta"), reason="OpenSTA not available")
def test_macro_liberty_read_by_opensta(v, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in _libs()) + 'puts "MACRO_LIB_OK"\nexit\n')
    import subprocess
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert "MACRO_LIB_OK" in out and not re.search(r"(?i)warning|error", out), out[-2000:]


@pytest.fixture(scope="module")
def arc_res(v, built, tmp_path_factory):
    if not (shutil.which("ngspice") and _pdk):
        pytest.skip("ngspice or PDK not available")
    return char.arc_simulate("tt", str(tmp_path_factory.mktemp("macro_arc")))


@needs_spice
def test_macro_arc_resimulated_matches_liberty(v, arc_res):
    """One characterisation deck (carry-in pair, middle slew and load: the full
    ripple to every output rail) re-simulated on the extracted netlist: every
    delay and transition within 10 % of the committed tt Liberty."""
    r = char.arc_compare(arc_res, os.path.join(char.LIBDIR, char.lib_file("tt")))
    assert r["compared"] >= 36 and not r["bad"], r


@needs_spice
def test_macro_arc_check_catches_halved_delay(v, arc_res, tmp_path):
    """A copy of the committed Liberty with the CO cell_rise table from CI halved fails."""
    text = open(os.path.join(char.LIBDIR, char.lib_file("tt"))).read()
    i = text.index('pin ("CO")')
    j = text.index("cell_rise", i)
    k = text.index("values", j)
    e = text.index(");", k)
    vals = re.findall(r"[0-9]+\.[0-9]+", text[k:e])
    halved = text[k:e]
    for v in vals:
        halved = halved.replace(v, f"{float(v) / 2:.6f}", 1)
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:k] + halved + text[e:])
    r = char.arc_compare(arc_res, str(bad))
    assert any("CO cell_rise" in b for b in r["bad"]), r


def test_macro_datasheet_equals_regenerated(v):
    from nesttile.macro import datasheet
    assert datasheet.main(["--check", "--variant", v.key]) == 0
    text = datasheet.text(v)
    assert f"**{v.what}** variant" in text and v.sum_cell in text and v.carry_cell in text


def test_macro_datasheet_check_catches_an_edit(v, monkeypatch, tmp_path):
    from nesttile.macro import datasheet
    doc = tmp_path / "d.md"
    doc.write_text(datasheet.text(v).replace("Size: ", "Size:  "))
    monkeypatch.setattr(datasheet, "doc_path", lambda _v: str(doc))
    assert datasheet.main(["--check", "--variant", v.key]) == 1


def test_macro_datasheet_missing_view_is_named(monkeypatch, tmp_path):
    from nesttile.macro import datasheet
    monkeypatch.setattr(datasheet, "LEF", str(tmp_path / "nope.lef"))
    with pytest.raises(datasheet.DatasheetError, match="nope.lef: missing"):
        datasheet.text()


def test_macro_liberty_check_finds_a_changed_entry(v, tmp_path):
    """char.check (make adder-liberty) compares regenerated files with the committed
    ones: identical copies pass, one doubled input capacitance is named, a
    missing file is named."""
    for c in v.lib_corners:
        shutil.copy(os.path.join(char.LIBDIR, char.lib_file(c)), tmp_path)
    assert char.check(str(tmp_path)) == []
    p = tmp_path / char.lib_file(v.lib_corners[-1])
    text = p.read_text()
    m = re.search(r'pin \("CI"\) \{\s*direction : "input";\s*capacitance : ([0-9.]+);', text)
    p.write_text(text[:m.start(1)] + f"{2 * float(m.group(1)):.6f}" + text[m.end(1):])
    bad = char.check(str(tmp_path))
    assert len(bad) == 1 and "CI" in bad[0] and "capacitance" in bad[0], bad
    os.remove(tmp_path / char.lib_file("tt"))
    assert any("missing" in b for b in char.check(str(tmp_path)))
