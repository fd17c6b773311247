"""The library in a routed block (issue 7): P&R, taps, STA + dual-rail check,
merged GDS through Magic / KLayout DRC and netgen LVS, and the planted faults
each check must catch (mux2 select/data swap, an open rail, missing taps,
a DRC error, an overlap)."""
import os
import re

import klayout.db as db
import pytest

from nesttile import library
from nesttile.pnr import block, dualrail
from nesttile.signoff import kdrc, magic

NETLIST = block.NETLIST
MUX_LINE = re.compile(r"(nt_dcv__mux2_1\s+u_m\s*\(\.S\()sel_t(\), \.S_N\()sel_f(\), \.D0\()s0_t(\), \.D0_N\()s0_f")


def planted(tmp_path, name, old, new, count=1):
    text = open(NETLIST).read()
    if isinstance(old, re.Pattern):
        out, n = old.subn(new, text)
    else:
        n = text.count(old)
        out = text.replace(old, new)
    assert n == count, f"planting {name}: pattern found {n} times"
    p = tmp_path / f"{name}.v"
    p.write_text(out)
    return str(p)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    w = tmp_path_factory.mktemp("block")
    return block.run_block(str(w), threads=2)


# ---------------------------------------------------------------- the block
def test_block_uses_every_leaf_cell(run):
    used = set(run["masters"])
    missing = [n for n in library.names() if n not in used]
    assert not missing, f"library cells not in the routed block: {missing}"


def test_block_routed_and_placed_clean(run):
    assert run["drvs"] == 0
    assert run["placement_problems"] == []
    assert run["wirelength_um"] > 0 and run["instances"] > run["logic_instances"] > 20


def test_block_taps_within_lu_distance(run):
    t = run["taps"]
    assert t["ok"], t["problems"]
    assert t["worst_um"] < 15.0
    # tapcell -distance 7: every row has its own taps
    assert t["worst_own_row_um"] is not None and t["worst_own_row_um"] < 15.0


def test_block_sta_both_corners(run):
    assert set(run["slack_ns"]) == {"tt", "ss"}
    assert run["slack_ns"]["ss"] < run["slack_ns"]["tt"]      # ss is the slow corner


def test_block_dualrail(run):
    dr = run["dualrail"]
    assert dr["ok"], dr["errors"]
    timed = [p for p in dr["pairs"] if "constant" not in p]
    assert len(timed) >= 10
    for p in timed:
        for s in ("tt", "ss"):
            a = p["arrival"][s]
            assert a["pair"] == max(a["rails"].values())
    assert any(p.get("constant") == 0 for p in dr["pairs"])   # the tied polarity input


def test_block_drc_and_lvs(run):
    assert run["drc"]["magic"] == 0, run["drc"]["magic_rules"]
    assert run["drc"]["klayout"] == 0, run["drc"]["klayout_rules"]
    assert run["lvs"]["match"], run["lvs"]["reasons"]


def test_platform_lef_is_current():
    with open(block.PLATFORM_LEF) as f:
        assert f.read() == block.platform_lef_text(), \
            "platform/nt_dcv/nt_dcv.lef is stale: python -m nesttile.pnr.block --update-lef"


# ---------------------------------------------------------------- planted faults
def test_mux2_select_data_swap_fails_lvs(run, tmp_path):
    """The routed layout against a netlist whose mux2 has S/S_N and D0/D0_N swapped."""
    bad = planted(tmp_path, "mux_swap", MUX_LINE, r"\1s0_t\2s0_f\3sel_t\4sel_f")
    r = block.lvs_block(None, block.TOP, bad, str(tmp_path / "lvs_swap"),
                        layout_spice=run["lvs"]["layout_spice"])
    assert not r["match"]
    assert any("mux2" in x for x in r["reasons"]), r["reasons"]
    # and the intended netlist still matches the same extraction
    ok = block.lvs_block(None, block.TOP, NETLIST, str(tmp_path / "lvs_ok"),
                         layout_spice=run["lvs"]["layout_spice"])
    assert ok["match"], ok["reasons"]


