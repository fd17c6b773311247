"""Characterisation (nesttile.char) and the Liberty view (nesttile.views.liberty).

Uses the hand-written netlists in tests/cases/ (nt_dcv__xor2_1.spice: DCVSL
xor2; nt_dcv__inv_1.spice: static inverter; xor2_swapped.spice: B/B_N gate nets
swapped, i.e. a netlist that does not implement the registry function) on a
reduced 2 x 2 grid at tt, and OpenSTA on the written Liberty.
"""
import copy
import os
import re
import subprocess
import time

import pytest

from nesttile import library
from nesttile.char import CharError, characterize, model_include
from nesttile.char import char as charmod
from nesttile.views.liberty import (LibertyError, compare_liberty, lib_name, parse_liberty,
                                    read_liberty_value, write_liberty)
from need import require, requires

CASES = os.path.join(os.path.dirname(__file__), "cases")
XOR = "nt_dcv__xor2_1"
INV = "nt_dcv__inv_1"
SLEWS = (0.02, 0.2)       # ns
LOADS = (0.002, 0.01)     # pF
AREA = {XOR: 8 * 0.46 * 2.38, INV: 3 * 0.46 * 2.38}

needs_spice = requires("ngspice", "pdk")
needs_sta = requires("sta")


def case(f):
    return os.path.join(CASES, f)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    require("ngspice", "pdk")
    out = {}
    for name, f in ((XOR, "nt_dcv__xor2_1.spice"), (INV, "nt_dcv__inv_1.spice")):
        t = time.monotonic()
        r = characterize(name, case(f), "tt", str(tmp_path_factory.mktemp(name)), slews=SLEWS, loads=LOADS)
        print(f"{name} tt: {time.monotonic() - t:.2f} s, {r['comment']}")
        r["area"] = AREA[name]
        out[name] = r
    return out


