"""Phase 2 current-mode cells: the bias track rules, the swing check on the R+C netlists
and its planted fault (tail half as wide), the four-orientation abutment array."""
import os

import pytest

from nesttile import flow, library, rules
from nesttile.sim import cml


def _need_pex(*names):
    for n in names:
        if not flow.load("pex", n):
            pytest.fail(f"{n}: no R+C netlist in build/ (run `make cells` first: the CML checks need it)")


def test_bias_track_rules_checked(monkeypatch):
    monkeypatch.setitem(rules.TABLE, ("bias", "m1_y0"), (700, "tmpl.bias"))
    with pytest.raises(rules.RuleError, match="bias"):
        rules.check()


def test_bias_mcon_inside_track(monkeypatch):
    monkeypatch.setitem(rules.TABLE, ("bias", "mcon_y0"), (760, "tmpl.bias"))
    with pytest.raises(rules.RuleError, match="met1.4"):
        rules.check()


def test_cml_cells_listed_apart():
    assert set(library.cml_names()) >= {"nt_dcv__cmlbuf_1", "nt_dcv__cmlbias_1"}
    assert not set(library.cml_names()) & set(library.names())
    for n in library.cml_names():
        assert library.cell(n)["bias"] == "BIAS"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cml_swing_and_function(corner, tmp_path):
    for name in library.cml_names():
        if library.cell(name)["cls"] != "CML":
            continue
        _need_pex(name, cml.BIAS_CELL, cml.DRIVER)
        r = cml.check(name, corner, str(tmp_path / name))
        assert r["ok"], r["problems"]
        f = r["figures"]
        assert f["max_delay_ns"] and f["max_delay_ns"] > 0
        if f["stated_swing"] is not None:
            assert f["min_swing"] >= f["stated_swing"]
        # full-swing rails straight into a CML input (the drivers) resolve the pair too
        assert f["driver_min_swing"] >= cml.STATED[cml.DRIVER]["swing"][corner]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planted_half_tail_fails_swing(corner, tmp_path):
    for name in library.cml_names():
        c = library.cell(name)
        if c["cls"] != "CML" or not cml.STATED[name].get("swing"):
            continue
        _need_pex(name, cml.BIAS_CELL, cml.DRIVER)
        bad, n = cml.plant_half_tail(flow.load("pex", name)["spice"], str(tmp_path / f"{name}.spice"))
        assert n >= 1
        r = cml.check(name, corner, str(tmp_path / name), dut_netlist=bad)
        assert not r["ok"]
        assert any("below the stated minimum swing" in p for p in r["problems"]), r["problems"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bias_cell_window(corner, tmp_path):
    _need_pex(cml.BIAS_CELL)
    r = cml.check(cml.BIAS_CELL, corner, str(tmp_path))
    assert r["ok"], r["problems"]
    assert r["figures"]["supply_ua"] > 0


def test_corner_without_stated_figures_is_an_error(tmp_path, monkeypatch):
    _need_pex(cml.BIAS_CELL, cml.DRIVER)
    monkeypatch.setitem(cml.STATED, cml.DRIVER, dict(swing={"tt": 0.75}))
    with pytest.raises(cml.CmlCheckError, match="no stated minimum swing for corner 'ss'"):
        cml.check(cml.DRIVER, "ss", str(tmp_path))
    with pytest.raises(cml.CmlCheckError, match="unknown corner 'xx'"):
        cml.corner_params("xx")


def test_cml_array_has_four_orientations():
    import klayout.db as db
    a = flow.load("cmlarray", "cml_array")
    if not a:
        pytest.fail("no CML abutment array result (run `make cells`)")
    assert a["ok"] and a["magic"] == 0 and a["klayout"] == 0
    ly = db.Layout()
    ly.read(os.path.join(flow.BUILD, "drc", "cml_array", "cml_array.gds"))
    top = ly.cell("cml_array")
    kinds = {i.trans.rot for i in top.each_inst()}     # KLayout codes: 0 R0, 2 R180, 4 M0 (MX), 6 M90 (MY)
    assert {0, 2, 4, 6} <= kinds


@pytest.fixture(scope="module")
def routed_chain(tmp_path_factory):
    from nesttile.pnr import cmlchain
    for n in library.cml_names():
        if not os.path.isfile(os.path.join(library.cell_dir(n), f"{n}.lef")):
            pytest.fail(f"{n}: LEF not committed")
    d = tmp_path_factory.mktemp("cml_chain")
    return cmlchain.run(str(d), os.path.join(library.ROOT, "tests", "cases", "cml_chain_buf.v"), "cml_chain_buf")


def test_cml_chain_routed_with_bias(routed_chain):
    """The CML buffer chain (bias cell, four CML buffers, the converter) placed and routed by
    OpenROAD with the bias net connected, signed off: 0 DRVs, Magic / KLayout 0, LVS match.
    (The chain with the xor2, tests/cases/cml_chain.v, is a FIGURES.md row.)"""
    r = routed_chain
    assert r["bias_routed"]
    assert r["drvs"] == 0 and not r["placement_problems"] and r["taps"]["ok"]
    assert r["drc"]["magic"] == 0 and r["drc"]["klayout"] == 0, r["drc"]
    assert r["lvs"]["match"], r["lvs"]["reasons"]
    assert r["ok"]


def test_cml_chain_lvs_catches_a_cut_bias(routed_chain, tmp_path):
    """A reference with one buffer's BIAS on a net of its own must not match the routed
    layout: the chain's LVS can fail."""
    from nesttile.pnr import cmlchain
    from nesttile.signoff import lvs
    src = open(os.path.join(library.ROOT, "tests", "cases", "cml_chain_buf.v")).read()
    bad = src.replace(".Y(c3), .Y_N(c3_n), .BIAS(bias)", ".Y(c3), .Y_N(c3_n), .BIAS(bias_cut)")
    assert bad != src
    badv = tmp_path / "bad.v"
    badv.write_text(bad.replace("wire bias;", "wire bias, bias_cut;"))
    ref = cmlchain.reference(str(badv), "cml_chain_buf", str(tmp_path / "bad_ref.spice"))
    out = lvs.lvs(routed_chain["layout_spice"], "cml_chain_buf", ref, "cml_chain_buf", str(tmp_path / "lvs"))
    assert not out["match"]


def test_dcvsl_drives_cml_and_back(tmp_path):
    """DCVSL outputs drive CML inputs directly and the converter drives a DCVSL cell: R+C
    netlists of nt_dcv__xor2_1 -> cmlbuf -> cml2d -> nt_dcv__xor2_1 at tt and ss."""
    for corner in ("tt", "ss"):
        r = cml.mixed_chain(corner, str(tmp_path / corner))
        assert r["ok"], r["problems"]
        assert r["figures"]["cml_min_swing"] >= cml.STATED[cml.DRIVER]["swing"][corner]


def _cml_lib():
    from nesttile.views import cmllib
    return open(os.path.join(library.ROOT, "lib", f"{cmllib.name('tt')}.lib")).read()


@pytest.mark.parametrize("name", ["nt_dcv__cmlbuf_1", "nt_dcv__cmlxor2_1"])
def test_cml_arc_recheck(name, tmp_path):
    """One arc re-simulated in the swing-check bench (real CML driver, fan-out load) and read
    from the committed CML Liberty at the measured transition and load: within 10 %.
    (nt_dcv__cml2d_1 is not yet: FIGURES.md cml-arc-recheck.)"""
    _need_pex(name, cml.BIAS_CELL, cml.DRIVER)
    ok, det = cml.arc_recheck(name, "tt", str(tmp_path), _cml_lib())
    assert ok, det


def test_cml_arc_recheck_catches_a_wrong_table(tmp_path):
    """The same re-check against a Liberty whose cmlbuf delays are 1.5 x must fail."""
    import re
    _need_pex(cml.DRIVER, cml.BIAS_CELL)
    text = _cml_lib()
    i = text.index('cell ("nt_dcv__cmlbuf_1")')
    j = text.index('cell ("', i + 10)

    def scale(m):
        nums = ", ".join(f"{float(x) * 1.5:.6f}" for x in m.group(2).split(","))
        return f'{m.group(1)}"{nums}"'
    body = re.sub(r'(values \(|\\\n\s*)"([-0-9., e]+)"', scale, text[i:j])
    bad = text[:i] + body + text[j:]
    assert bad != text
    ok, det = cml.arc_recheck(cml.DRIVER, "tt", str(tmp_path), bad)
    assert not ok, det