def test_dualrail_open_output_rail(tmp_path):
    bad = planted(tmp_path, "open_out", ".Y(s1_t), .Y_N(s1_f));", ".Y(s1_t), .Y_N());")
    r = dualrail.check(bad, block.TOP, str(tmp_path / "sta"))
    assert not r["ok"]
    assert any("u_s1" in e and "only one rail connected (Y_N is open)" in e for e in r["errors"]), r["errors"]
    assert any("s1_f is not driven" in e for e in r["errors"]), r["errors"]


def test_dualrail_open_input_rail(tmp_path):
    bad = planted(tmp_path, "open_in", "u_m  (.S(sel_t), .S_N(sel_f), .D0(s0_t), .D0_N(s0_f)",
                  "u_m  (.S(sel_t), .S_N(sel_f), .D0(s0_t), .D0_N()")
    r = dualrail.check(bad, block.TOP, str(tmp_path / "sta"))
    assert not r["ok"]
    assert any("u_m" in e and "D0_N is open" in e for e in r["errors"]), r["errors"]


def test_dualrail_untimed_rail(tmp_path):
    """A rail driven by a tie while its partner is a signal: one rail untimed."""
    bad = planted(tmp_path, "untimed", "nt_dcv__tiehi_1 u_hi (.HI(pol_f));",
                  "nt_dcv__tiehi_1 u_hi (.HI(pol_f));\n  nt_dcv__tielo_1 u_lo2 (.LO(x_f));\n"
                  "  nt_dcv__xor2_1 u_x (.A(sel_b), .A_N(x_f), .B(pol_t), .B_N(pol_f), .Y(xo), .Y_N(xo_n));")
    r = dualrail.check(bad, block.TOP, str(tmp_path / "sta"))
    assert not r["ok"]
    assert "pair sel_b/x_f: one rail is a tie constant, the other a signal" in r["errors"], r["errors"]
    # downstream, OpenSTA propagates the constant: xo_n is constant, so only xo is timed
    for s in ("tt", "ss"):
        assert any(f"scene {s}: rail(s) xo_n not timed" in e for e in r["errors"]), r["errors"]


def test_dualrail_same_tie_both_rails(tmp_path):
    bad = planted(tmp_path, "tie", "nt_dcv__tielo_1 u_lo (.LO(pol_t));", "nt_dcv__tiehi_1 u_lo (.HI(pol_t));")
    r = dualrail.check(bad, block.TOP, str(tmp_path / "sta"))
    assert any("not complementary" in e for e in r["errors"]), r["errors"]


def test_netlist_errors(tmp_path):
    p = tmp_path / "x.v"
    p.write_text("module m (a); input a; nt_dcv__nand9_1 u (.A(a)); endmodule\n")
    with pytest.raises(dualrail.NetlistError, match="not a cell"):
        dualrail.read_verilog(str(p))
    p.write_text("module m (a); input a; nt_dcv__inv_1 u (.Q(a)); endmodule\n")
    with pytest.raises(dualrail.NetlistError, match="no pin"):
        dualrail.read_verilog(str(p))
    p.write_text("module m (a); input [1:0] a; endmodule\n")
    with pytest.raises(dualrail.NetlistError, match="bus"):
        dualrail.read_verilog(str(p))
    with pytest.raises(dualrail.NetlistError, match="not found"):
        dualrail.read_verilog(str(tmp_path / "none.v"))


def _def_without(def_text, pattern):
    return "\n".join(l for l in def_text.splitlines() if not re.search(pattern, l)) + "\n"


def test_tap_check_fails_without_taps(run, tmp_path):
    text = open(run["def_path"]).read()
    p = tmp_path / "notaps.def"
    p.write_text(_def_without(text, r"^\s*- TAP_\S+ nt_dcv__tapvpwrvgnd_1"))
    gds = {n: os.path.join(os.path.dirname(run["def_path"]), "gds", f"{n}.gds") for n in library.names()}
    t = block.check_taps(str(p), gds)
    assert not t["ok"] and t["problems"]


