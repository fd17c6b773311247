"""DC / small-signal check of TIE and DECAP cells (nesttile.sim.dc).

Netlists are written by hand into tmp_path (not extracted): the circuits of
the CDL views, and broken variants (tie output on the wrong rail, tie output
through a weak resistor, decap gates on the wrong rail).
"""
import os

import pytest

from nesttile import library
from nesttile.sim import dc
from nesttile.sim.dc import DCCheckError, check
from need import require, requires

needs_spice = requires("ngspice", "pdk")

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
TIEHI = "nt_dcv__tiehi_1"
TIELO = "nt_dcv__tielo_1"
DECAP = "nt_dcv__decap_3"


def write(tmp_path, fname, text):
    p = tmp_path / fname
    p.write_text(text)
    return str(p)


def tiehi(body, ports="HI VPWR VGND VPB VNB"):
    return f".subckt {TIEHI} {ports}\n{body}\n.ends\n"


GOOD_HI = (f"XN1 n1 n1 VGND VNB {N} w=0.42 l=0.15\n"
           f"XP1 HI n1 VPWR VPB {P} w=0.42 l=0.15")
GOOD_LO = (f"XN1 LO n1 VGND VNB {N} w=0.42 l=0.15\n"
           f"XP1 n1 n1 VPWR VPB {P} w=0.42 l=0.15")


def decap(nbody):
    return f"* port order differs from the CDL on purpose\n.subckt {DECAP} VGND VNB VPB VPWR\n{nbody}\n.ends\n"


GOOD_DECAP = (f"XN1 VGND VPWR VGND VNB {N} w=0.42 l=0.54\n"
              f"XP1 VPWR VGND VPWR VPB {P} w=0.42 l=0.54")


# ---------------------------------------------------------------- TIE

@needs_spice
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tiehi_passes(corner, tmp_path):
    r = check(TIEHI, write(tmp_path, "hi.spice", tiehi(GOOD_HI)), corner, str(tmp_path / corner))
    assert r["ok"], r["problems"]
    f, vdd = r["figures"], dc.CORNERS[corner][1]
    assert f["v_u_HI"] > 0.99 * vdd and f["v_l_HI"] > 0.9 * vdd
    assert abs(f["i_u"]) < dc.TIE_LEAK_MAX


@needs_spice
def test_tielo_passes_with_other_port_order(tmp_path):
    net = f".subckt {TIELO} VGND LO VNB VPB VPWR\n{GOOD_LO}\n.ends\n"
    r = check(TIELO, write(tmp_path, "lo.spice", net), "ss", str(tmp_path / "ss"))
    assert r["ok"], r["problems"]
    assert r["figures"]["v_l_LO"] < 0.1 * dc.CORNERS["ss"][1]


@needs_spice
def test_tiehi_on_the_wrong_rail_fails(tmp_path):
    # pfet source on VGND: HI is tied the wrong way
    bad = GOOD_HI.replace("n1 VPWR VPB", "n1 VGND VPB")
    r = check(TIEHI, write(tmp_path, "hi_bad.spice", tiehi(bad)), "tt", str(tmp_path / "tt"))
    assert not r["ok"]
    assert any(p.startswith("HI unloaded") for p in r["problems"])
    assert any(p.startswith("HI with 1 uA load") for p in r["problems"])


@needs_spice
def test_tielo_shorted_to_vpwr_fails_on_level_and_leakage(tmp_path):
    net = f".subckt {TIELO} LO VPWR VGND VPB VNB\n{GOOD_LO}\nRS LO VPWR 10k\n.ends\n"
    r = check(TIELO, write(tmp_path, "lo_short.spice", net), "tt", str(tmp_path / "tt"))
    assert not r["ok"]
    assert any("supply current" in p for p in r["problems"])


@needs_spice
def test_weak_tie_fails_only_under_load(tmp_path):
    # HI through 1 Mohm to VPWR: fine unloaded, 1 V drop at 1 uA
    net = tiehi("RW HI VPWR 1meg\nRG VGND VNB 1")
    r = check(TIEHI, write(tmp_path, "hi_weak.spice", net), "tt", str(tmp_path / "tt"))
    assert not r["ok"]
    assert [p for p in r["problems"] if p.startswith("HI")] and \
        all(p.startswith("HI with") for p in r["problems"]), r["problems"]


