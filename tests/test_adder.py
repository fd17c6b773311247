"""nt_dcv__adder8 macro: rule table, layout sign-off (DRC, LVS), committed views,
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
from nesttile.macro import rules_macro
from need import require, requires

needs_signoff = requires("magic", "netgen", "klayout", "pdk")
needs_spice = requires("ngspice", "magic", "pdk")
needs_iverilog = requires("iverilog")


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


# ---------------------------------------------------------------- layout
@pytest.fixture(scope="module")
def built():
    """gds + pex of the macro (a few seconds); the other steps use them."""
    require("magic", "netgen", "klayout", "pdk")
    for s in ("gds", "pex"):
        d = flow.run_step(s)
        assert d["ok"], d
    return flow.load("pex")


def test_tile_plan():
    p = tile.plan()
    assert len(p["stacks"]) == len(tile.STOPS)
    # every leaf pin the tile connects gets exactly one stack
    assert sorted((s["inst"], s["pin"]) for s in p["stacks"]) == sorted((s[0], s[1]) for s in tile.STOPS)
    # the tile is exactly its three leaves abutted (no gap, no overlap)
    assert p["W"] == sum(leaf(n)["W"] for n in (tile.TAP, tile.XOR, tile.MAJ))
    assert p["W"] % R("row", "site") == 0
    nets = {n for n, *_ in p["m3"]}
    assert nets == {"A", "A_N", "B", "B_N", "S", "S_N"}


@needs_signoff
def test_drc_clean(built):
    d = flow.run_step("drc")
    for top in (tile.TILE, tile.MACRO):
        assert d[top]["magic"] == 0 and d[top]["klayout"] == 0, d[top]
    assert d["ok"]


@needs_signoff
def test_lvs_clean(built):
    d = flow.run_step("lvs")
    assert d["ok"], d


@needs_signoff
def test_lvs_detects_swapped_carry(built, tmp_path):
    """A reference with CI/CI_N of bit 3 crossed must NOT match."""
    from nesttile.signoff import lvs, magic
    src = os.path.join(views.MACRO_DIR, f"{tile.MACRO}.cdl")
    text = open(src).read()
    bad = text.replace("XB3 A[3] A_N[3] B[3] B_N[3] c3 c3_n", "XB3 A[3] A_N[3] B[3] B_N[3] c3_n c3")
    assert bad != text
    p = tmp_path / "bad.cdl"
    p.write_text(bad.replace("../../cells/", os.path.join(library.ROOT, "cells") + "/"))
    ref = views.resolved_cdl(str(tmp_path / "ref.cdl"), src=str(p))
    sp = magic.extract_lvs(flow.gds_path(), tile.MACRO, str(tmp_path / "x"))
    r = lvs.lvs(sp, tile.MACRO, ref, tile.MACRO, str(tmp_path / "lvs"))
    assert not r["match"] and r["reasons"]


@needs_signoff
def test_views_match_committed(built):
    d = flow.run_step("views")
    assert d["ok"], f"regenerate with `python -m nesttile.macro.views macro/adder8`: {d['differ']}"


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


# ---------------------------------------------------------------- copies and sources of the exhaustive deck
_PORTS = sim.INS + sim.OUTS + ["VPWR", "VGND"]


def _driven(text, copies, rows, period, vdd):
    """What a deck drives, read back from its source strings: {copy: [(A, B, CI) per period]}
    at the strobe (end of each period), rails checked complementary."""
    src = sim.deck_sources(text)
    out = {}
    for c in range(copies):
        fns = {p: sim.source_fn(src[sim.copy_node(p, c, copies)]) for p in sim.INS}
        got = []
        for j in range(rows):
            lv = {p: fns[p]((j + 1) * period) / vdd for p in sim.INS}
            assert all(x in (0.0, 1.0) for x in lv.values()), (c, j, lv)
            for n in ("A", "B"):
                for i in range(sim.NBITS):
                    assert lv[f"{n}[{i}]"] + lv[f"{n}_N[{i}]"] == 1.0, (c, j, n, i)
            assert lv["CI"] + lv["CI_N"] == 1.0
            got.append((sum(int(lv[f"A[{i}]"]) << i for i in range(sim.NBITS)),
                        sum(int(lv[f"B[{i}]"]) << i for i in range(sim.NBITS)), int(lv["CI"])))
        out[c] = got
    return out


@pytest.mark.parametrize("copies", [1, 8])
def test_exhaustive_deck_with_copies_drives_every_pair_once(copies):
    """The full exhaustive deck (PULSE sources where a rail is a square wave), as the
    run writes it (1 copy) and with 8 macro copies: read back at every strobe, copy c
    drives exactly its contiguous slice of the order, and the slices together drive
    every (A, B) pair exactly once."""
    vecs = sim.exhaustive()
    period, vdd = exhaustive.PERIOD["tt"], 1.8
    text = sim.deck("macro.spice", tile.MACRO, _PORTS, "tt", vecs, period, 4, "o.txt", copies=copies,
                    pulse=True)
    assert text.count(f" {tile.MACRO}\n") == copies             # one instance of the same subckt per copy
    assert "PULSE(" in text
    cuts = sim.slices(len(vecs), copies)
    assert cuts[0][0] == 0 and cuts[-1][1] == len(vecs)
    assert all(a[1] == b[0] for a, b in zip(cuts, cuts[1:]))      # contiguous, no gap, no overlap
    got = _driven(text, copies, max(e - s for s, e in cuts), period, vdd)
    flat = [v for c in range(copies) for v in got[c]]
    assert flat == vecs
    assert len({(a, b) for a, b, _ in flat}) == 65536


def test_uneven_copies_hold_the_last_vector_and_pulse_equals_pwl():
    """1000 vectors in 3 copies (333, 333, 334): the short slices hold their last vector
    (no extra edge), every copy drives its slice; the same deck with PWL sources drives
    the same rails at every strobe and just before every edge."""
    vecs = sim.exhaustive()[30000:31000]
    period = 11.0
    cuts = sim.slices(len(vecs), 3)
    assert [e - s for s, e in cuts] == [333, 333, 334]
    a = sim.deck("m.spice", tile.MACRO, _PORTS, "tt", vecs, period, 4, "o.txt", copies=3, pulse=True)
    b = sim.deck("m.spice", tile.MACRO, _PORTS, "tt", vecs, period, 4, "o.txt", copies=3, pulse=False)
    assert "PULSE(" in a and "PULSE(" not in b
    ga, gb = _driven(a, 3, 334, period, 1.8), _driven(b, 3, 334, period, 1.8)
    for c, (s, e) in enumerate(cuts):
        assert ga[c][:e - s] == vecs[s:e] and all(v == vecs[e - 1] for v in ga[c][e - s:]), c
    assert ga == gb
    sa, sb = sim.deck_sources(a), sim.deck_sources(b)
    for n in sa:
        fa, fb = sim.source_fn(sa[n]), sim.source_fn(sb[n])
        for j in range(334):
            for t in (j * period + sim.EDGE_AT - 0.01, j * period + sim.EDGE_AT + sim.EDGE / 2):
                assert abs(fa(t) - fb(t)) < 1e-9, (n, j, t)


def test_square_wave_detection():
    assert sim._square([0, 1, 1, 0, 0, 1, 1, 0]) == (0, 1, 2)
    assert sim._square([1, 1, 1, 0, 0, 0, 1]) == (1, 3, 3)
    assert sim._square([0, 1, 1, 0, 0, 1, 0]) is None            # a shorter last run: not a square wave
    assert sim._square([0, 0, 1, 1]) is None                     # one edge: PWL
    assert sim.source([0, 0, 1, 1], 1.8, 11.0).startswith("PWL(")


def _wrdata(path, cuts, phases, period, vdd, wrong=None):
    """A wrdata file as a deck of len(cuts) copies writes it, every output correct except
    `wrong` = (copy, row): S[0] flipped (both rails, so still complementary)."""
    rows = max(e - s for s, e in cuts)
    vecs = sim.exhaustive()
    lines = []
    for idx in range(rows * phases + 2):
        t = idx * period / phases
        j = max(0, (idx - 1) // phases)
        cols = []
        for c, (s, e) in enumerate(cuts):
            a, b, ci = vecs[s + min(j, e - s - 1)]
            sv, co = sim.expected(a, b, ci)
            if wrong == (c, j):
                sv ^= 1
            bits = [(sv >> i) & 1 for i in range(8)] + [1 - ((sv >> i) & 1) for i in range(8)] + [co, 1 - co]
            cols += [vdd * x for x in bits]
        lines.append(" ".join(f"{t * 1e-9:.9e} {v:.6e}" for v in cols))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return vecs[:cuts[-1][1]]


def test_copy_columns_map_back_and_a_planted_error_is_caught(tmp_path):
    """wrdata of 3 copies (10 vectors: 3 + 3 + 4): sim._split puts every copy's rows
    back at their place in the order and sim.check passes; one wrong sum in copy 1's
    second vector is reported at exactly that vector's index."""
    period, phases, vdd = 11.0, 4, 1.8
    cuts = sim.slices(10, 3)
    p = str(tmp_path / "ok.txt")
    vecs = _wrdata(p, cuts, phases, period, vdd)
    samples = sim._split(p, cuts, phases, period, "log")
    assert len(samples) == 10
    assert sim.check(vecs, samples, vdd, period, phases)["problems"] == []
    bad = str(tmp_path / "bad.txt")
    _wrdata(bad, cuts, phases, period, vdd, wrong=(1, 1))
    probs = sim.check(vecs, sim._split(bad, cuts, phases, period, "log"), vdd, period, phases)["problems"]
    k = cuts[1][0] + 1
    assert probs and all(x.startswith(f"k={k} ") for x in probs), probs
    # read as one copy, the same file is caught too (the columns are not where one copy puts them)
    with pytest.raises(sim.SimError):
        sim._split(p, [(0, 10)], phases, period, "log")