def test_legal_check_finds_overlap(run, tmp_path):
    text = open(run["def_path"]).read()
    comps = re.findall(r"^\s*- (u_\w+) (\S+) \+ PLACED \( (\d+) (\d+) \) (\S+) ;", text, re.M)
    (a, _, ax, ay, ao), (b, mb, bx, by, bo) = comps[0], comps[1]
    moved = re.sub(rf"(- {b} {mb} \+ PLACED \( )\d+ \d+ \) \S+", rf"\g<1>{ax} {ay} ) {ao}", text)
    p = tmp_path / "overlap.def"
    p.write_text(moved)
    probs = block.check_legal(str(p), block.macro_sizes())
    assert any("overlaps" in x for x in probs), probs


def test_block_drc_sees_planted_faults(run, tmp_path):
    """The merged GDS with its taps removed and a 0.05 um met2 square added:
    Magic reports latch-up (LU) and met2, KLayout the met2 square."""
    ly = db.Layout()
    ly.read(run["gds"])
    top = ly.cell(block.TOP)
    tap = ly.cell(library.names("WELLTAP")[0])
    for inst in list(top.each_inst()):
        if inst.cell_index == tap.cell_index():
            inst.delete()
    x, y = top.bbox().right + 1000, top.bbox().center().y        # clear of every other shape
    top.shapes(ly.layer(69, 20)).insert(db.Box(x, y, x + 50, y + 50))
    p = str(tmp_path / "damaged.gds")
    ly.write(p)
    m = magic.drc(p, block.TOP, str(tmp_path / "m"))
    k = kdrc.drc(p, block.TOP, str(tmp_path / "k"))
    assert m["count"] > 0 and any("LU" in r for r in m["rules"]), m["rules"]
    assert any("m2" in r.lower() or "met2" in r.lower() for r in m["rules"]), m["rules"]
    assert k["count"] > 0, k["rules"]


# ---------------------------------------------------------------- the adder hard macro (issue 7)
MACRO = "nt_dcv__adder8d"          # the dense variant, as block.v names it
FAST = "nt_dcv__adder8f"           # the fast variant: same ports, swapped in by --adder
OPERAND_A = "      .A   ({ma7_t, ma6_t, ma5_t, ma4_t, ma3_t, ma2_t, ma1_t, ma0_t}),\n" \
            "      .A_N ({ma7_f, ma6_f, ma5_f, ma4_f, ma3_f, ma2_f, ma1_f, ma0_f}),"


def _macro_info():
    return dualrail.macros()[MACRO]


def test_macro_pins_from_lef():
    m = _macro_info()
    assert len(m["inputs"]) == 34 and len(m["outputs"]) == 18
    assert ("A[3]", "A_N[3]") in m["pairs"] and ("S[7]", "S_N[7]") in m["pairs"]
    assert ("CI", "CI_N") in m["pairs"] and ("CO", "CO_N") in m["pairs"]
    assert len(m["pairs"]) == 26                     # every signal pin is in a pair
    assert m["buses"]["B_N"] == list(range(7, -1, -1))


def test_block_netlist_instantiates_macro():
    nl = dualrail.read_verilog(NETLIST, block.TOP)
    add = [i for i in nl["instances"] if i["cell"] == MACRO]
    assert len(add) == 1
    conn = add[0]["conn"]
    assert len(conn) == 52 and all(conn.values())    # every signal pin of the macro connected
    assert conn["A[4]"] == "ma4_t" and conn["A_N[4]"] == "ma4_f" and conn["CI_N"] == "cin_f"
    assert conn["B[7]"] == "pol_f" and conn["S_N[2]"] == "ss2_f" and conn["CO"] == "co_t"
    pairs, errors = dualrail.structure(nl)
    assert not errors, errors
    where = [w for ws in pairs.values() for w in ws]
    assert sum(f"u_add ({MACRO})" in w for w in where) == 26