def tables(r, names=("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
    for o, od in r["outputs"].items():
        for q, a in od["arcs"].items():
            for t in names:
                yield o, q, t, a[t]


# ---------------------------------------------------------------- characterisation

@needs_spice
def test_xor2_arcs_sane(results):
    r = results[XOR]
    assert set(r["outputs"]) == {"Y", "Y_N"}
    assert r["outputs"]["Y"]["complement"] == "Y_N" and r["outputs"]["Y_N"]["complement"] == "Y"
    for o in ("Y", "Y_N"):
        arcs = r["outputs"][o]["arcs"]
        assert set(arcs) == {"A", "A_N", "B", "B_N"}
        for q, a in arcs.items():
            # over the legal (complementary) states Y rises with A for B = 0 and falls for B = 1
            assert a["timing_sense"] == "non_unate"
            comp = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B"}
            for od in ("rise", "fall"):
                side = a[f"{od}_side_state"]
                assert set(side) == ({"B", "B_N"} if q in ("A", "A_N") else {"A", "A_N"})
                # the side pair is complementary and sensitises o to q
                assert sorted(side.values()) == [0, 1]
                hi = library.evaluate(XOR, dict(side, **{q: 1, comp[q]: 0}))[o]
                lo = library.evaluate(XOR, dict(side, **{q: 0, comp[q]: 1}))[o]
                assert hi != lo, (o, q, side)
                assert side_inputs_in_comment(a[f"{od}_comment"], side)
                # the table is the worst of BOTH sensitising events (one per side state), point by point
                by = a[f"{od}_by_state"]
                assert len(by) == 2 and a[f"{od}_states"] == 2
                for i in range(len(SLEWS)):
                    for j in range(len(LOADS)):
                        assert a[f"cell_{od}"][i][j] == max(t[i][j] for t in by.values())
    for o, q, t, tab in tables(r):
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                assert tab[i][j] > 0, (o, q, t, i, j, tab)
            # monotonic in load: more load -> slower
            assert all(tab[i][j + 1] > tab[i][j] for j in range(len(LOADS) - 1)), (o, q, t, tab)
    # the rising rail waits for the weak cross-coupled pfet: rise is slower than fall
    for o, od in r["outputs"].items():
        for q, a in od["arcs"].items():
            for i in range(len(SLEWS)):
                for j in range(len(LOADS)):
                    assert a["cell_rise"][i][j] > 1.5 * a["cell_fall"][i][j], (o, q, i, j)


def side_inputs_in_comment(comment, side):
    want = "&".join(p if side[p] else f"!{p}" for p in sorted(side))
    return want in comment


@needs_spice
def test_xor2_resolve_time_is_the_slower_rail(results):
    r = results[XOR]
    ri, rj = len(SLEWS) // 2, len(LOADS) // 2
    assert r["resolve_ref"] == dict(slew=SLEWS[ri], load=LOADS[rj])
    worst = max(max(a["cell_rise"][ri][rj], a["cell_fall"][ri][rj])
                for od in r["outputs"].values() for a in od["arcs"].values())
    assert r["resolve_time"] == pytest.approx(worst, rel=1e-9)
    # per event both rails must have crossed: resolve >= each rail's delay, and
    # the A-pair rise event resolves when its rising rail does
    res_a = r["resolve"]["A"]
    for e in ("rise", "fall"):
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                assert res_a[e][i][j] >= r["outputs"]["Y"]["arcs"]["A"]["cell_fall"][i][j]
    assert 0.05 < r["resolve_time"] < 2.0


@needs_spice
def test_xor2_power_caps_leakage(results):
    r = results[XOR]
    for p in ("A", "A_N", "B", "B_N"):
        pin = r["pins"][p]
        assert 1e-4 < pin["capacitance"] < 5e-3, (p, pin)           # 0.1 .. 5 fF
        assert pin["capacitance"] == pytest.approx((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2)
    assert r["pins"]["A"]["complement"] == "A_N"
    # one leakage value per legal (complementary) input state, all positive
    whens = sorted(lk["when"] for lk in r["leakage"])
    assert whens == sorted(["!A&A_N&!B&B_N", "!A&A_N&B&!B_N", "A&!A_N&!B&B_N", "A&!A_N&B&!B_N"])
    assert all(0 < lk["power"] < 10 for lk in r["leakage"])           # nW
    # internal energy grows with load on the rising side (more short-circuit
    # current while the slow rail rises) and stays well below C V^2
    a = r["outputs"]["Y"]["arcs"]["A"]
    vdd = r["vdd"]
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            assert abs(a["rise_power"][i][j]) < LOADS[j] * vdd * vdd + 0.05


@needs_spice
def test_inv_is_negative_unate(results):
    r = results[INV]
    a = r["outputs"]["Y"]["arcs"]["A"]
    assert a["timing_sense"] == "negative_unate"
    assert r["outputs"]["Y"]["complement"] is None and r["pins"]["A"]["complement"] is None
    for o, q, t, tab in tables(r):
        assert all(v > 0 for row in tab for v in row)
        assert all(row[1] > row[0] for row in tab)
    assert len(r["leakage"]) == 2


@needs_spice
def test_port_order_read_from_subckt_line(results, tmp_path):
    """Same inverter with the ports in another order: same numbers."""
    with open(case("nt_dcv__inv_1.spice")) as f:
        text = f.read()
    text = text.replace(".subckt nt_dcv__inv_1 A Y VPWR VGND VPB VNB", ".subckt nt_dcv__inv_1 VNB Y VPB A VGND VPWR")
    assert "VNB Y VPB A" in text
    p = tmp_path / "inv_reordered.spice"
    p.write_text(text)
    r = characterize(INV, str(p), "tt", str(tmp_path / "w"), slews=SLEWS, loads=LOADS, progress=False)
    for o, q, t, tab in tables(r):
        ref = results[INV]["outputs"][o]["arcs"][q][t]
        for i in range(2):
            for j in range(2):
                assert tab[i][j] == pytest.approx(ref[i][j], rel=1e-6)


@needs_spice
def test_wrong_netlist_is_an_error(tmp_path):
    with pytest.raises(CharError, match="does not implement the registry function"):
        characterize(XOR, case("xor2_swapped.spice"), "tt", str(tmp_path), slews=SLEWS, loads=LOADS)


def test_bad_arguments_raise(tmp_path, monkeypatch):
    with pytest.raises(CharError, match="unknown cell 'nand9_1'"):
        characterize("nand9_1", case("nt_dcv__inv_1.spice"), "tt", str(tmp_path))
    with pytest.raises(CharError, match="unknown corner 'zz'"):
        characterize(INV, case("nt_dcv__inv_1.spice"), "zz", str(tmp_path))
    with pytest.raises(CharError, match="no .subckt named nt_dcv__inv_1"):
        characterize(INV, case("nt_dcv__xor2_1.spice"), "tt", str(tmp_path))
    with pytest.raises(CharError, match="cannot read SPICE netlist"):
        characterize(INV, str(tmp_path / "nope.spice"), "tt", str(tmp_path))
    with pytest.raises(CharError, match="strictly increasing"):
        characterize(INV, case("nt_dcv__inv_1.spice"), "tt", str(tmp_path), slews=(0.1, 0.05))
    with pytest.raises(CharError, match="finite and > 0"):
        characterize(INV, case("nt_dcv__inv_1.spice"), "tt", str(tmp_path), loads=(0, 0.01))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(CharError, match="SKY130 model directory not found"):
        characterize(INV, case("nt_dcv__inv_1.spice"), "tt", str(tmp_path))


def test_models_missing_file_named(tmp_path, monkeypatch):
    from nesttile.char.models import ModelError
    d = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined" / "continuous"
    d.mkdir(parents=True)
    (d / "models_fet.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(ModelError, match="parameters_fet_tt.spice"):
        model_include("tt", build_dir=str(tmp_path / "b"))
    for f in ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
              "models_global.spice"):
        (d / f).write_text("* x\n")
    with pytest.raises(ModelError, match="no .subckt for sky130_fd_pr__nfet_01v8"):
        model_include("tt", build_dir=str(tmp_path / "b"))


@needs_spice
def test_models_trimmed_include():
    hdr = model_include("ss")
    text = open(hdr).read()
    assert "parameters_fet_ss.spice" in text and "fets3.spice" in text
    assert os.path.realpath(hdr).startswith(os.path.realpath(os.path.join(library.ROOT, "build")))
    fets = open(os.path.join(os.path.dirname(hdr), "fets3.spice")).read()
    for dev in charmod_devices():
        assert re.search(rf"^\.subckt +{dev} ", fets, re.M | re.I), dev


def charmod_devices():
    from nesttile.char.models import DEVICES
    return DEVICES


def test_unateness_and_side_states():
    c = library.cell(XOR)
    assert charmod.unateness(c, "Y", "A") == "non_unate"          # the rails of a pair are one signal
    assert charmod.unateness(c, "Y_N", "B_N") == "non_unate"
    assert charmod.unateness(library.cell(INV), "Y", "A") == "negative_unate"
    # and2: Y = A & B is pulled down through the complement tree: timed from A_N too, inverted
    a2 = library.cell("and2_1")
    assert {q: charmod.unateness(a2, "Y", q) for q in a2["inputs"]} == {
        "A": "positive_unate", "A_N": "negative_unate", "B": "positive_unate", "B_N": "negative_unate"}
    assert {q: charmod.unateness(a2, "Y_N", q) for q in a2["inputs"]} == {
        "A": "negative_unate", "A_N": "positive_unate", "B": "negative_unate", "B_N": "positive_unate"}
    d2s = library.cell("d2s_1")
    assert charmod.unateness(d2s, "X", "A_N") == "negative_unate"
    mux = library.cell("mux2_1")
    assert charmod.unateness(mux, "Y", "S_N") == "non_unate"
    assert charmod.unateness(mux, "Y", "D1_N") == "negative_unate"
    st = charmod.side_states(c, ("A", "A_N"))
    assert [s for s, _, _ in st] == [{"B": 0, "B_N": 1}, {"B": 1, "B_N": 0}]
    assert charmod.input_groups(c) == [("A", "A_N"), ("B", "B_N")]


# ---------------------------------------------------------------- Liberty

def lib_results(results):
    r = dict(results)
    r["tapvpwrvgnd_1"] = {"width": 0.46}
    r["fill_1"] = {"area": 0.46 * 2.38}
    return r


@needs_spice
def test_liberty_text(results):
    text = write_liberty(lib_results(results), "tt")
    assert text == write_liberty(lib_results(results), "tt")            # deterministic
    assert text.startswith('library ("nt_dcv_tt_025C_1v80") {')
    assert lib_name("ss") == "nt_dcv_ss_100C_1v60"
    lib = parse_liberty(text)
    assert [g.args[0] for g in lib.find("cell")] == [
        "nt_dcv__tapvpwrvgnd_1", "nt_dcv__fill_1", "nt_dcv__inv_1", "nt_dcv__xor2_1"]
    x = lib.find("cell", XOR)[0]
    assert float(x.attrs["area"]) == pytest.approx(AREA[XOR])
    assert float(x.attrs["resolve_time"]) == pytest.approx(results[XOR]["resolve_time"], abs=1e-9)
    assert x.find("pin", "A")[0].attrs["complementary_pin"] == "A_N"
    assert x.find("pin", "Y_N")[0].attrs["complementary_pin"] == "Y"
    assert x.find("pin", "Y")[0].attrs["function"] == "(A&B_N)|(A_N&B)"
    assert len(x.find("leakage_power")) == 4
    senses = {t.attrs["timing_sense"] for p in x.find("pin") for t in p.groups if t.name == "timing"}
    assert senses == {"non_unate"}
    assert "worst over all sensitising side states" in text.split("cell (")[0]      # stated in the header
    tap = lib.find("cell", "nt_dcv__tapvpwrvgnd_1")[0]
    assert tap.attrs["dont_use"] == "true" and tap.attrs["is_tap_cell"] == "true"
    assert float(tap.attrs["area"]) == pytest.approx(0.46 * 2.38)
    assert len(tap.find("pg_pin")) == 4 and not tap.find("pin")
    # every table entry of the results is what the reader gets back
    for o, q, t, tab in tables(results[XOR], charmod_tables()):
        for i in range(2):
            for j in range(2):
                assert read_liberty_value(text, XOR, o, q, t, i, j) == pytest.approx(tab[i][j], abs=1e-9)


def charmod_tables():
    return ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@needs_spice
def test_compare_liberty_finds_one_halved_delay(results):
    text = write_liberty(results, "tt")
    assert compare_liberty(text, text, 0.01) == []
    bad = copy.deepcopy(results)
    tab = bad[XOR]["outputs"]["Y_N"]["arcs"]["B"]["cell_fall"]
    tab[1][0] /= 2
    diffs = compare_liberty(text, write_liberty(bad, "tt"), 0.01)
    assert len(diffs) == 1, diffs
    d = diffs[0]
    assert d["key"] == (XOR, "Y_N", "timing", "B", "cell_fall", 1, 0)
    assert d["b"] == pytest.approx(d["a"] / 2, rel=1e-6) and d["rel"] == pytest.approx(0.5, rel=1e-6)
    # the same edit done on the text is found too, and a 0.5 % change passes a 1 % tolerance
    v = read_liberty_value(text, INV, "Y", "A", "cell_rise", 0, 1)
    old = f"{v:.10f}"
    assert text.count(old) == 1
    assert [d["key"] for d in compare_liberty(text, text.replace(old, f"{v / 2:.10f}"), 0.01)] == \
        [(INV, "Y", "timing", "A", "cell_rise", 0, 1)]
    assert compare_liberty(text, text.replace(old, f"{v * 1.005:.10f}"), 0.01) == []
    # a table that disappeared is reported as missing
    gone = re.sub(r'internal_power \(\) \{.*?related_pin : "A";.*?\n            \}\n', "", text, count=1, flags=re.S)
    assert gone != text
    missing = compare_liberty(text, gone, 0.01)
    assert missing and all(d["b"] is None for d in missing)


def test_liberty_bad_input():
    with pytest.raises(LibertyError, match="non-empty dict"):
        write_liberty({}, "tt")
    with pytest.raises(LibertyError, match="unknown corner"):
        write_liberty({"fill_1": {"area": 1}}, "xx")
    with pytest.raises(LibertyError, match="need 'area'"):
        write_liberty({"fill_1": {}}, "tt")
    with pytest.raises(LibertyError, match="unknown cell"):
        write_liberty({"nope_1": {"area": 1}}, "tt")
    with pytest.raises(LibertyError, match="results lack 'slews'|corner"):
        write_liberty({INV: {"area": 1, "corner": "tt"}}, "tt")
    with pytest.raises(LibertyError, match="not a Liberty library"):
        read_liberty_value("cell (x) { }", "x", "Y", "A", "cell_rise", 0, 0)
    text = write_liberty({"fill_1": {"area": 1}}, "tt")
    with pytest.raises(LibertyError, match="no cell nt_dcv__inv_1"):
        read_liberty_value(text, INV, "Y", "A", "cell_rise", 0, 0)
    with pytest.raises(LibertyError, match="tol must be"):
        compare_liberty(text, text, 2)


@needs_spice
def test_liberty_bad_tables(results):
    bad = copy.deepcopy(results)
    bad[XOR]["outputs"]["Y"]["arcs"]["A"]["cell_rise"][0].append(1.0)
    with pytest.raises(LibertyError, match="must be 2 x 2"):
        write_liberty(bad, "tt")
    bad = copy.deepcopy(results)
    bad[XOR]["outputs"]["Y"]["arcs"]["A"]["cell_rise"][0][0] = float("nan")
    with pytest.raises(LibertyError, match="not finite"):
        write_liberty(bad, "tt")
    with pytest.raises(LibertyError, match="corner 'tt', the library is 'ss'"):
        write_liberty(results, "ss")
    with pytest.raises(LibertyError, match="index \\(2, 0\\) outside"):
        read_liberty_value(write_liberty(results, "tt"), XOR, "Y", "A", "cell_rise", 2, 0)


# ---------------------------------------------------------------- OpenSTA

STA_VERILOG = """module top (a, a_n, b, b_n, y, y_n, z);
  input a, a_n, b, b_n;
  output y, y_n, z;
  nt_dcv__xor2_1 x0 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n));
  nt_dcv__inv_1 i0 (.A(a), .Y(z));
endmodule
"""


@needs_spice
@needs_sta
def test_opensta_reads_liberty_cleanly(results, tmp_path):
    text = write_liberty(lib_results(results), "tt")
    (tmp_path / "nt.lib").write_text(text)
    (tmp_path / "top.v").write_text(STA_VERILOG)
    slew, load = SLEWS[1], LOADS[1]
    (tmp_path / "sta.tcl").write_text(f"""read_liberty nt.lib
read_verilog top.v
link_design top
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
report_checks -rise_from [get_ports a] -to [get_ports y] -unconstrained -digits 6
report_checks -rise_from [get_ports a] -to [get_ports z] -unconstrained -digits 6
puts "NT_AREA [get_property [get_lib_cells {lib_name('tt')}/{XOR}] area]"
puts "NT_DONE"
""")
    r = subprocess.run(["sta", "-exit", "sta.tcl"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    print(out)
    assert r.returncode == 0 and "NT_DONE" in out, out
    assert not re.search(r"warning|error", out, re.I), out
    # STA really uses our tables: a rising -> x0/Y rising is A->Y cell_rise (non_unate: the
    # worst path to y is the slow rising rail); a rising -> i0/Y falling is the inverter's
    # cell_fall (negative unate)
    want_y = read_liberty_value(text, XOR, "Y", "A", "cell_rise", 1, 1)
    want_z = read_liberty_value(text, INV, "Y", "A", "cell_fall", 1, 1)
    m_y = re.search(r"^\s*([0-9.]+)\s+[0-9.]+ \^ x0/Y \(nt_dcv__xor2_1\)", out, re.M)
    m_z = re.search(r"^\s*([0-9.]+)\s+[0-9.]+ v i0/Y \(nt_dcv__inv_1\)", out, re.M)
    assert m_y and m_z, out
    assert float(m_y.group(1)) == pytest.approx(want_y, abs=2e-6)
    assert float(m_z.group(1)) == pytest.approx(want_z, abs=2e-6)
    assert float(re.search(r"NT_AREA ([0-9.]+)", out).group(1)) == pytest.approx(AREA[XOR], abs=1e-5)
