"""gcd from RTL to a signed-off routed block on nt_dcv (nesttile.pnr.gcd): synthesis with the
equivalence check, place, CTS, route, Magic/KLayout DRC, netgen LVS, STA at tt and ss with
a timing verdict, the dual-rail check, and a gate-level simulation of the routed netlist
against the RTL (>= 1000 transactions).  Real tools throughout; the routed netlist is then
damaged (one pair's rails swapped at its driver) and the gate-level simulation must fail."""
import os
import re

import pytest

from nesttile.pnr import gcd  # run by `make gcd-test` (not in CI: see FIGURES.md gcd-routed-ci)
from nesttile.synth import gatesim


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    w = tmp_path_factory.mktemp("gcd")
    return gcd.run(str(w), period=gcd.PERIOD_NS, cycles=gcd.CYCLES)


def test_gcd_equivalent_to_rtl(run):
    assert run["synth"]["equiv"]["ok"], run["synth"]["equiv"]


def test_gcd_routed_clean(run):
    b = run["block"]
    assert b["drvs"] == 0
    assert b["placement_problems"] == []
    assert b["taps_ok"]
    assert b["cts_buffers"] and b["cts_buffers"] > 0
    assert b["masters"].get("nt_dcv__dff_1") == 34


def test_gcd_signed_off(run):
    b = run["block"]
    assert b["drc"]["magic"] == 0 and b["drc"]["klayout"] == 0, b["drc"]
    assert b["lvs"], "netgen LVS mismatch"
    assert b["dualrail"]["ok"], b["dualrail"]["errors"]


def test_gcd_timing_verdict(run):
    b = run["block"]
    assert set(b["slack_ns"]) == {"tt", "ss"}
    assert b["slack_ns"]["ss"] < b["slack_ns"]["tt"]
    assert b["timing_ok"], f"slack at {run['period_ns']} ns: {b['slack_ns']}"


def test_gcd_gate_level_simulation(run):
    g = run["gatesim"]
    assert g["ok"], g["mismatches"]
    assert g["transactions"] >= gcd.MIN_TRANSACTIONS
    assert run["ok"]


def test_gate_sim_catches_a_damaged_routed_netlist(run, tmp_path):
    text = open(run["block"]["routed_netlist"]).read()
    m = re.search(r"nt_dcv__xor2_1\s+\S+\s*\((?:.|\n)*?\.Y\((\w+)\),\s*\.Y_N\((\w+)\)", text)
    assert m, "no xor2 instance in the routed netlist"
    y, yn = m.group(1), m.group(2)
    bad = text[:m.start()] + m.group(0).replace(f".Y({y})", f".Y(@@{yn})").replace(f".Y_N({yn})", f".Y_N({y})").replace("@@", "") + text[m.end():]
    p = tmp_path / "gcd_bad.v"
    p.write_text(bad)
    r = gatesim.run([run["rtl"]], "gcd", str(p), str(tmp_path / "sim"), "clk", "reset", cycles=3000,
                    period=run["period_ns"], count=("resp_val", "resp_rdy"), wrapper=run["synth"]["wrapper"])
    assert not r["ok"] and r["mismatches"]