# ---------------------------------------------------------------- DECAP

@needs_spice
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_decap_passes(corner, tmp_path):
    r = check(DECAP, write(tmp_path, "d.spice", decap(GOOD_DECAP)), corner, str(tmp_path / corner))
    assert r["ok"], r["problems"]
    f = r["figures"]
    assert f["mos"] == 2 and abs(f["gate_area_um2"] - 2 * 0.42 * 0.54) < 1e-9
    assert f["cap_fF"] > f["cap_min_fF"] > 0


@needs_spice
def test_decap_gates_on_wrong_rail_fail(tmp_path):
    bad = (f"XN1 VGND VGND VGND VNB {N} w=0.42 l=0.54\n"
           f"XP1 VPWR VPWR VPWR VPB {P} w=0.42 l=0.54")
    r = check(DECAP, write(tmp_path, "d_bad.spice", decap(bad)), "tt", str(tmp_path / "tt"))
    assert not r["ok"]
    assert any("capacitance" in p for p in r["problems"])


@needs_spice
def test_decap_with_one_dead_device_fails(tmp_path):
    half_dead = (f"XN1 VGND VGND VGND VNB {N} w=0.42 l=0.54\n"
                 f"XP1 VPWR VGND VPWR VPB {P} w=0.42 l=0.54")
    r = check(DECAP, write(tmp_path, "d_half.spice", decap(half_dead)), "tt", str(tmp_path / "tt"))
    assert not r["ok"], r["figures"]


@needs_spice
def test_decap_leaky_fails(tmp_path):
    r = check(DECAP, write(tmp_path, "d_leak.spice", decap(GOOD_DECAP + "\nRL VPWR VGND 1g")),
              "tt", str(tmp_path / "tt"))
    assert not r["ok"]
    assert any("DC supply current" in p for p in r["problems"])


# ---------------------------------------------------------------- bad input

def test_bad_arguments_raise(tmp_path):
    good = write(tmp_path, "hi.spice", tiehi(GOOD_HI))
    with pytest.raises(DCCheckError, match="unknown corner 'zz'"):
        check(TIEHI, good, "zz", str(tmp_path))
    with pytest.raises(DCCheckError, match="TIE and DECAP cells only"):
        check("nt_dcv__inv_1", good, "tt", str(tmp_path))
    with pytest.raises(library.UnknownCell):
        check("nt_dcv__nope_1", good, "tt", str(tmp_path))
    with pytest.raises(DCCheckError, match="cannot read SPICE netlist"):
        check(TIEHI, str(tmp_path / "missing.spice"), "tt", str(tmp_path))
    with pytest.raises(DCCheckError, match=f"no .subckt named {TIELO}"):
        check(TIELO, good, "tt", str(tmp_path))
    with pytest.raises(DCCheckError, match="lacks the ports VNB"):
        check(TIEHI, write(tmp_path, "a.spice", tiehi(GOOD_HI, "HI VPWR VGND VPB")), "tt", str(tmp_path))
    with pytest.raises(DCCheckError, match="BODY are not pins"):
        check(TIEHI, write(tmp_path, "b.spice", tiehi(GOOD_HI, "HI VPWR VGND VPB VNB BODY")), "tt", str(tmp_path))
    with pytest.raises(DCCheckError, match="duplicate subckt ports HI"):
        check(TIEHI, write(tmp_path, "c.spice", tiehi(GOOD_HI, "HI HI VPWR VGND VPB VNB")), "tt", str(tmp_path))
    with pytest.raises(DCCheckError, match="without w= / l="):
        dc.gate_area_um2([f"XN1 a b c d {N} w=0.42"])


def test_gate_area_units():
    a, n = dc.gate_area_um2([f"XN1 a b c d {N} w=420000u l=150000u",
                             f"XP1 a b c d {P} w=0.42 l=0.15 m=2",
                             "R1 a b 10", "C1 a b 1f"])
    assert n == 2 and abs(a - 3 * 0.42 * 0.15) < 1e-9


def test_missing_pdk_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    require("ngspice")
    with pytest.raises(DCCheckError, match="PDK_ROOT and PDK"):
        check(TIEHI, write(tmp_path, "hi.spice", tiehi(GOOD_HI)), "tt", str(tmp_path / "w"))