def test_macro_placed_in_def(run):
    d = block.read_def(run["def_path"])
    comps = [c for c in d["comps"] if c[1] == MACRO]
    assert len(comps) == 1
    inst, _, x, y, orient = comps[0]
    text = open(run["def_path"]).read()
    assert re.search(rf"- {inst} {MACRO} \+ FIXED \( {x} {y} \) {orient} ;", text)
    w, h = (v * d["units"] // 1000 for v in block.adder_macro()["size"])
    assert run["macro_placed"]["inst"] == inst == "u_add"
    # the macro's row is cut under it; whole rows below and above run over it, and the
    # macro is mirrored as those rows are (FS row above an N row: VPWR at its bottom)
    assert not [r for r in d["spans"] if r[2] == y and r[0] < x + w and x < r[1]]
    below = [r for r in d["spans"] if r[2] == y - h and r[0] <= x and x + w <= r[1]]
    above = [r for r in d["spans"] if r[2] == y + h and r[0] <= x and x + w <= r[1]]
    assert below and above
    assert {"N": "S", "FS": "FS"}.get(below[0][3]) != orient        # mirrored w.r.t. the row below
    assert orient == "FS" and below[0][3] == "N"
    assert run["placement_problems"] == []


def _nets(def_text):
    sec = re.search(r"^NETS \d+ ;(.*?)^END NETS", def_text, re.M | re.S).group(1)
    return [s for s in sec.split(";") if s.strip()]


def test_macro_pins_routed(run):
    """Every signal pin of the macro is on a routed net of the DEF, and the router
    reported no violation (LVS proves the wires reach the pins: test_block_drc_and_lvs)."""
    text = open(run["def_path"]).read()
    m = _macro_info()
    pins = set(m["inputs"] + m["outputs"])
    seen = set()
    for stmt in _nets(text):
        here = set(re.findall(r"\(\s*u_add\s+(\S+)\s*\)", stmt))
        if not here:
            continue
        assert "+ ROUTED" in stmt and re.search(r"\bmet[1-5]\b", stmt), stmt[:200]
        seen |= here
    assert seen == pins, sorted(pins ^ seen)
    assert run["macro_pins"] == dict(routed=52, signal=52)
    assert run["drvs"] == 0


def test_macro_powered_by_follow_pins(run):
    """The macro's met1 rails lie on met1 follow-pins of the right nets that span it."""
    text = open(run["def_path"]).read()
    p = run["macro_placed"]
    x0, y0 = round(p["x_um"] * 1000), round(p["y_um"] * 1000)
    w, h = block.adder_macro()["size"]
    sec = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S).group(1)
    fp = {}
    for net, body in re.findall(r"-\s+(VPWR|VGND)\b(.*?)(?=^\s*- |\Z)", sec, re.M | re.S):
        for xa, ya, xb, yb in re.findall(r"met1 480 \+ SHAPE FOLLOWPIN \( (\d+) (\d+) \) \( (\d+) (\d+) \)", body):
            fp.setdefault(int(ya), []).append((net, int(xa), int(xb)))
    # FS: the LEF's VPWR (top) is at the bottom, VGND at the top
    for y, net in ((y0, "VPWR"), (y0 + h, "VGND")):
        assert any(n == net and a <= x0 and x0 + w <= b for n, a, b in fp.get(y, [])), (y, fp.get(y))


def test_macro_cut_obstructions():
    """The cuts the macro's LEF leaves out are obstructions for the router, all inside it."""
    m = block.adder_macro()
    obs = block.macro_cut_obstructions(m, block.macro_gds(m), 10.0, 4.76, "MX")
    ly = db.Layout()
    ly.read(block.macro_gds(m))
    n_via2 = db.Region(ly.cell(MACRO).begin_shapes_rec(ly.layer(69, 44))).merged().count()
    assert n_via2 > 0 and sum(o[0] == "via2" for o in obs) == n_via2
    w, h = m["size"]
    for _, a, b, c, d in obs:
        assert 10000 <= a < c <= 10000 + w and 4760 - 300 <= b < d <= 4760 + h + 300


def test_lvs_reference_has_macro(run):
    ref = open(run["lvs"]["reference"]).read()
    assert re.search(rf"^\.subckt {MACRO} A\[0\]", ref, re.M)
    assert re.search(rf"^Xu_add .* {MACRO}$", ref, re.M)
    assert ".include" not in ref.lower()
    lay = open(run["lvs"]["layout_spice"]).read()
    assert MACRO in lay


