"""Local-mismatch Monte Carlo of the DCVSL leaves (nesttile.mc.run).

CI part: every DCVSL leaf at tt and ss, CI_RUNS mismatch runs each (one
ngspice session per cell and corner, sessions spread over the usable cores),
on the Magic-extracted R+C netlists of build/res/pex (so `make` must have run).
Planted faults are made by damaging a copy of the extracted netlist in tmp:
  (1) one cross-coupled load twice as wide   -> must fail the resolve criterion
  (2) one rail's pull-down inner node cut    -> must fail function
and are judged against the real cell's nominal reference.
"""
import math
import os
import shutil
import struct
import subprocess
import sys
import time
import zlib

import pytest

from nesttile import library
from nesttile.mc import netlist as nl
from nesttile.mc import run as mc
from nesttile.mc.png import histogram_png

CI_RUNS = 50
CI_SEED = 1
FAULT_RUNS = 10
CORNERS = ("tt", "ss")

_have_spice = bool(shutil.which("ngspice") and os.environ.get("PDK_ROOT") and os.environ.get("PDK"))
needs_spice = pytest.mark.skipif(not _have_spice, reason="ngspice or PDK_ROOT/PDK not available")


def _pex_ready():
    try:
        for c in mc.leaves():
            mc.pex_netlist(c)
        return True
    except mc.MCError:
        return False


needs_pex = pytest.mark.skipif(not _pex_ready(), reason="extracted netlists missing: run `make` first")

LEAVES = mc.leaves()
# planted faults: on every drive-1 leaf (and the unbuffered u cells); drives 2 and 4 are the
# same core drawing and loads with a larger output stage (issue 14), so a fault in their
# core is the drive-1 fault (their own mismatch runs are in test_leaf_meets_resolve_criterion)
FAULT_LEAVES = [c for c in LEAVES if library.cell(c)["drive"] == 1]
CUTTABLE = [c for c in FAULT_LEAVES if mc._kind(library.cell(c)) == "pair"]   # d2s: single-device pull-downs


def _ci_job(args):
    cell, corner = args
    r = mc.run_mc(cell, corner, CI_RUNS, CI_SEED)
    mc.save(r)
    return r


@pytest.fixture(scope="module")
def ci_results():
    """All leaves x corners, CI_RUNS runs each, in parallel sessions."""
    jobs = [(c, cn) for c in LEAVES for cn in CORNERS]
    ncpu = len(os.sched_getaffinity(0))
    t = time.monotonic()
    if ncpu > 1:
        from multiprocessing import get_context
        with get_context("fork").Pool(min(ncpu, len(jobs))) as p:
            res = p.map(_ci_job, jobs, chunksize=1)
    else:
        res = [_ci_job(j) for j in jobs]
    print(f"\nmismatch MC CI: {len(jobs)} sessions x {CI_RUNS} runs on {ncpu} cores: "
          f"{time.monotonic() - t:.1f} s wall")
    return {(r["cell"], r["corner"]): r for r in res}


# ---------------------------------------------------------------- the real cells

@needs_spice
@needs_pex
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_meets_resolve_criterion(ci_results, cell, corner):
    r = ci_results[(cell, corner)]
    for line in mc.table_rows([r])[2:]:
        print(line)
    assert len(r["ratios"]) == CI_RUNS
    assert not r["nominal_func"], r["nominal_func"]
    assert os.path.isfile(r["png"])
    detail = [f"{e['label']}: nominal {1e3 * e['nominal_ns']:.0f} ps, worst "
              f"{e['max'] / e['reference_ns']:.2f} x, {e['over_limit']} over {mc.FRACTION} x"
              for e in r["events"]]
    assert r["ok"], (f"{cell} {corner}: {r['failures']}/{CI_RUNS} runs fail "
                     f"({r['function_failures']} function); {'; '.join(detail)}; "
                     f"first function problem: {r['first_function_problem']}; problems: {r['problems']}")


