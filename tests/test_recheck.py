"""The independent Liberty re-check (nesttile.recheck) and the dual-rail arcs.

The bench itself runs on every cell at the CI corners in the build (`recheck`
step, build/res/recheck/<cell>.json, against the committed lib/ files).  Here:
it shares no code with the characteriser, it enumerates the arcs the circuit
has, and it FAILS on planted Liberty copies: one arc's table taken from a
faster sensitising state (the defect of issue 15), an arc removed, a wrong
timing_sense, a table 15 % slow.
"""
import ast
import copy
import json
import os
import shutil
import subprocess
import sys

import pytest

from nesttile import library
from nesttile.char.models import CI_RECHECK, CORNERS
from nesttile.recheck import bench
from nesttile.views.liberty import write_liberty

RECHECK_DIR = os.path.join(library.ROOT, "nesttile", "recheck")
# combinational dual-rail leaves; the flip-flop (cls SEQ) has its own clock-to-Q re-check
# (nesttile.flow.seq_arc_check; FIGURES.md recheck-seq)
LEAVES = [n for n in library.names() if library.cell(n)["pairs"] and len(library.cell(n)["inputs"]) >= 2
          and library.cell(n)["outputs"] and library.cell(n)["cls"] != "SEQ"]


def need_tools():
    missing = [t for t in ("ngspice",) if not shutil.which(t)]
    if missing or not os.environ.get("PDK_ROOT"):
        pytest.fail(f"the re-check needs ngspice and $PDK_ROOT (missing: {missing or 'PDK_ROOT'})")


def char_result(name):
    from nesttile.flow import load
    r = load("char", name)
    if not r:
        pytest.fail(f"no characterisation result for {name}: run `make` (the char step) first")
    return r


# ---------------------------------------------------------------- independence
def test_recheck_imports_nothing_of_the_characteriser():
    """Its own deck writer and measurement: no import of nesttile.char.char, nesttile.sim,
    nesttile.mc or nesttile.macro (nesttile.char.models only for the corner table)."""
    seen = set()
    for f in os.listdir(RECHECK_DIR):
        if not f.endswith(".py"):
            continue
        tree = ast.parse(open(os.path.join(RECHECK_DIR, f)).read())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.module:
                seen.add(node.module)
                seen.update(f"{node.module}.{a.name}" for a in node.names)
            elif isinstance(node, ast.Import):
                seen.update(a.name for a in node.names)
    bad = sorted(m for m in seen if m.startswith(("nesttile.char.char", "nesttile.sim", "nesttile.mc",
                                                   "nesttile.macro")) or m == "nesttile.char.char")
    assert not bad, bad
    assert "nesttile.char.models.CORNERS" in seen
    src = open(os.path.join(RECHECK_DIR, "deck.py")).read()
    assert "sky130.lib.spice" in src and "model_include" not in src      # the kit's library, not our trimmed one


def test_arcs_from_the_circuit():
    a = bench.arcs(library.cell("and2_1"))
    assert a == {("A", "Y"): "positive_unate", ("A_N", "Y"): "negative_unate",
                 ("B", "Y"): "positive_unate", ("B_N", "Y"): "negative_unate",
                 ("A", "Y_N"): "negative_unate", ("A_N", "Y_N"): "positive_unate",
                 ("B", "Y_N"): "negative_unate", ("B_N", "Y_N"): "positive_unate"}
    assert set(bench.arcs(library.cell("xor2_1")).values()) == {"non_unate"}
    assert bench.arcs(library.cell("d2s_1")) == {("A", "X"): "positive_unate", ("A_N", "X"): "negative_unate"}
    assert bench.arcs(library.cell("inv_1")) == {("A", "Y"): "negative_unate"}
    # every output rail of every dual-rail leaf from every rail of every pair
    for n in LEAVES:
        c = library.cell(n)
        arcs = bench.arcs(c)
        assert {(q, o) for q in c["inputs"] for o in c["outputs"]} == set(arcs), n