def test_macro_operand_swap_fails_lvs(run, tmp_path):
    """A[4] / A_N[4] of the macro swapped in a copy of the netlist (a legal dual-rail
    inversion, so the dual-rail check accepts it): LVS against the routed layout fails."""
    bad = planted(tmp_path, "macro_swap", OPERAND_A,
                  OPERAND_A.replace("ma4_t, ma3_t", "ma4_f, ma3_t").replace("ma4_f, ma3_f", "ma4_t, ma3_f"))
    _, errs = dualrail.structure(dualrail.read_verilog(bad, block.TOP))
    assert not errs
    r = block.lvs_block(None, block.TOP, bad, str(tmp_path / "lvs_macro_swap"),
                        layout_spice=run["lvs"]["layout_spice"])
    assert not r["match"]
    assert any("adder8" in x and "A[4]" in x for x in r["reasons"]), [x[:300] for x in r["reasons"]]


def test_dualrail_macro_open_rail(tmp_path):
    """One rail of the macro's pairs left open: every pair is reported."""
    bad = planted(tmp_path, "macro_open",
                  "      .S_N ({ss7_f, ss6_f, ss5_f, ss4_f, ss3_f, ss2_f, ss1_f, ss0_f}),\n", "")
    bad2 = planted(tmp_path, "macro_open_ci", ".CI  (cin_t), .CI_N (cin_f),", ".CI  (cin_t),")
    _, errs = dualrail.structure(dualrail.read_verilog(bad, block.TOP))
    for i in range(8):
        assert f"u_add ({MACRO}) S[{i}]/S_N[{i}]: only one rail connected (S_N[{i}] is open)" in errs, errs
        assert any(f"rail ss{i}_f is not driven" in e for e in errs), errs
    _, errs = dualrail.structure(dualrail.read_verilog(bad2, block.TOP))
    assert f"u_add ({MACRO}) CI/CI_N: only one rail connected (CI_N is open)" in errs, errs


def test_macro_bus_connection_errors(tmp_path):
    bad = planted(tmp_path, "narrow", "({ma7_t, ma6_t, ", "({ma6_t, ")
    with pytest.raises(dualrail.NetlistError, match=r"A\[7:0\] is 8 bits wide, the concatenation has 7"):
        dualrail.read_verilog(bad, block.TOP)
    bad = planted(tmp_path, "scalar", ".CO  (co_t)", ".CO  ({co_t})")
    with pytest.raises(dualrail.NetlistError, match="pin CO is not a bus"):
        dualrail.read_verilog(bad, block.TOP)
    bad = planted(tmp_path, "whole", "      .B   ({pol_f, mb6_t, mb5_t, mb4_t, mb3_t, mb2_t, mb1_t, mb0_t}),",
                  "      .B   (b0_t),")
    with pytest.raises(dualrail.NetlistError, match="needs a concatenation"):
        dualrail.read_verilog(bad, block.TOP)


def test_macro_liberty_missing_is_named(tmp_path, monkeypatch, capsys):
    """Without the macro's Liberty files STA cannot run: a one-line error naming them."""
    d = tmp_path / "adder8"
    d.mkdir()
    lef = _macro_info()["lef"]
    (d / os.path.basename(lef)).write_text(open(lef).read())
    monkeypatch.setattr(dualrail, "MACRO_LEF_GLOB", str(d / "*.lef"))
    rc = dualrail.main([NETLIST, block.TOP, "--workdir", str(tmp_path / "sta")])
    err = capsys.readouterr().err
    assert rc == 1
    assert "Traceback" not in err
    assert f"{MACRO}_tt_025C_1v80.lib" in err and f"{MACRO}_ss_100C_1v60.lib" in err