@needs_spice
@needs_pex
def test_every_run_resamples_mismatch(ci_results):
    """Proof from the printed delvto: each device gets a new value in every run;
    with MC_MM_SWITCH=0 (nominal run) the nfet shift is exactly 0; the nfet
    spread matches the kit formula (sw_mm_vth0 x size factors / sqrt(l w))."""
    r = ci_results[("nt_dcv__xor2_1", "tt")]
    assert r["delvto"]
    for name, d in r["delvto"].items():
        assert d["n"] == CI_RUNS and d["distinct"] == CI_RUNS, (name, d)
        if d["kind"] == "n":
            assert d["nominal_mV"] == 0.0
            w, l = float(d["w"]), 0.15
            kit = 3.356e-3 * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * \
                (0.001 * 56 / (w * l) + 0.999) / math.sqrt(l * w) * 1e3
            # 50 samples: the sample sigma is within +-30 % of the true one (>4 sigma of its spread)
            assert 0.7 * kit < d["sigma_mV"] < 1.3 * kit, (name, d, kit)


@needs_spice
@needs_pex
def test_same_seed_same_numbers(tmp_path):
    """Two separate sessions with the same seed give identical resolve times
    and delvto, starting with run 0 (drawn after setseed); another seed differs."""
    ref = mc.probe("xor2_1", "tt", workdir=str(tmp_path / "p"))
    a = mc.run_mc("xor2_1", "tt", 4, 7, reference=ref, workdir=str(tmp_path / "a"), png=False)
    b = mc.run_mc("xor2_1", "tt", 4, 7, reference=ref, workdir=str(tmp_path / "b"), png=False)
    c = mc.run_mc("xor2_1", "tt", 4, 8, reference=ref, workdir=str(tmp_path / "c"), png=False)
    assert a["runs_resolve_ns"] == b["runs_resolve_ns"]
    assert a["delvto"] == b["delvto"]
    assert len({tuple(x) for x in a["runs_resolve_ns"]}) == 4
    for i in range(4):
        assert a["runs_resolve_ns"][i] != c["runs_resolve_ns"][i]


# ---------------------------------------------------------------- planted faults

@needs_spice
@needs_pex
@pytest.mark.parametrize("cell", FAULT_LEAVES)
def test_wide_load_fails_resolve(ci_results, cell, tmp_path):
    """One cross-coupled load made 2x wide (copy of the extracted netlist):
    the tree no longer overpowers it in time.  For EACH of the two loads the
    nominal (no mismatch) slowdown must exceed the limit at one corner at
    least (CI runs both); the Monte Carlo of the first load at its worse
    corner must fail the criterion."""
    worst = {}
    for cn in CORNERS:
        ref = ci_results[(cell, cn)]["reference"]
        for load, v in mc.wide_load_ratio(cell, cn, ref, str(tmp_path / cn)).items():
            worst.setdefault(load, []).append((v, cn))
    print(f"{cell}: 2x load, nominal slowdown: {worst}")
    for load, vs in worst.items():
        assert max(vs)[0] > mc.FRACTION, (load, vs)
    net = nl.read(mc.pex_netlist(cell))
    load = net.cross_coupled()[0].name
    corner = max(worst[load])[1]
    p = tmp_path / "wide.spice"
    p.write_text(nl.widen(net, load, 2.0))
    for d in net.load(load).devices:        # a stacked load ('X0+X5') widens every gate
        assert nl.read(str(p)).device(d.name).params["w"] == f"{2 * float(d.params['w']):g}"
    r = mc.run_mc(cell, corner, FAULT_RUNS, CI_SEED, netlist=str(p),
                  reference=ci_results[(cell, corner)]["reference"], workdir=str(tmp_path / "mc"), png=False)
    print(f"{cell} {corner}: {load} 2x wide: {r['failures']}/{FAULT_RUNS} runs fail")
    assert not r["ok"] and r["failures"] >= FAULT_RUNS // 2


