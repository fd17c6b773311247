"""Damaged copies that the real checks must catch: asymmetric inputs swapped
(LVS), an inner node cut in the layout (function on the extracted netlist), a
Liberty delay halved (committed-vs-regenerated compare and the arc
re-simulation)."""
import os
import re

import klayout.db as db
import pytest

from nesttile import library
from nesttile.build import build_gds
from nesttile.layers import gds
from nesttile.rules import R
from nesttile.signoff import lvs, magic
from nesttile.sim import func
from nesttile.views.liberty import compare_liberty, lib_name


def _extract(name, d):
    p, _ = build_gds(name, d)
    return magic.extract_lvs(p, library.cell(name)["name"], d)


def _swap_in_cdl(name, a, b, tmp, devices):
    """CDL copy with nets a and b exchanged on the gate terminal of `devices`."""
    src = open(os.path.join(library.cell_dir(name), f"{library.cell(name)['name']}.cdl")).read()
    out = []
    for line in src.splitlines():
        t = line.split()
        if t and t[0] in devices:
            t[2] = {a: b, b: a}.get(t[2], t[2])
            line = " ".join(t)
        out.append(line)
    p = os.path.join(tmp, "swapped.cdl")
    open(p, "w").write("\n".join(out) + "\n")
    return p


def _gate_devices(name, net):
    src = open(os.path.join(library.cell_dir(name), f"{library.cell(name)['name']}.cdl")).read()
    return [l.split()[0] for l in src.splitlines() if l.startswith("X") and l.split()[2] == net]


@pytest.mark.parametrize("name,a,b", [("mux2_1", "S", "D0"), ("ao21_1", "A1", "B1")])
def test_asymmetric_inputs_swapped_fail_lvs(name, a, b, tmp_path):
    full = library.cell(name)["name"]
    sp = _extract(name, str(tmp_path))
    good = lvs.lvs(sp, full, os.path.join(library.cell_dir(name), f"{full}.cdl"), full, str(tmp_path))
    assert good["match"], good["reasons"]
    devs = _gate_devices(name, a)[:1] + _gate_devices(name, b)[:1]
    assert len(devs) == 2
    bad = lvs.lvs(sp, full, _swap_in_cdl(name, a, b, str(tmp_path), devs), full, str(tmp_path))
    assert not bad["match"]


def test_inner_node_cut_fails_function(tmp_path):
    """Cut the xor2 n diffusion between the first two gates (B | m1 | A): the
    series node m1 of the A&B stack is severed, so Y can no longer fall."""
    name = "nt_dcv__xor2_1"
    p, _ = build_gds(name, str(tmp_path))
    ly = db.Layout()
    ly.read(p)
    top = ly.cell(name)
    diff = ly.layer(*gds("diff.drawing"))
    poly = ly.layer(*gds("poly.drawing"))
    # the core's n strip (the output stage has its own, right of it)
    nd = sorted((s for s in top.shapes(diff).each() if s.bbox().bottom == R("ndiff", "y0")),
                key=lambda s: s.bbox().left)
    assert len(nd) == 2
    # gates over the n diffusion, left to right
    gates = sorted({s.bbox().center().x for s in top.shapes(poly).each()
                    if s.bbox().width() == R("poly", "width") and s.bbox().bottom < R("ndiff", "y0")})
    x0 = gates[0] + R("poly", "width") // 2 + R("poly", "diff_space") + 5
    x1 = gates[1] - R("poly", "width") // 2 - R("poly", "diff_space") - 5
    assert x1 - x0 >= 20
    b = nd[0].bbox()
    cut = db.Region(b) - db.Region(db.Box(x0, b.bottom, x1, b.top))
    top.shapes(diff).erase(nd[0])
    top.shapes(diff).insert(cut)
    damaged = str(tmp_path / "cut.gds")
    ly.write(damaged)
    sp = magic.extract_rc(damaged, name, str(tmp_path))
    r = func.check_function(name, sp, None, "tt", str(tmp_path / "tt"))
    assert not r["ok"]
    assert r["problems"]


def test_liberty_delay_halved_is_caught(tmp_path):
    from nesttile import flow
    path = os.path.join(library.ROOT, "lib", f"{lib_name('tt')}.lib")
    text = open(path).read()
    # halve the first cell_rise table of xor2
    i = text.index('cell ("nt_dcv__xor2_1")')
    j = text.index("cell_rise", i)
    k = text.index("values", j)
    m = re.compile(r"(\d+\.\d+)").search(text, k)
    bad = text[:m.start()] + f"{float(m.group(1)) / 2:.10f}" + text[m.end():]
    diffs = compare_liberty(text, bad, 0.02)
    assert len(diffs) == 1
    # the arc re-simulation catches a halved entry at the point it checks
    ok, det = flow.arc_check("xor2_1", text, str(tmp_path / "good"))
    assert ok, det
    q, o = "A", "Y"
    # halve every cell_rise value of the checked arc
    start = text.index('pin ("Y")', i)
    tstart = text.index('related_pin : "A"', start)
    cr = text.index("cell_rise", tstart)
    vend = text.index(");", text.index("values", cr))
    seg = re.sub(r"\d+\.\d+", lambda mm: f"{float(mm.group(0)) / 2:.10f}", text[text.index("values", cr):vend])
    bad2 = text[:text.index("values", cr)] + seg + text[vend:]
    ok2, det2 = flow.arc_check("xor2_1", bad2, str(tmp_path / "bad"))
    assert not ok2, det2