def test_merge_refuses_differing_leaf_in_macro_gds(run, tmp_path):
    from nesttile.pnr import merge
    m = block.adder_macro()
    ly = db.Layout()
    ly.read(block.macro_gds(m))
    ly.cell("nt_dcv__xor3u_1").shapes(ly.layer(69, 20)).insert(db.Box(3000, 1000, 3200, 1200))
    p = str(tmp_path / "bad_adder8.gds")
    ly.write(p)
    gds = [os.path.join(os.path.dirname(run["def_path"]), "gds", f"{n}.gds") for n in library.names()]
    with pytest.raises(merge.MergeError, match="nt_dcv__xor3u_1 .* differs"):
        merge.load_cells(gds + [p])
    lib = merge.load_cells(gds + [block.macro_gds(m)])         # the real one: taken once
    assert lib.cell(MACRO) is not None and len([c for c in lib.each_cell() if c.name == "nt_dcv__xor3u_1"]) == 1


def test_legal_check_finds_cell_on_macro(run, tmp_path):
    text = open(run["def_path"]).read()
    p = run["macro_placed"]
    x, y = round(p["x_um"] * 1000) + 10 * 460, round(p["y_um"] * 1000)
    m = re.search(r"^\s*- (u_\w+) (\S+) \+ PLACED \( \d+ \d+ \) (\S+) ;", text, re.M)
    moved = text.replace(m.group(0), f"    - {m.group(1)} {m.group(2)} + PLACED ( {x} {y} ) {m.group(3)} ;")
    f = tmp_path / "on_macro.def"
    f.write_text(moved)
    sizes = block.macro_sizes()
    sizes[MACRO] = block.adder_macro()["size"]
    probs = block.check_legal(str(f), sizes)
    assert any(m.group(1) in x and "u_add" in x and "overlaps" in x for x in probs), probs
    assert any(m.group(1) in x and "not inside a row" in x for x in probs), probs


def _drop_timing(lib_text, pin):
    """Liberty text with every timing() group of pin `pin` removed."""
    m = re.search(r'pin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', lib_text)
    assert m, f"no pin {pin}"

    def group_end(i):                      # i: index of an opening brace
        depth = 0
        for j in range(i, len(lib_text)):
            depth += {"{": 1, "}": -1}.get(lib_text[j], 0)
            if depth == 0:
                return j + 1
        raise AssertionError("unbalanced Liberty")
    start, end = m.end() - 1, group_end(m.end() - 1)
    body = lib_text[start:end]
    out, n = body, 0
    while True:
        t = re.search(r"timing\s*\(\s*\)\s*\{", out)
        if not t:
            break
        depth, k = 0, t.end() - 1
        for j in range(k, len(out)):
            depth += {"{": 1, "}": -1}.get(out[j], 0)
            if depth == 0:
                break
        out = out[:t.start()] + out[j + 1:]
        n += 1
    assert n > 0, f"pin {pin} has no timing group"
    return lib_text[:start] + out + lib_text[end:]


def test_block_macro_timed(run):
    """The macro's arcs are in the timing: its sum and carry pairs are timed in both
    scenes, and its carry ripples (S[7] later than S[0])."""
    pairs = {(p["true"], p["comp"]): p for p in run["dualrail"]["pairs"]}
    for i in range(8):
        assert (f"ss{i}_t", f"ss{i}_f") in pairs
    for s in ("tt", "ss"):
        arr = {i: pairs[(f"ss{i}_t", f"ss{i}_f")]["arrival"][s]["pair"] for i in range(8)}
        assert arr[7] > arr[0], (s, arr)
        assert pairs[("co_t", "co_f")]["arrival"][s]["pair"] > arr[0]
    assert "u_add" in run["sta_paths"]["ss"]


def test_dualrail_macro_rail_untimed(tmp_path, monkeypatch):
    """The macro's Liberty without the arcs of S_N[3] (copies in tmp_path): the pair
    ss3_t / ss3_f has one rail untimed, in both scenes."""
    m = _macro_info()
    d = tmp_path / "adder8"
    d.mkdir()
    (d / os.path.basename(m["lef"])).write_text(open(m["lef"]).read())
    for p in dualrail.macro_libs(m).values():
        (d / os.path.basename(p)).write_text(_drop_timing(open(p).read(), "S_N[3]"))
    monkeypatch.setattr(dualrail, "MACRO_LEF_GLOB", str(d / "*.lef"))
    r = dualrail.check(NETLIST, block.TOP, str(tmp_path / "sta"))
    assert not r["ok"]
    for s in ("tt", "ss"):
        assert any(f"pair ss3_t/ss3_f" in e and f"scene {s}: rail(s) ss3_f not timed" in e
                   for e in r["errors"]), r["errors"]
    assert not any("ss2_t/ss2_f" in e for e in r["errors"]), r["errors"]