@needs_spice
@needs_pex
@pytest.mark.parametrize("cell", CUTTABLE)
def test_cut_inner_node_fails_function(ci_results, cell, tmp_path):
    """Cut the pull-down inner node of the rail that must fall in the first
    worst-case transition (copy of the extracted netlist): that rail can no
    longer be pulled down; the nominal run and every MC run must fail
    function.  (nesttile.sim.func is not asserted: for xor2_1 and ao21_1 it
    misses this cut, because its vector order enters the cut vector only
    from a vector with the same output, and the floating rail keeps its old,
    correct charge.)"""
    good = ci_results[(cell, "tt")]
    c = library.cell(cell)
    st = mc._structure(c, mc.pex_netlist(cell))
    e0 = mc.Event.from_dict(good["reference"]["events"][0], c)
    falling = st.tree_rails[1] if st.expect(e0.post) == 1 else st.tree_rails[0]
    text, node = nl.cut_inner_node(nl.read(mc.pex_netlist(cell)), falling, e0.post)
    p = tmp_path / "cut.spice"
    p.write_text(text)
    r = mc.run_mc(cell, "tt", FAULT_RUNS, CI_SEED, netlist=str(p), reference=good["reference"],
                  workdir=str(tmp_path), png=False)
    print(f"{cell}: cut {node} under {falling}: {r['function_failures']}/{FAULT_RUNS} function failures; "
          f"{r['first_function_problem']}")
    assert not r["ok"]
    assert r["function_failures"] == FAULT_RUNS
    assert r["nominal_func"]


# ---------------------------------------------------------------- bad input, helpers

def test_leaves_are_the_dcvsl_cells():
    short = [n.split("__")[1] for n in LEAVES]
    assert set(short) == {f"{f}_{d}" for f in ("xor2", "xor3", "maj3", "and2", "ao21", "mux2")
                          for d in (1, 2, 4)} - {"xor3_4"} | {"d2s_1", "xor3u_1", "maj3u_1"}


@pytest.mark.parametrize("args,msg", [
    (("nand9_1", "tt"), "unknown cell"),
    (("inv_1", "tt"), "not a DCVSL leaf"),
    (("s2d_1", "tt"), "not a DCVSL leaf"),
    (("xor2_1", "ff"), "unknown corner"),
])
def test_bad_arguments_raise(args, msg):
    with pytest.raises(mc.MCError, match=msg):
        mc.run_mc(*args, n=1)


def test_bad_run_count_and_seed():
    with pytest.raises(mc.MCError, match="positive integer"):
        mc.run_mc("xor2_1", "tt", n=0)
    with pytest.raises(mc.MCError, match="seed"):
        mc.run_mc("xor2_1", "tt", n=1, seed=0)


def test_netlist_without_cross_coupled_load_is_refused(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt nt_dcv__xor2_1 A A_N B B_N Y Y_N VPWR VGND VPB VNB\n"
                 "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X2 Y_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X3 Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n")
    with pytest.raises(mc.MCError, match="cross-coupled"):
        mc._structure(library.cell("xor2_1"), str(p))
    with pytest.raises(mc.MCError, match="cannot read"):
        mc._structure(library.cell("xor2_1"), str(tmp_path / "missing.spice"))


