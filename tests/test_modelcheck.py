"""Every transistor size in the library's CDLs has a valid kit model at every
corner (nesttile.char.modelcheck: BSIM4 parameter checks on, ss slower than tt);
planted faults in CDL copies must be caught."""
import os

import pytest

from nesttile.char import modelcheck
from need import requires

needs_spice = requires("ngspice", "pdk")

CDL = """* planted-fault copy written by the test
.subckt t_cell A Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l={l}
.ends
"""


def _cdl(tmp_path, l):
    p = tmp_path / f"t_{l}.cdl"
    p.write_text(CDL.format(l=l))
    return str(p)


@needs_spice
def test_library_sizes_have_valid_models():
    r = modelcheck.check()
    assert r["devices"], "no devices found in the library CDLs"
    assert r["ok"], "\n".join(r["problems"])


@needs_spice
def test_good_size_passes(tmp_path):
    r = modelcheck.check([_cdl(tmp_path, 0.15)])
    assert r["ok"], r["problems"]
    assert {(d["model"], d["l"]) for d in r["devices"]} == {("sky130_fd_pr__nfet_01v8", 0.15),
                                                             ("sky130_fd_pr__pfet_01v8_hvt", 0.15)}


@needs_spice
def test_fatal_bin_is_caught(tmp_path):
    # pfet_01v8_hvt W 0.42 L 0.5: the ss parameters of its bin fail the BSIM4 check
    r = modelcheck.check([_cdl(tmp_path, 0.5)])
    assert not r["ok"]
    assert any("l=0.5 at ss" in p and "Fatal" in p and "t_cell:XP1" in p for p in r["problems"]), r["problems"]


@needs_spice
def test_slow_corner_faster_than_typical_is_caught(tmp_path):
    # L 0.40 passes the parameter check but its ss on-current (1.6 V, 100 C) exceeds tt's (1.8 V)
    r = modelcheck.check([_cdl(tmp_path, 0.4)])
    assert any("is not below tt" in p for p in r["problems"]), r["problems"]


def test_missing_w_l_named(tmp_path):
    p = tmp_path / "bad.cdl"
    p.write_text(".subckt b A Y VGND VNB VPB VPWR\nXN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n.ends\n")
    with pytest.raises(modelcheck.CheckError, match="without w= and l="):
        modelcheck.devices([str(p)])


def test_no_devices_named(tmp_path):
    p = tmp_path / "empty.cdl"
    p.write_text(".subckt e A\n.ends\n")
    with pytest.raises(modelcheck.CheckError, match="no sky130_fd_pr devices"):
        modelcheck.check([str(p)])
