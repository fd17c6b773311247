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
    bad = planted(tmp_path, "open_in", ".D0(s0_t), .D0_N(s0_f)", ".D0(s0_t), .D0_N()")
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