def test_stacked_load_is_found_and_widened(tmp_path):
    """A load made of series pfets with one gate (no contact between them) is one
    load of the cross-coupled pair; widening it widens every gate of the stack."""
    p = tmp_path / "s.spice"
    p.write_text(".subckt nt_dcv__xor2_1 A A_N B B_N Y Y_N VPWR VGND VPB VNB\n"
                 "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X2 Y_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X3 a_1.t0 Y_N.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                 "X4 Y.t2 Y_N.t2 a_1.t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                 "X5 VPWR Y a_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                 "X6 a_2 Y Y_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n")
    net = nl.read(str(p))
    a, b = net.cross_coupled()
    assert (a.name, b.name) == ("X3+X4", "X5+X6")
    assert a.other("VPWR")[1] == "Y" and a.net("g") == "Y_N" and b.other("VPWR")[1] == "Y_N"
    st = mc._structure(library.cell("xor2_1"), str(p))
    assert st.loads == ("X3+X4", "X5+X6")
    w = nl.widen(net, "X5+X6", 2.0)
    q = tmp_path / "w.spice"
    q.write_text(w)
    n2 = nl.read(str(q))
    assert [n2.device(x).params["w"] for x in ("X3", "X4", "X5", "X6")] == ["0.42", "0.42", "0.84", "0.84"]
    # a contact (third terminal) on the inner node breaks the stack: no pair
    p.write_text(p.read_text().replace(".ends", "X7 a_2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    with pytest.raises(mc.MCError, match="cross-coupled"):
        mc._structure(library.cell("xor2_1"), str(p))


BUFFERED = """.subckt nt_dcv__xor2_1 A A_N B B_N Y Y_N VPWR VGND VPB VNB
X1 q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 q_n A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 q.t1 q_n.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 VPWR q.t2 q_n.t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 Y q_n.t3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y q_n.t4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 Y_N.t0 q.t3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 VPWR q.t4 Y_N.t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


def test_buffered_cell_senses_the_internal_rails(tmp_path):
    """With an output stage the cross-coupled rails are internal nets: the pins
    are the rails of the function check, the internal rails (Y = ~q_n, so q
    carries Y) are sensed as a second resolve point and checked at every
    sample; the cut-node fault targets the internal rails."""
    p = tmp_path / "b.spice"
    p.write_text(BUFFERED)
    st = mc._structure(library.cell("xor2_1"), str(p))
    assert st.rails == ("p_y", "p_y_n")
    assert st.nodes == ("xdut.q.t1", "xdut.q_n.t1")
    assert st.tree_rails == ("q", "q_n")
    assert [n for n, _ in st.checks] == ["xdut.q.t1", "xdut.q_n.t1"]
    assert len(st.senses) == 2
    ev = mc.all_events(st.c, st)
    text = mc.deck(st, "tt", ev[:1], 2.0, 0, 1)[0]
    assert "e0t1 WHEN v(xdut.q.t1)" in text and "e0c1 WHEN v(xdut.q_n.t1)" in text
    # damaged copy: Y_N's stage gated by an input, not by a rail -> refused
    p.write_text(BUFFERED.replace("Y_N.t0 q.t3", "Y_N.t0 A").replace("VPWR q.t4", "VPWR A"))
    with pytest.raises(mc.MCError, match="not driven by a stage gated"):
        mc._structure(library.cell("xor2_1"), str(p))


def test_cli_bad_input_exits_2():
    env = dict(os.environ, PYTHONPATH=library.ROOT)
    r = subprocess.run([sys.executable, "-m", "nesttile.mc.run", "nand9_1", "--n", "1"],
                       capture_output=True, text=True, env=env, cwd=library.ROOT)
    assert r.returncode == 2 and "unknown cell" in r.stderr and "Traceback" not in r.stderr
    r = subprocess.run([sys.executable, "-m", "nesttile.mc.run", "xor2_1", "--corner", "ff"],
                       capture_output=True, text=True, env=env, cwd=library.ROOT)
    assert r.returncode == 2 and "unknown corner" in r.stderr


def test_histogram_png_is_valid(tmp_path):
    p = histogram_png(str(tmp_path / "h.png"), [1.0, 1.1, 0.9, 1.05, math.inf],
                      [(1.0, (0, 0, 200), "NOMINAL"), (1.5, (200, 0, 0), "LIMIT")], title="T")
    data = open(p, "rb").read()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    n, typ = struct.unpack(">I4s", data[8:16])
    assert typ == b"IHDR"
    w, h = struct.unpack(">II", data[16:24])
    i = data.index(b"IDAT")
    ln = struct.unpack(">I", data[i - 4:i])[0]
    raw = zlib.decompress(data[i + 4:i + 4 + ln])
    assert len(raw) == h * (1 + 3 * w)