def test_dualrail_macro_operand_tied_one_rail(tmp_path):
    """One rail of a macro operand pair from a tie, the other a signal: reported."""
    bad = planted(tmp_path, "macro_tie_rail", "      .B_N ({pol_t, mb6_f,", "      .B_N ({pol_t, pol_t,")
    r = dualrail.check(bad, block.TOP, str(tmp_path / "sta"))
    assert not r["ok"]
    assert "pair mb6_t/pol_t: one rail is a tie constant, the other a signal" in r["errors"], r["errors"]
    assert any("net pol_t is paired with mb6_t here but with pol_f elsewhere" in e for e in r["errors"]), r["errors"]


# ---------------------------------------------------------------- the other adder variant (issue 14)
def test_block_netlist_names_the_dense_adder():
    assert block.adder_macro()["name"] == MACRO
    assert block.adder_macro()["lef"].endswith(f"macro/adder8/{MACRO}.lef")


def test_swap_adder_variant(tmp_path):
    p = block.swap_adder(NETLIST, "f", str(tmp_path))
    text = open(p).read()
    assert f"{FAST} u_add (" in text and f"{MACRO} u_add (" not in text
    assert block.adder_macro(p)["name"] == FAST
    nl = dualrail.read_verilog(p, block.TOP)
    pairs, errors = dualrail.structure(nl)
    assert not errors, errors
    with pytest.raises(block.BlockError, match="unknown adder variant 'x'"):
        block.swap_adder(NETLIST, "x", str(tmp_path))
    plain = planted(tmp_path, "no_adder", f"{MACRO} u_add (", "nt_dcv__notanadder u_add (")
    with pytest.raises(block.BlockError, match="instantiates no adder macro variant"):
        block.swap_adder(plain, "d", str(tmp_path))


def test_two_adder_macros_are_refused(tmp_path):
    text = open(NETLIST).read()
    i = text.index(f"  {MACRO} u_add (")
    j = text.index(");", i) + 2
    two = text[:j] + "\n" + text[i:j].replace(f"{MACRO} u_add", f"{FAST} u_add2") + text[j:]
    p = tmp_path / "two.v"
    p.write_text(two)
    with pytest.raises(block.BlockError, match="instantiates 2 hard macros"):
        block.adder_macro(str(p))


@pytest.fixture(scope="module")
def run_fast(tmp_path_factory):
    """The same block with the fast adder swapped in (a user picking speed over area)."""
    w = tmp_path_factory.mktemp("block_fast")
    return block.run_block(str(w), block.swap_adder(NETLIST, "f", str(w)), threads=2)


def test_block_with_fast_adder_signs_off(run_fast):
    """The fast variant through the block chain: placed, routed, DRC 0 / 0, LVS match,
    taps, dual-rail structure; STA in both scenes once its Liberty covers both corners,
    until then a one-line error naming the missing file (FIGURES.md liberty-adder8f-ss)."""
    from nesttile.macro import variant
    r = run_fast
    assert r["macro_placed"]["master"] == FAST and r["macro_pins"] == dict(routed=52, signal=52)
    assert r["drvs"] == 0 and r["placement_problems"] == [] and r["taps"]["ok"]
    assert r["drc"]["magic"] == 0 and r["drc"]["klayout"] == 0
    assert r["lvs"]["match"], r["lvs"]["reasons"]
    missing = [c for c in ("tt", "ss") if c not in variant.get(FAST).lib_corners]
    if missing:
        assert r["sta_error"] and all(f"{FAST}_{c}_" in r["sta_error"] for c in missing), r["sta_error"]
    else:
        assert r["dualrail"]["ok"], r["dualrail"]["errors"]
        assert set(r["slack_ns"]) == {"tt", "ss"} and "u_add" in r["sta_paths"]["ss"]
