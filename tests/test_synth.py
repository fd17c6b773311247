"""Synthesis path (nesttile.synth): yosys -> single-rail gate set -> dual-rail nt_dcv netlist,
with the formal equivalence check against the RTL on every synthesis.  Nothing mocked: real
yosys, real ABC (on the miter AIG only)."""
import os
import re

import pytest

from nesttile import library
from nesttile.synth.__main__ import main, plant_swap, run
from nesttile.synth.convert import ConvertError, convert
from nesttile.synth.equiv import EquivError, check
from nesttile.synth.mapping import SynthError, synthesize

CASES = os.path.join(os.path.dirname(__file__), "cases", "synth")
GCD = os.path.join(os.environ.get("FLOW_HOME", "/FLOW_HOME-not-set"), "designs", "src", "gcd", "gcd.v")


def test_gcd_synthesises_and_is_equivalent(tmp_path):
    assert os.path.isfile(GCD), f"ORFS gcd RTL not found at {GCD} (FLOW_HOME)"
    r = run([GCD], "gcd", str(tmp_path / "gcd.v"), str(tmp_path))
    assert r["equiv"]["ok"], r
    cells = r["cells"]
    assert cells["nt_dcv__dff_1"] == 34                 # every RTL register bit, one flop each
    assert cells["nt_dcv__s2d_1"] == 35 and cells["nt_dcv__d2s_1"] == 18     # 35 data inputs, 18 outputs
    text = open(tmp_path / "gcd.v").read()
    used = set(re.findall(r"^\s*(nt_dcv__\w+) ", text, re.M))
    assert used <= set(library.names())
    # the clock reaches the flops single-rail, never through an s2d
    assert ".CLK(clk)" in text and ".A(clk)" not in text
    # scalar ports for place and route (req_msg_0 ...), the RTL's vector ports in the wrapper
    assert "input req_msg_31;" in text
    assert "input wire [31:0] req_msg;" in open(r["wrapper"]).read()


def test_fanout_buffered_as_pairs(tmp_path):
    """No pair drives more than MAXFAN loads; each buffer pair is one nt_dcv__buf_4 per rail
    from the two rails of one pair; the dual-rail structure check passes."""
    from nesttile.pnr import dualrail
    from nesttile.synth.convert import MAXFAN
    r = run([GCD], "gcd", str(tmp_path / "gcd.v"), str(tmp_path))
    assert r["equiv"]["ok"] and r["cells"]["nt_dcv__buf_4"] > 0 and r["cells"]["nt_dcv__buf_4"] % 2 == 0
    nl = dualrail.read_verilog(r["netlist"], "gcd")
    _, errors = dualrail.structure(nl)
    assert errors == []
    fan = {}
    for i in nl["instances"]:
        for p, n in i["conn"].items():
            if p in library.cell(i["cell"])["inputs"]:
                fan[n] = fan.get(n, 0) + 1
    worst = max(v for n, v in fan.items() if n not in ("clk",))
    assert worst <= MAXFAN, worst


def test_planted_rail_swap_fails_equivalence(tmp_path):
    """Swap the rails of one internal pair at its driver (a free inversion in the wrong place):
    the structural dual-rail rules still hold, the formal check must fail."""
    r = run([GCD], "gcd", str(tmp_path / "gcd.v"), str(tmp_path))
    assert r["equiv"]["ok"]
    text = open(tmp_path / "gcd.v").read()
    m = re.search(r"nt_dcv__and2_1 \w+ \(.*\.Y\((\w+)\), \.Y_N\(\1_N\)\);", text)
    assert m, "no and2 output pair found"
    bad = tmp_path / "gcd_swapped.v"
    bad.write_text(plant_swap(text, m.group(1)))
    e = check([GCD], str(bad), "gcd", str(tmp_path / "eq_bad"), wrapper=r["wrapper"])
    assert not e["ok"] and e["verdict"] == "NOT equivalent"
    # the CLI refuses it too (exit 1)
    assert main([GCD, "gcd", "--workdir", str(tmp_path / "cli"), "--plant-swap", m.group(1)]) == 1