def test_table_points_cover_the_grid():
    """One point per arc class, rotating: over the library every slew and every load is visited."""
    from nesttile.char.char import LOADS, SLEWS
    fake = {("X", "Y"): dict(sense="", tables={"cell_rise": (list(SLEWS), list(LOADS), [])})}
    seen = set()
    for k, n in enumerate(library.names()):
        c = library.cell(n)
        if c["inputs"] and c["outputs"] and c["cls"] != "SEQ":
            seen |= set(bench.plan(c, fake, k)[1].values())
    assert {i for i, _ in seen} == set(range(len(SLEWS))) and {j for _, j in seen} == set(range(len(LOADS)))


def test_bad_input_is_named(tmp_path):
    with pytest.raises(bench.RecheckError, match="unknown corner 'zz'"):
        bench.corner_spec("zz")
    with pytest.raises(bench.RecheckError, match="Liberty file not found"):
        bench.check(["xor2_1"], "tt", lib=str(tmp_path / "none.lib"))
    with pytest.raises(bench.RecheckError, match="no cell nt_dcv__xor2_1"):
        bench.lib_arcs('library ("x") { }', "nt_dcv__xor2_1")
    r = subprocess.run([sys.executable, "-m", "nesttile.recheck", "nand9_1"], capture_output=True, text=True,
                       cwd=library.ROOT)
    assert r.returncode == 1 and "unknown cell 'nand9_1'" in r.stderr and "Traceback" not in r.stderr


# ---------------------------------------------------------------- planted faults
def _lib(name, corner, res):
    d = dict(res[corner])
    d["width"] = res["width"]
    return write_liberty({name: d}, corner)


def _worst_spread(corner):
    """(spread, cell, input, output, od, fastest state label) of the arc whose sensitising
    states differ most at the point the re-check samples it."""
    best = None
    for k, n in enumerate(library.names()):
        if n not in LEAVES:
            continue
        res = char_result(n)[corner]
        larcs = bench.lib_arcs(_lib(n, corner, char_result(n)), n)
        classes, points, _, _, _ = bench.plan(library.cell(n), larcs, k)
        for (g, o, od), (i, j) in points.items():
            a = res["outputs"][o]["arcs"][g[0]]
            by = a[f"{od}_by_state"]
            if len(by) < 2:
                continue
            vals = {lab: t[i][j] for lab, t in by.items()}
            slow, fast = max(vals.values()), min(vals.values())
            cand = ((slow - fast) / slow, n, g[0], o, od, min(vals, key=vals.get))
            if best is None or cand > best:
                best = cand
    return best


def test_planted_faster_state_fails(tmp_path):
    """A Liberty copy with ONE arc's delay table taken from a faster sensitising state
    (what the old characterisation did) fails the re-check; the true table passes, on
    the same simulation (tt; the arc whose states differ most where the bench samples it)."""
    need_tools()
    corner = "tt"
    spread, n, q, o, od, fast = _worst_spread(corner)
    assert spread > 2 * bench.NOISE, f"no arc with states apart by more than the noise ({spread:.2%})"
    res = char_result(n)
    good = _lib(n, corner, res)
    bad_res = copy.deepcopy(res)
    arc = bad_res[corner]["outputs"][o]["arcs"][q]
    arc[f"cell_{od}"] = arc[f"{od}_by_state"][fast]
    bad = _lib(n, corner, bad_res)
    cache = {}
    k = library.names().index(n)
    r_good = bench.check_cell(n, corner, good, str(tmp_path / "w"), k, cache)
    r_bad = bench.check_cell(n, corner, bad, str(tmp_path / "w"), k, cache)
    print(f"{n} {q}->{o} {od}: states {spread:.1%} apart; planted: {r_bad['problems']}")
    assert r_good["ok"], r_good["problems"]
    assert not r_bad["ok"]
    assert any(p.startswith(f"{q}->{o} cell_{od}") and "FASTER than the slowest state" in p
               for p in r_bad["problems"]), r_bad["problems"]