def test_slice_check_and_deck_readback_fail_on_damage(monkeypatch):
    """Overlapping, gapped or short slices are refused; a deck whose copy 1 drives copy
    0's A[0] reads back as a different vector list."""
    for bad in ([(0, 6), (5, 10)], [(0, 4), (5, 10)], [(0, 5), (5, 9)], [(0, 5), (5, 5), (5, 10)]):
        with pytest.raises(sim.SimError, match="slices"):
            sim.check_slices(bad, 10)
    monkeypatch.setattr(sim, "slices", lambda n, c: [(0, n // 2 + 1), (n // 2, n)])
    with pytest.raises(sim.SimError, match="partition"):
        sim.deck("m.spice", tile.MACRO, _PORTS, "tt", sim.exhaustive()[:10], 11.0, 4, "o.txt", copies=2)
    monkeypatch.undo()
    vecs = sim.exhaustive()[100:120]
    text = sim.deck("m.spice", tile.MACRO, _PORTS, "tt", vecs, 11.0, 4, "o.txt", copies=2, pulse=False)
    src = sim.deck_sources(text)
    joined = re.sub(r"\n\+ ", " ", text)
    damaged = joined
    for rail in ("A[7]", "A_N[7]"):                  # copy 1 driven with copy 0's A[7] pair
        n0, n1 = sim.copy_node(rail, 0, 2), sim.copy_node(rail, 1, 2)
        assert src[n0] != src[n1]
        damaged = damaged.replace(f"V{n1} {n1} 0 {src[n1]}", f"V{n1} {n1} 0 {src[n0]}", 1)
    assert damaged != joined
    assert _driven(joined, 2, 10, 11.0, 1.8) == {0: vecs[:10], 1: vecs[10:]}
    got = _driven(damaged, 2, 10, 11.0, 1.8)
    assert got[0] + got[1] != vecs


def test_history_needs_one_pwl_copy():
    """--history trials: the PWL sources carry the earlier vectors before t = 0 and still
    drive the trial's own vectors at its strobes; refused with copies or PULSE."""
    vecs = sim.exhaustive()[:60]
    text = sim.deck("m.spice", tile.MACRO, _PORTS, "tt", vecs[50:], 11.0, 4, "o.txt", history=vecs[:50])
    assert "-550.0000n" in text
    assert _driven(text, 1, 10, 11.0, 1.8) == {0: vecs[50:]}
    with pytest.raises(sim.SimError, match="history"):
        sim.deck("m.spice", tile.MACRO, _PORTS, "tt", [(0, 0, 0)] * 4, 11.0, 4, "o.txt", copies=2,
                 history=[(1, 1, 1)])


def test_bad_netlist_is_named(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt nt_dcv__adder8 A B VPWR VGND\n.ends\n")
    with pytest.raises(sim.SimError, match="differ"):
        sim.subckt_ports(str(p), "nt_dcv__adder8")
    with pytest.raises(sim.SimError, match="no .subckt"):
        sim.subckt_ports(str(p), "other")


def test_unknown_corner_is_named(tmp_path):
    with pytest.raises(exhaustive.ProofError, match="unknown corner"):
        exhaustive.prove("zz", [(0, 0, 0)], 1, 2, str(tmp_path))


# ---------------------------------------------------------------- CI subset on the extracted netlist
@needs_spice
@needs_iverilog
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_ci_subset(built, corner, tmp_path):
    vecs = exhaustive.subset_vectors()
    r = exhaustive.prove(corner, vecs, 2, exhaustive.SUBSET_PHASES, str(tmp_path), progress=print)
    assert r["ok"], r["problems"][:10]
    assert r["n_problems"] == 0
    # the period must cover the slowest settle seen, with margin
    assert r["period_ns"] >= exhaustive.MIN_MARGIN * r["settle_bound_ns"], r["settle_bound_ns"]


@needs_signoff
def test_pins_on_drawing_and_labelled(built):
    """Every macro pin shape lies on its drawn metal and carries its label; the
    pins are exactly the ports of the hand-written netlist."""
    import klayout.db as db
    from nesttile.macro.geometry import layer_gds
    lay = db.Layout()
    lay.read(flow.gds_path())
    top = lay.cell(tile.MACRO)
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

_libs = [os.path.join(char.LIBDIR, char.lib_file(c)) for c in exhaustive.PERIOD]


def test_macro_liberty_committed_and_dual_rail():
    """Both corner files exist; every pin names its other rail as complementary_pin;
    every output rail has arcs from every input pair that reaches it, related to
    BOTH rails of the pair."""
    import re
    for p in _libs:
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


@requires("sta")
def test_macro_liberty_read_by_opensta(tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in _libs) + 'puts "MACRO_LIB_OK"\nexit\n')
    import subprocess
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert "MACRO_LIB_OK" in out and not re.search(r"(?i)warning|error", out), out[-2000:]


@pytest.fixture(scope="module")
def arc_res(built, tmp_path_factory):
    require("ngspice", "pdk")
    return char.arc_simulate("tt", str(tmp_path_factory.mktemp("macro_arc")))


@needs_spice
def test_macro_arc_resimulated_matches_liberty(arc_res):
    """One characterisation deck (carry-in pair, middle slew and load: the full
    ripple to every output rail) re-simulated on the extracted netlist: every
    delay and transition within 10 % of the committed tt Liberty."""
    r = char.arc_compare(arc_res, os.path.join(char.LIBDIR, char.lib_file("tt")))
    assert r["compared"] >= 36 and not r["bad"], r


@needs_spice
def test_macro_arc_check_catches_halved_delay(arc_res, tmp_path):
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


def test_macro_datasheet_equals_regenerated():
    from nesttile.macro import datasheet
    assert datasheet.main(["--check"]) == 0


def test_macro_datasheet_missing_view_is_named(monkeypatch, tmp_path):
    from nesttile.macro import datasheet
    monkeypatch.setattr(datasheet, "LEF", str(tmp_path / "nope.lef"))
    with pytest.raises(datasheet.DatasheetError, match="nope.lef: missing"):
        datasheet.text()


def test_macro_liberty_check_finds_a_changed_entry(tmp_path):
    """char.check (make adder-liberty) compares regenerated files with the committed
    ones: identical copies pass, one doubled input capacitance is named, a
    missing file is named."""
    for c in exhaustive.PERIOD:
        shutil.copy(os.path.join(char.LIBDIR, char.lib_file(c)), tmp_path)
    assert char.check(str(tmp_path)) == []
    p = tmp_path / char.lib_file("ss")
    text = p.read_text()
    m = re.search(r'pin \("CI"\) \{\s*direction : "input";\s*capacitance : ([0-9.]+);', text)
    p.write_text(text[:m.start(1)] + f"{2 * float(m.group(1)):.6f}" + text[m.end(1):])
    bad = char.check(str(tmp_path))
    assert len(bad) == 1 and "CI" in bad[0] and "capacitance" in bad[0], bad
    os.remove(tmp_path / char.lib_file("tt"))
    assert any("missing" in b for b in char.check(str(tmp_path)))


def test_macro_side_states_all_sensitise_the_full_ripple():
    """Every side state the macro Liberty takes the worst of toggles S[i..7] and CO from group
    A[i] / B[i] (and from CI), and the variants differ in the rails they hold."""
    from nesttile.macro import char as mchar
    for g in mchar.groups():
        _, _, i = mchar.group_pins(g)
        rails = []
        for v in mchar.variants(g):
            side, tog = mchar.side_state(g, v)
            assert sorted(o for o, _ in tog) == sorted(
                [f"S[{j}]" for j in range(i, 8)] + [f"S_N[{j}]" for j in range(i, 8)] + ["CO", "CO_N"]), (g, v)
            rails.append(tuple(sorted(side.items())))
        assert len(set(rails)) == len(rails) == (2 if g == "CI" or i == 7 else 4), g
    with pytest.raises(mchar.CharError, match="not one of"):
        mchar.side_state("CI", "p10k")
