"""Density report (nesttile.reports.density), via-stack study
(nesttile.reports.viastack) and the PNG writer (nesttile.reports.pngplot)."""
import os
import struct
import zlib

import klayout.db as db
import pytest

from nesttile import library
from nesttile.build import build
from nesttile.reports import density as D
from nesttile.reports import pngplot as P
from nesttile.reports import viastack as V
from need import requires

needs_pdk = requires("pdk")
needs_spice = requires("ngspice", "pdk")
needs_magic = requires("magic", "klayout", "pdk")


# ---------------------------------------------------------------- density

def test_leaf_figures_from_layout():
    f = D.our_leaf("xor2_1")
    c = build("xor2_1")
    assert f["w"] == pytest.approx(c.W / 1000)
    assert f["h"] == pytest.approx(2.38)
    assert f["pins"] == sorted(library.cell("xor2_1")["inputs"] + library.cell("xor2_1")["outputs"])
    assert f["density"] == pytest.approx(len(f["pins"]) / (f["w"] * f["h"]))


def test_label_off_its_pin_is_an_error():
    c = build("xor2_1")
    c.text("li1.label", "STRAY", 10, 1200)          # no li1 pin shape there
    with pytest.raises(D.DensityError, match="STRAY"):
        D.layout_figures(c.layout, c.top)


def test_missing_outline_is_an_error():
    c = build("inv_1")
    c.top.shapes(c.L("outline")).clear()
    with pytest.raises(D.DensityError, match="outline"):
        D.layout_figures(c.layout, c.top)


def test_pins_must_match_the_registry(monkeypatch):
    def lose_a_label(name):
        c = build(name)
        for ld in ((67, 5), (68, 5)):
            sh = c.top.shapes(c.layout.layer(*ld))
            for s in list(sh.each()):
                if s.is_text() and s.text_string == "B_N":
                    sh.erase(s)
        return c
    monkeypatch.setattr(D, "build", lose_a_label)
    with pytest.raises(D.DensityError, match="registry"):
        D.our_leaf("xor2_1")


def test_tap_share():
    # a row segment of 2d - t um of logic carries exactly one tap of width t
    assert D.tap_share(2 * D.TAP_DISTANCE - 0.46, 0.46) == pytest.approx(0.46)
    assert D.tap_share(0.0, 0.46) == 0.0


@needs_pdk
def test_kit_cells_and_dual_rail_equivalent():
    sizes = D.kit_cells()
    fa, inv = D.kit_cell(sizes, "fa_1"), D.kit_cell(sizes, "inv_1")
    assert (fa["inputs"], fa["outputs"], fa["npins"]) == (3, 2, 5)
    assert fa["h"] == pytest.approx(2.72)
    o, io = D.dual_rail_equiv(fa, inv, False), D.dual_rail_equiv(fa, inv, True)
    assert o["n_inv"] == 2 and io["n_inv"] == 5
    assert o["area"] == pytest.approx(fa["area"] + 2 * inv["area"])
    assert io["npins"] == fa["npins"] + 5 * inv["npins"]
    with pytest.raises(D.DensityError, match="not in"):
        D.kit_cell(sizes, "no_such_cell_1")


@needs_pdk
def test_density_cli(tmp_path):
    out = tmp_path / "density.md"
    assert D.main([str(out)]) == 0
    text = out.read_text()
    for k in ("xor2_1", "maj3_1", "fa_1", "DR-eq", "full-adder bit"):
        assert k in text
    assert D.main([]) == 2
    assert D.main([str(out), "--bogus", "x"]) == 2


# ---------------------------------------------------------------- via stack: pure parts

def test_effective_resistance():
    res = [("a", "m", 10.0), ("m", "b", 20.0), ("m", "b", 20.0), ("x", "y", 5.0)]
    assert V.effective_r(res, {"a"}, {"b"}) == pytest.approx(20.0)
    # two sources shorted together: 10 || 30 in front of nothing else
    res2 = [("a1", "b", 10.0), ("a2", "b", 30.0)]
    assert V.effective_r(res2, {"a1", "a2"}, {"b"}) == pytest.approx(7.5)
    assert V.effective_r(res2, {"b"}, {"b", "a1"}) == 0.0
    with pytest.raises(V.ViaStackError, match="not connected"):
        V.effective_r(res, {"a"}, {"x"})