def test_planted_arc_missing_sense_wrong_or_slow(tmp_path):
    """and2 at tt: the committed-style Liberty passes; without A_N -> Y (the arc the old
    Liberty lacked), with a positive_unate A_N -> Y, or with a table 15 % slow, it fails."""
    need_tools()
    n = "nt_dcv__and2_1"
    res = char_result(n)
    good = _lib(n, "tt", res)
    cache, k = {}, library.names().index(n)
    assert bench.check_cell(n, "tt", good, str(tmp_path), k, cache)["ok"]
    r0 = copy.deepcopy(res)
    del r0["tt"]["outputs"]["Y"]["arcs"]["A_N"]
    r = bench.check_cell(n, "tt", _lib(n, "tt", r0), str(tmp_path), k, cache)
    assert not r["ok"] and "A_N->Y: arc missing from the Liberty file (negative_unate in the circuit)" in r["problems"]
    r1 = copy.deepcopy(res)
    r1["tt"]["outputs"]["Y"]["arcs"]["A_N"]["timing_sense"] = "positive_unate"
    r = bench.check_cell(n, "tt", _lib(n, "tt", r1), str(tmp_path), k, cache)
    assert not r["ok"] and any("A_N->Y: timing_sense positive_unate" in p for p in r["problems"])
    r2 = copy.deepcopy(res)
    t = r2["tt"]["outputs"]["Y_N"]["arcs"]["B"]
    for od in ("rise", "fall"):
        t[f"cell_{od}"] = [[v * 1.15 for v in row] for row in t[f"cell_{od}"]]
    r = bench.check_cell(n, "tt", _lib(n, "tt", r2), str(tmp_path), k, cache)
    assert not r["ok"] and any(p.startswith("B->Y_N cell_") and "more than 10% above" in p for p in r["problems"])


def test_recheck_results_of_the_build():
    """The build's recheck step ran every logic cell at every CI corner, every arc the
    circuit has, and passed (the step fails the build otherwise; this reads its record)."""
    from nesttile.flow import load
    for n in library.names():
        c = library.cell(n)
        r = load("recheck", n)
        assert r is not None, f"no recheck result for {n}: run make"
        if not (c["inputs"] and c["outputs"]):
            continue
        if c["cls"] == "SEQ":        # clock-to-Q of both rails, both edges, on its own clock bench
            assert r["ok"] and r["arc"] == f"{c['seq']['clock']}->Q/Q_N" and len(r) > 4, (n, r)
            continue
        for corner in CI_RECHECK:
            assert corner in CORNERS and r[corner]["ok"], (n, corner, r[corner]["problems"][:5])
            arcs = {row["arc"] for row in r[corner]["arcs"]}
            assert arcs == {f"{q}->{o}" for (q, o) in bench.arcs(c)}, n


# ---------------------------------------------------------------- every corner committed and regenerated
def test_lib_holds_every_corner_and_check_catches_a_damaged_one(tmp_path):
    """lib/ holds one Liberty file per corner of nesttile.char.models; the committed-vs-
    regenerated check (libgen --check, run by `make`) covers every corner: a 15 % change in
    one table entry of the last corner's regenerated file is reported."""
    import re
    from nesttile.views import libgen
    from nesttile.views.liberty import lib_name
    names = sorted(f"{lib_name(c)}.lib" for c in CORNERS)
    # (the CML cells' own files, lib/<library>_cml_<corner>.lib, are compared with the regenerated ones
    # by `make` itself: nesttile.views.cmllib --check in the summary target)
    assert sorted(f for f in os.listdir(libgen.LIBDIR) if f.endswith(".lib") and "_cml_" not in f) == names
    assert set(libgen.CORNERS) == set(CORNERS)
    built = os.path.join(library.ROOT, "build", "lib")
    if not all(os.path.isfile(os.path.join(built, n)) for n in names):
        pytest.fail("no regenerated Liberty files in build/lib: run `make liberty` first")
    shutil.copytree(built, tmp_path / "lib")
    assert libgen.check(str(tmp_path / "lib")) == []
    last = tmp_path / "lib" / f"{lib_name(list(CORNERS)[-1])}.lib"
    text = last.read_text()
    k = text.index("values", text.index('cell ("nt_dcv__maj3_1")'))
    m = re.compile(r"\d+\.\d+").search(text, k)
    last.write_text(text[:m.start()] + f"{float(m.group(0)) * 1.15:.10f}" + text[m.end():])
    bad = libgen.check(str(tmp_path / "lib"))
    assert len(bad) == 1 and last.name in bad[0] and "nt_dcv__maj3_1" in bad[0], bad