def test_small_design_enable_reset_constant(tmp_path):
    r = run([os.path.join(CASES, "counter.v")], "counter4", str(tmp_path / "c.v"), str(tmp_path))
    assert r["equiv"]["ok"], r
    assert r["cells"]["nt_dcv__dff_1"] == 4
    text = open(tmp_path / "c.v").read()
    assert "nt_dcv__tiehi_1" in text and "nt_dcv__tielo_1" in text


@pytest.mark.parametrize("case,top,words", [
    ("latch.v", "latchy", "latch"),
    ("async.v", "asyncr", "asynchronous"),
    ("negedge.v", "negff", "negative-edge"),
])
def test_unsupported_constructs_clear_error(case, top, words, tmp_path):
    with pytest.raises(SynthError, match=words):
        synthesize([os.path.join(CASES, case)], top, str(tmp_path))
    assert main([os.path.join(CASES, case), top, "--workdir", str(tmp_path / "cli")]) == 1


def test_missing_rtl_and_unknown_top(tmp_path):
    with pytest.raises(SynthError, match="not found"):
        synthesize([str(tmp_path / "nope.v")], "x", str(tmp_path))
    with pytest.raises(SynthError, match="could not synthesise"):
        synthesize([os.path.join(CASES, "counter.v")], "no_such_top", str(tmp_path))


def test_unknown_cell_in_netlist(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module counter4 (clk, rst, en, q, one, par);\ninput clk, rst, en; output [3:0] q; "
                   "output one, par;\n nt_dcv__nand9_1 u0 (.A(clk));\nendmodule\n")
    with pytest.raises(EquivError, match="unknown cell"):
        check([os.path.join(CASES, "counter.v")], str(bad), "counter4", str(tmp_path / "eq"))


def test_converter_rejects_foreign_cell():
    js = {"modules": {"t": {"ports": {"a": {"direction": "input", "bits": [2]},
                                      "y": {"direction": "output", "bits": [3]}},
                            "cells": {"c": {"type": "$_AOI4_", "connections": {"A": [2], "Y": [3]}}},
                            "netnames": {}}}}
    with pytest.raises(ConvertError, match=r"\$_AOI4_"):
        convert(js, "t")


def test_gate_level_sim_of_the_synthesised_gcd(tmp_path):
    """The unrouted dual-rail gcd in Icarus (-gspecify, the cells' committed views) against the
    RTL, cycle by cycle; the routed netlist gets the same check with >= 1000 transactions in
    `make gcd` (longtests/test_gcd.py).  A pair swapped at its driver must show mismatches."""
    from nesttile.synth import gatesim
    r = run([GCD], "gcd", str(tmp_path / "gcd.v"), str(tmp_path))
    g = gatesim.run([GCD], "gcd", r["netlist"], str(tmp_path / "sim"), "clk", "reset", cycles=20000,
                    period=30.0, count=("resp_val", "resp_rdy"), wrapper=r["wrapper"])
    assert g["ok"] and not g["mismatches"], g["mismatches"]
    assert g["transactions"] > 50
    text = open(r["netlist"]).read()
    m = re.search(r"nt_dcv__xor2_1 \w+ \(.*\.Y\((\w+)\), \.Y_N\(\1_N\)\);", text)
    bad = tmp_path / "bad.v"
    bad.write_text(plant_swap(text, m.group(1)))
    g = gatesim.run([GCD], "gcd", str(bad), str(tmp_path / "sim_bad"), "clk", "reset", cycles=3000,
                    period=30.0, wrapper=r["wrapper"])
    assert not g["ok"] and g["mismatches"]


def test_gatesim_bad_ports(tmp_path):
    from nesttile.synth import gatesim
    with pytest.raises(gatesim.GateSimError, match="no port"):
        gatesim.run([GCD], "gcd", str(tmp_path / "x.v"), str(tmp_path), "clock", "reset")