def test_spice_values():
    assert V.spice_value("0.123f") == pytest.approx(0.123e-15)
    assert V.spice_value("2.5k") == pytest.approx(2500)
    assert V.spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(V.ViaStackError):
        V.spice_value("abc")


def test_net_parasitics(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(".subckt t A Y VPWR VGND\n"
                 "X0 Y.t0 A.t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "R0 Y Y.t0 100\nR1 A A.t0 50\n"
                 "C0 Y VGND 1f\nC1 Y.t0 A 0.5f\nC2 A VGND 2f\n.ends\n")
    y = V.net_parasitics(str(p), "Y")
    assert y["chan"] == {"Y.t0"} and not y["gate"]
    assert y["cap_f"] == pytest.approx(1.5e-15)
    assert V.effective_r(y["res"], y["chan"], {"Y"}) == pytest.approx(100)
    a = V.net_parasitics(str(p), "A")
    assert a["gate"] == {"A.t0"} and a["cap_f"] == pytest.approx(2.5e-15)
    with pytest.raises(V.ViaStackError, match="no node"):
        V.net_parasitics(str(p), "Z")


PORTS = {"nt_dcv__xor3_1": ["VGND", "VPWR", "A", "B_N", "Y_N", "VPB", "VNB", "A_N", "B", "C", "C_N", "Y"],
         "nt_dcv__maj3_1": ["VGND", "VPWR", "Y", "Y_N", "VPB", "VNB", "B", "B_N", "C", "A", "A_N", "C_N"]}
CHAIN = """* hand-made chain
.subckt top A A_N B B_N C C_N MB MB_N MC MC_N CO CO_N VPWR VGND
X1 VGND VPWR A B_N S_N VPWR VGND A_N B C C_N S nt_dcv__xor3_1
X2 VGND VPWR CO CO_N VPWR VGND MB MB_N MC S S_N MC_N nt_dcv__maj3_1
.ends
"""


def test_insert_tile_rc_finds_every_inter_tile_connection():
    text, conns = V.insert_tile_rc(CHAIN, "top", 24.0, 0.4, PORTS)
    assert sorted((c["driver"], c["receiver"]) for c in conns) == [("X1.Y", "X2.A"), ("X1.Y_N", "X2.A_N")]
    lines = text.splitlines()
    x2 = next(l for l in lines if l.startswith("X2 ")).split()
    assert x2[PORTS["nt_dcv__maj3_1"].index("A") + 1] == "S__vs0"
    assert x2[PORTS["nt_dcv__maj3_1"].index("A_N") + 1] == "S_N__vs0"
    x1 = next(l for l in lines if l.startswith("X1 ")).split()
    assert x1[PORTS["nt_dcv__xor3_1"].index("Y") + 1] == "S"            # the driver stays on the net
    assert sum(l.startswith("Rvs") for l in lines) == 2
    assert sum(l.startswith("Cvs") for l in lines) == 4
    assert "Rvs_0 S S__vs0 24" in lines or "Rvs_1 S S__vs0 24" in lines
    # primary inputs and outputs stay untouched
    assert not any(c["net"] in ("A", "CO", "MB") for c in conns)
    # idempotent on the rest of the file
    assert text.splitlines()[0] == "* hand-made chain"


def test_insert_tile_rc_rejects_bad_netlists():
    with pytest.raises(V.ViaStackError, match="driven by"):
        bad = CHAIN.replace("X2 VGND VPWR CO CO_N", "X2 VGND VPWR S CO_N")
        assert bad != CHAIN
        V.insert_tile_rc(bad, "top", 20, 0.1, PORTS)
    with pytest.raises(V.ViaStackError, match="no port list"):
        V.insert_tile_rc(CHAIN.replace("nt_dcv__maj3_1", "other_cell"), "top", 20, 0.1, PORTS)
    with pytest.raises(V.ViaStackError, match="nodes"):
        V.insert_tile_rc(CHAIN.replace(" MC_N nt_dcv__maj3_1", " nt_dcv__maj3_1"), "top", 20, 0.1, PORTS)
    with pytest.raises(V.ViaStackError, match="definitions"):
        V.insert_tile_rc(CHAIN, "nope", 20, 0.1, PORTS)
    with pytest.raises(V.ViaStackError, match="instantiates no cells"):
        V.insert_tile_rc(".subckt top A\nR1 A 0 1\n.ends\n", "top", 20, 0.1, PORTS)
    with pytest.raises(V.ViaStackError, match=">= 0"):
        V.insert_tile_rc(CHAIN, "top", -1, 0.1, PORTS)


def test_stack_on_track_points():
    p = V._track_point((1425, 1105, 1695, 1275))
    assert p == (1610, 1190)
    assert V._track_point((0, 0, 100, 100)) is None


# ---------------------------------------------------------------- via stack: tools

@needs_magic
def test_connection_extraction(tmp_path):
    c = V.extract_connection(str(tmp_path))
    assert c["drc"]["magic"] == 0 and c["drc"]["klayout"] == 0
    # the extracted R agrees with the stack's contact and sheet resistances of the kit's tech file
    assert 0.5 * c["hand_r_ohm"] < c["r_ohm"] < 2.0 * c["hand_r_ohm"]
    assert c["c_ff"] > 0
    lay = db.Layout()
    lay.read(os.path.join(str(tmp_path), "pair", "vs_pair.gds"))
    top = lay.top_cell()
    assert db.Region(top.begin_shapes_rec(lay.layer(68, 44))).count() == 2      # one via1 per pin


@needs_spice
def test_buffer_trend_and_null_insertion(tmp_path):
    rc = {"x": dict(r_ohm=24.0, c_ff=0.4), "null": dict(r_ohm=1e-3, c_ff=0.0)}
    r = V.simulate_cell("buf_1", rc, loads=(0.4, 25.6), workdir=str(tmp_path))
    lo, hi = r["rows"]
    for row in (lo, hi):
        assert row["x"]["delay_ps"] > row["none"]["delay_ps"]
        assert row["x"]["energy_fj"] > row["none"]["energy_fj"]
        assert abs(V.pct(row["none"]["delay_ps"], row["null"]["delay_ps"])) < 0.1
    # the relative effect shrinks with load (the paper's Table IV trend)
    assert V.pct(lo["none"]["delay_ps"], lo["x"]["delay_ps"]) > V.pct(hi["none"]["delay_ps"], hi["x"]["delay_ps"])
    with pytest.raises(V.ViaStackError, match="single output"):
        V.simulate_cell("xor2_1", rc, loads=(1.0,), workdir=str(tmp_path))


# ---------------------------------------------------------------- PNG

def test_png_writer(tmp_path):
    path = str(tmp_path / "t.png")
    s = [dict(label="a", colour=P.PALETTE[0], points=[(0.4, 5.0), (25.6, 1.0)])]
    P.chart(path, [dict(title="T", xlabel="load fF", ylabel="%", series=s, logx=True)], "title",
            [("a", P.PALETTE[0], 2)], width=300, height=200)
    assert P.read_png_size(path) == (300, 200)
    data = open(path, "rb").read()
    n = struct.unpack(">I", data[33:37])[0]
    assert data[37:41] == b"IDAT"
    raw = zlib.decompress(data[41:41 + n])
    assert len(raw) == 200 * (1 + 300 * 3)
    assert len(set(raw)) > 10                                # something was drawn
    with pytest.raises(P.PlotError):
        P.chart(path, [dict(title="T", series=[dict(label="b", colour=P.BLACK, points=[(0.0, 1.0)])], logx=True)])
    with pytest.raises(P.PlotError):
        P.chart(path, [])
    with pytest.raises(P.PlotError):
        P.read_png_size(__file__)


def test_viastack_cli_rejects_bad_slew(tmp_path):
    assert V.main([str(tmp_path / "v.md"), "--slew", "-1"]) == 2
