"""Function check (nesttile.sim.func) and Verilog view (nesttile.views.verilog).

The SPICE netlists in tests/cases/ are written by hand (not extracted):
nt_dcv__xor2_1.spice (correct DCVSL xor2), xor2_swapped.spice (B/B_N gate nets
swapped between XN2 and XN3), xor2_cut.spice (XN1 drain on a floating node),
nt_dcv__inv_1.spice (static inverter).
"""
import os
import subprocess
import time

import pytest

from nesttile import library
from nesttile.sim import func
from nesttile.sim.func import FuncCheckError, check_function
from nesttile.views.verilog import VerilogViewError, write_verilog, main as verilog_main
from need import require, requires

CASES = os.path.join(os.path.dirname(__file__), "cases")
XOR = "nt_dcv__xor2_1"
XOR_PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VPWR", "VGND", "VPB", "VNB"]
INV_PORTS = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]

needs_spice = requires("ngspice", "pdk")
needs_iverilog = requires("iverilog")


def case(f):
    return os.path.join(CASES, f)


def run(name, netlist, ports, corner, tmp_path):
    t = time.monotonic()
    r = check_function(name, case(netlist), ports, corner, str(tmp_path / corner))
    print(f"{name} {netlist} {corner}: ok={r['ok']} ngspice {r['spice_seconds']} s, "
          f"total {time.monotonic() - t:.2f} s")
    return r


# ---------------------------------------------------------------- SPICE + Verilog

@needs_spice
@needs_iverilog
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_xor2_passes(corner, tmp_path):
    r = run(XOR, "nt_dcv__xor2_1.spice", XOR_PORTS, corner, tmp_path)
    assert r["ok"], r["problems"]
    assert r["problems"] == []
    vdd = func.CORNERS[corner][1]
    assert len(r["rows"]) == 4                       # every legal vector, no illegal ones
    for row in r["rows"]:
        v = row["vector"]
        assert v["A_N"] == 1 - v["A"] and v["B_N"] == 1 - v["B"]
        xor = v["A"] ^ v["B"]
        assert row["expected"] == {"Y": xor, "Y_N": 1 - xor}
        assert row["verilog"] == row["expected"]
        for o in ("Y", "Y_N"):
            assert row["spice"][o]["logic"] == row["expected"][o]
            # full swing, well inside the thresholds
            target = vdd if row["expected"][o] else 0.0
            assert abs(row["spice"][o]["v"] - target) < 0.05 * vdd


@needs_spice
@needs_iverilog
def test_xor2_swapped_gate_nets_fail(tmp_path):
    r = run(XOR, "xor2_swapped.spice", XOR_PORTS, "tt", tmp_path)
    assert not r["ok"]
    # wrong for A=1 (the n1 branch), right for A=0
    bad = {tuple(sorted(row["vector"].items())) for row in r["rows"]
           if any(row["spice"][o]["logic"] != row["expected"][o] for o in ("Y", "Y_N"))}
    assert bad == {tuple(sorted({"A": 1, "A_N": 0, "B": b, "B_N": 1 - b}.items())) for b in (0, 1)}
    assert any("Y: SPICE" in p and "expected 1" in p for p in r["problems"])
    # the Verilog model is still right: the failure is the netlist's
    assert all(row["verilog"] == row["expected"] for row in r["rows"])


@needs_spice
@needs_iverilog
def test_xor2_cut_inner_node_fails(tmp_path):
    r = run(XOR, "xor2_cut.spice", None, "tt", tmp_path)
    assert not r["ok"]
    assert any(p.startswith("[A=1 A_N=0 B=1 B_N=0] Y:") for p in r["problems"]), r["problems"]


@needs_spice
@needs_iverilog
@pytest.mark.parametrize("corner", ["tt"])
def test_inv_passes(corner, tmp_path):
    r = run("inv_1", "nt_dcv__inv_1.spice", INV_PORTS, corner, tmp_path)
    assert r["ok"], r["problems"]
    assert [(row["vector"]["A"], row["spice"]["Y"]["logic"], row["verilog"]["Y"]) for row in r["rows"]] \
        == [(0, 1, 1), (1, 0, 0)]


# ---------------------------------------------------------------- Verilog side alone

@needs_iverilog
def test_verilog_sim_detects_wrong_model(tmp_path):
    c = library.cell(XOR)
    vecs = list(library.legal_vectors(XOR))
    good = write_verilog(XOR)
    res, probs = func.run_verilog(c, vecs, str(tmp_path))
    assert probs == []
    assert [res[k] for k in range(4)] == [{"Y": str(library.evaluate(XOR, v)["Y"]),
                                           "Y_N": str(library.evaluate(XOR, v)["Y_N"])} for v in vecs]
    wrong = good.replace("assign Y = (A & B_N) | (A_N & B);", "assign Y = (A & B) | (A_N & B_N);")
    assert wrong != good
    res, probs = func.run_verilog(c, vecs, str(tmp_path), model=wrong)
    assert probs == []
    volts = {(k, j): (1.8 if library.evaluate(XOR, v)[o] else 0.0)
             for k, v in enumerate(vecs) for j, o in enumerate(c["outputs"])}
    rows, problems = func.compare(c, vecs, volts, res, 1.8)
    assert any("Y: Verilog" in p for p in problems)
    assert any("not complementary in Verilog" in p for p in problems)
    assert not any("SPICE" in p for p in problems)


def test_compare_flags_x_level_and_non_complementary():
    c = library.cell(XOR)
    vecs = list(library.legal_vectors(XOR))
    ver = {k: {o: str(library.evaluate(XOR, v)[o]) for o in c["outputs"]} for k, v in enumerate(vecs)}
    volts = {(k, j): (1.8 if library.evaluate(XOR, v)[o] else 0.0)
             for k, v in enumerate(vecs) for j, o in enumerate(c["outputs"])}
    rows, problems = func.compare(c, vecs, volts, ver, 1.8)
    assert problems == [] and len(rows) == 4
    bad = dict(volts)
    bad[(2, 0)] = 0.9                     # Y half-way: X
    bad[(3, 1)] = 0.0                     # Y_N low together with Y low
    del bad[(1, 1)]                       # a missing sample
    rows, problems = func.compare(c, vecs, bad, ver, 1.8)
    assert any("Y: SPICE 0.900 V = X" in p for p in problems)
    assert any("not complementary in SPICE: Y=0 Y_N=0" in p for p in problems)
    assert any("Y_N: no SPICE sample" in p for p in problems)
    assert func.logic_level(1.45, 1.8) == 1 and func.logic_level(0.35, 1.8) == 0
    assert func.logic_level(1.43, 1.8) == "X" and func.logic_level(0.37, 1.8) == "X"


# ---------------------------------------------------------------- bad input

def test_bad_arguments_raise(tmp_path):
    xor = case("nt_dcv__xor2_1.spice")
    with pytest.raises(FuncCheckError, match="unknown corner 'zz'"):
        check_function(XOR, xor, XOR_PORTS, "zz", str(tmp_path))
    with pytest.raises(FuncCheckError, match="port order given"):
        check_function(XOR, xor, ["A_N", "A"] + XOR_PORTS[2:], "tt", str(tmp_path))
    with pytest.raises(FuncCheckError, match="no .subckt named nt_dcv__inv_1"):
        check_function("inv_1", xor, None, "tt", str(tmp_path))
    with pytest.raises(FuncCheckError, match="cannot read SPICE netlist"):
        check_function(XOR, str(tmp_path / "nope.spice"), None, "tt", str(tmp_path))
    with pytest.raises(FuncCheckError, match="no outputs"):
        check_function("fill_1", xor, None, "tt", str(tmp_path))
    with pytest.raises(library.UnknownCell):
        check_function("nand9_1", xor, None, "tt", str(tmp_path))
    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt nt_dcv__inv_1 A Y VPWR VGND VPB VNB BODY\n.ends\n")
    with pytest.raises(FuncCheckError, match="BODY are not pins"):
        check_function("inv_1", str(odd), None, "tt", str(tmp_path))
    odd.write_text(".subckt nt_dcv__inv_1 A VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(FuncCheckError, match="lacks the ports Y"):
        check_function("inv_1", str(odd), None, "tt", str(tmp_path))


def test_verilog_bad_delays_raise():
    with pytest.raises(VerilogViewError, match="missing for paths"):
        write_verilog("inv_1", {})
    with pytest.raises(VerilogViewError, match="does not have"):
        write_verilog("inv_1", {("A", "Y"): (1, 1), ("B", "Y"): (1, 1)})
    with pytest.raises(VerilogViewError, match="must be \\(rise_ns, fall_ns\\)"):
        write_verilog("inv_1", {("A", "Y"): 0.1})
    with pytest.raises(VerilogViewError, match="finite number >= 0"):
        write_verilog("inv_1", {("A", "Y"): (-1, 0.1)})


# ---------------------------------------------------------------- Verilog view

def test_verilog_text():
    v = write_verilog(XOR)
    assert "module nt_dcv__xor2_1 (" in v and "`celldefine" in v and "`timescale 1ns / 1ps" in v
    assert "assign Y = (A & B_N) | (A_N & B);" in v
    assert "assign Y_N = (A & B) | (A_N & B_N);" in v
    assert v.count("=>") == 8 and "(A => Y) = (0.1, 0.05);" in v
    d = {(i, o): (0.205, 0.045) for i in ["A", "A_N", "B", "B_N"] for o in ["Y", "Y_N"]}
    d[("B_N", "Y_N")] = (0.3, 0.02)
    v = write_verilog("xor2_1", d)
    assert "(A => Y) = (0.205, 0.045);" in v and "(B_N => Y_N) = (0.3, 0.02);" in v
    f = write_verilog("fill_1")
    assert "assign" not in f and "specify" not in f and "inout  wire VPWR;" in f


@pytest.mark.parametrize("name", library.names())
@pytest.mark.parametrize("power", [False, True])
def test_verilog_compiles_and_lints(name, power, tmp_path):
    p = tmp_path / f"{name}.v"
    assert verilog_main([name, str(p)]) == 0
    d = ["-DUSE_POWER_PINS"] if power else []
    require("iverilog", "verilator")
    r = subprocess.run(["iverilog", "-gspecify", *d, "-o", str(tmp_path / "a.out"), str(p)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stderr == "", r.stderr
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", *d, str(p)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_verilog_cli_errors(tmp_path, capsys):
    assert verilog_main(["nand9_1", str(tmp_path / "x.v")]) == 1
    assert "unknown cell 'nand9_1'" in capsys.readouterr().err
    assert verilog_main(["inv_1"]) == 2
    assert verilog_main(["inv_1", str(tmp_path / "no" / "dir" / "x.v")]) == 1
    assert "cannot write" in capsys.readouterr().err
