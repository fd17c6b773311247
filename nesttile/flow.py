"""One sign-off step for one cell, as the Makefile calls it:

    python -m nesttile.flow STEP CELL        (STEP: gds drc pins lvs pex func char recheck)
    python -m nesttile.flow array            (abutment array DRC)
    python -m nesttile.flow summary          (table of every result)

Each step writes build/res/<step>/<cell>.json with "ok" and its figures, and
exits non-zero when the check fails, so make stops on a red cell.
"""
import json
import os
import sys
import time

from . import arrays, library
from .build import build_gds, BuildError
from .char.models import CORNERS
from .sim.seqfunc import SeqCheckError
from .char.seqchar import SeqCharError

BUILD = os.path.join(library.ROOT, "build")


class StepFailed(RuntimeError):
    pass


def work(step, name):
    d = os.path.join(BUILD, step, name)
    os.makedirs(d, exist_ok=True)
    return d


def res_path(step, name):
    return os.path.join(BUILD, "res", step, f"{name}.json")


def save(step, name, data):
    p = res_path(step, name)
    os.makedirs(os.path.dirname(p), exist_ok=True)
    with open(p, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
    return data


def load(step, name):
    p = res_path(step, name)
    if not os.path.exists(p):
        return None
    with open(p) as f:
        return json.load(f)


def gds_path(name):
    return os.path.join(BUILD, "gds", f"{name}.gds")


def has_devices(name):
    return library.cell(name)["cls"] in ("CORE", "SEQ", "TIE", "DECAP", "CML", "CMLBIAS")


# ------------------------------------------------------------------ steps
def step_gds(name):
    path, cell = build_gds(name, os.path.join(BUILD, "gds"))
    return dict(ok=True, gds=path, width_um=cell.W / 1000.0, sites=cell.sites)


def step_drc(name):
    from .signoff import magic, kdrc
    w = work("drc", name)
    p, top = arrays.tapped(name, os.path.join(w, f"{name}_tapped.gds"))
    m = magic.drc(p, top, w)
    k = kdrc.drc(p, top, w)
    return dict(ok=m["count"] == 0 and k["count"] == 0, context="tap|cell|tap",
                magic=m["count"], magic_rules=m["rules"], klayout=k["count"], klayout_rules=k["rules"])


def step_array(_=None):
    from .signoff import magic, kdrc
    w = work("drc", "abutment_array")
    p, top = arrays.abutment(os.path.join(w, "abutment_array.gds"))
    # the array grows as the square of the cell count (23 cells with the 26-site dff): Magic
    # needed more than 300 s on a loaded machine
    m = magic.drc(p, top, w, timeout=1200)
    k = kdrc.drc(p, top, w, timeout=1200)
    return dict(ok=m["count"] == 0 and k["count"] == 0, cells=library.names(),
                magic=m["count"], magic_rules=m["rules"], klayout=k["count"], klayout_rules=k["rules"])


def step_cmlarray(_=None):
    from .signoff import magic, kdrc
    w = work("drc", "cml_array")
    p, top = arrays.cml_abutment(os.path.join(w, "cml_array.gds"))
    m = magic.drc(p, top, w)
    k = kdrc.drc(p, top, w)
    return dict(ok=m["count"] == 0 and k["count"] == 0, cells=library.cml_names(),
                rows="as drawn, MX, MY, MX+MY", magic=m["count"], magic_rules=m["rules"],
                klayout=k["count"], klayout_rules=k["rules"])


CML_CORNERS = ("tt", "ss")      # CI; more via `python -m nesttile.sim.cml CELL CORNER`


def step_pins(name):
    from .signoff.pins import check_pins
    probs = check_pins(gds_path(name), name)
    return dict(ok=not probs, problems=probs)


def cdl_path(name):
    return os.path.join(library.cell_dir(name), f"{name}.cdl")


def step_lvs(name):
    from .signoff import magic, lvs, ties
    w = work("lvs", name)
    sp = magic.extract_lvs(gds_path(name), name, w)
    if not has_devices(name):
        # no devices: netgen has nothing to compare ("Not checked"); check the
        # extracted ports instead (stated structural test, see signoff/ties.py)
        probs = ties.check(name, sp)
        return dict(ok=not probs, kind="ports/ties", problems=probs)
    r = lvs.lvs(sp, name, cdl_path(name), name, w)
    return dict(ok=r["match"], kind="netgen", reasons=r["reasons"])


def step_pex(name):
    from .signoff import magic
    w = work("pex", name)
    if not has_devices(name):
        # no devices, nothing for extresist to do (and it crashes on shorted ports)
        sp = magic.extract_lvs(gds_path(name), name, w)
        return dict(ok=True, spice=sp, kind="no devices: connectivity only")
    sp = magic.extract_rc(gds_path(name), name, w)
    txt = open(sp).read()
    return dict(ok=True, spice=sp, resistors=txt.count("\nR"), capacitors=txt.count("\nC"))


def step_func(name):
    if not has_devices(name):
        from .signoff import ties
        pex = load("pex", name)
        probs = ties.check(name, pex["spice"])
        return dict(ok=not probs, kind="no logic: extracted R+C netlist ports/ties", problems=probs)
    pex = load("pex", name)
    if not pex:
        raise StepFailed(f"{name}: run the pex step first")
    out = dict(ok=True)
    if library.cell(name)["cls"] in library.CML_CLASSES:
        # reduced swing: stated minimum swing and function at the differential crossing
        from .sim import cml
        for corner in CML_CORNERS:
            try:
                r = cml.check(name, corner, work("func", name) + "/" + corner)
            except cml.CmlCheckError as e:
                raise StepFailed(str(e)) from None
            out[corner] = r
            out["ok"] = out["ok"] and r["ok"]
        return out
    if library.cell(name)["cls"] in ("TIE", "DECAP"):
        # no logic to toggle: stated DC / small-signal test (nesttile/sim/dc.py)
        from .sim import dc
        for corner in CORNERS:
            r = dc.check(name, pex["spice"], corner, work("func", name) + "/" + corner)
            out[corner] = dict(ok=r["ok"], problems=r["problems"], figures=r.get("figures", {}))
            out["ok"] = out["ok"] and r["ok"]
        return out
    if library.cell(name)["cls"] == "SEQ":
        # sequential: clocked stimulus on the R+C netlist and the Verilog model (nesttile/sim/seqfunc.py)
        from .sim import seqfunc
        for corner in CORNERS:
            r = seqfunc.check_seq(name, pex["spice"], corner, work("func", name) + "/" + corner)
            out[corner] = dict(ok=r["ok"], problems=r["problems"][:20], samples=len(r["rows"]),
                               spice_seconds=r["spice_seconds"])
            out["ok"] = out["ok"] and r["ok"]
        return out
    from .sim import func
    for corner in CORNERS:
        r = func.check_function(name, pex["spice"], None, corner, work("func", name) + "/" + corner)
        out[corner] = dict(ok=r["ok"], problems=r["problems"], vectors=len(r["rows"]),
                           spice_seconds=round(r.get("spice_seconds", 0), 2))
        out["ok"] = out["ok"] and r["ok"]
    return out


def step_char(name):
    """NLDM characterisation of the extracted R+C netlist at every corner
    (nesttile.char.models.CORNERS; dual-rail aware, nesttile/char); cells without
    arcs only carry their width."""
    g = load("gds", name)
    c = library.cell(name)
    out = dict(ok=True, width=g["width_um"])
    if c["cls"] == "CML":
        # NLDM at the differential crossing, static tail power as leakage (nesttile.char.cml)
        from .char import cml as charcml
        for corner in CML_CORNERS:
            out[corner] = charcml.characterize(name, corner, work("char", name) + "/" + corner)
        return out
    if c["cls"] == "CMLBIAS":
        from .sim import cml
        for corner in CML_CORNERS:
            r = cml.check_bias(name, corner, work("char", name) + "/" + corner)
            out[corner] = dict(r["figures"])
            out["ok"] = out["ok"] and r["ok"]
        return out
    if not (c["inputs"] and c["outputs"]):
        return out
    pex = load("pex", name)
    if c["cls"] == "SEQ":
        from .char.seqchar import characterize_seq
        for corner in CORNERS:
            out[corner] = characterize_seq(name, pex["spice"], corner, work("char", name) + "/" + corner)
        return out
    from .char.char import characterize
    for corner in CORNERS:
        out[corner] = characterize(name, pex["spice"], corner, work("char", name) + "/" + corner)
    return out


ARC_TOL = 0.10


def seq_arc_check(name, lib_text, workdir):
    """Flip-flop: clock-to-output of both rails, both edges, re-simulated at the middle CLK
    slew and load on a bench of its own (clock period 4 ns and first edge at 0.7 ns, not the
    characteriser's 6 ns / 1 ns) and compared with the Liberty tables (ARC_TOL)."""
    from .char.seqchar import Bench, clk_q_bench, _resolve
    from .char.char import SLEWS, LOADS
    from .views.liberty import read_liberty_value
    c = library.cell(name)
    pex = load("pex", c["name"])
    if not pex:
        raise StepFailed(f"{name}: no extracted netlist (run the pex step first)")
    i, j = len(SLEWS) // 2, len(LOADS) // 2
    sub, ports = _resolve(c, pex["spice"])
    B = Bench(c, sub, ports, pex["spice"], "tt")
    k, names, tend = clk_q_bench(B, SLEWS[i], LOADS[j], t0=0.7, period=4.0)
    vals = B.run(workdir, "arc", tend)
    det, ok = {}, True
    clk = c["seq"]["clock"]
    for (o, odir), (md, mt, e) in names.items():
        if md not in vals:
            return False, dict(error=f"{o} did not {odir}")
        sim = vals[md] * 1e9 - e
        lib = read_liberty_value(lib_text, c["name"], o, clk, f"cell_{odir}", i, j)
        rel = abs(sim - lib) / lib
        det[f"{clk}->{o} {odir}"] = dict(simulated=round(sim, 5), liberty=lib, rel=round(rel, 4))
        ok = ok and rel <= ARC_TOL
    return ok, dict(arc=f"{clk}->Q/Q_N", slew=SLEWS[i], load=LOADS[j], tolerance=ARC_TOL, **det)


def step_recheck(name, corners=None):
    """The independent re-check (nesttile.recheck: own decks and measurements, not
    the characteriser's) of every arc of the cell against the committed Liberty
    files, at the CI corners (nesttile.char.models.CI_RECHECK)."""
    from .char.models import CI_RECHECK
    from .recheck import bench
    c = library.cell(name)
    if c["cls"] == "CMLBIAS":
        return dict(ok=True, kind="no arcs (bias generator)")
    if c["cls"] == "CML":
        # re-simulated in the swing-check bench (real CML driver, fan-out load), read from the
        # CML Liberty at the measured input transition and load (nesttile.sim.cml.arc_recheck)
        from .sim import cml
        from .views import cmllib
        text = open(os.path.join(library.ROOT, "lib", f"{cmllib.name('tt')}.lib")).read()
        ok, det = cml.arc_recheck(name, "tt", work("arc", name), text)
        return dict(ok=ok, **det)
    if not (c["inputs"] and c["outputs"]):
        return dict(ok=True, kind="no arcs")
    if c["cls"] == "SEQ":
        # flip-flop: clock-to-Q of both rails on its own clock bench (FIGURES.md recheck-seq:
        # the bench still shares seqchar's device model; setup/hold are not re-checked yet)
        from .views.liberty import lib_name
        text = open(os.path.join(library.ROOT, "lib", f"{lib_name('tt')}.lib")).read()
        ok, det = seq_arc_check(name, text, work("recheck", name))
        return dict(ok=ok, **det)
    out = dict(ok=True)
    for corner in corners or CI_RECHECK:
        try:
            r = bench.check_cell(c["name"], corner, open(bench.lib_path(corner)).read(),
                                 os.path.join(work("recheck", name), corner))
        except (OSError, bench.RecheckError) as e:
            raise StepFailed(f"{name} {corner}: {e}") from None
        out[corner] = r
        out["ok"] = out["ok"] and r["ok"]
    return out


STEPS = dict(gds=step_gds, drc=step_drc, pins=step_pins, lvs=step_lvs, pex=step_pex, func=step_func,
             char=step_char, recheck=step_recheck)


def run_step(step, name):
    t = time.time()
    data = (STEPS[step](name) if step not in ("array", "cmlarray") else
            step_array() if step == "array" else step_cmlarray())
    data["seconds"] = round(time.time() - t, 2)
    save(step, name, data)
    return data


# ------------------------------------------------------------------ summary
def summary():
    rows = ["| cell | sites | W um | area um2 | Magic DRC | KLayout DRC | pins | LVS | "
            + " | ".join(f"func {c}" for c in CORNERS) + " | recheck |",
            "|---|---|---|---|---|---|---|---|" + "---|" * (len(CORNERS) + 1)]
    bad = []
    for n in library.names():
        g, d, p, l, f, rc = (load(s, n) for s in ("gds", "drc", "pins", "lvs", "func", "recheck"))
        def ok(x):
            return "-" if x is None else ("pass" if x["ok"] else "FAIL")
        fc = ["-"] * len(CORNERS)
        if f is not None:
            fc = [ok(f[c]) if c in f else ("pass" if f["ok"] else "FAIL") + " (DC)" for c in CORNERS]
        w = g["width_um"] if g else 0
        rows.append(f"| {n} | {g['sites'] if g else '-'} | {w:.2f} | {w * 2.38:.3f} | "
                    f"{d['magic'] if d else '-'} | {d['klayout'] if d else '-'} | {ok(p)} | {ok(l)} | "
                    + " | ".join(fc) + f" | {ok(rc)} |")
        for x in (g, d, p, l, f, rc):
            if x is None or not x["ok"]:
                bad.append(n)
    rows.append("")
    rows.append("Per-step tool time, seconds (sum over the listed cells):")
    for st in ("gds", "drc", "pins", "lvs", "pex", "func", "char", "recheck"):
        tot = sum((load(st, n) or {}).get("seconds", 0) for n in library.names())
        rows.append(f"- {st}: {tot:.1f}")
    a = load("array", "abutment_array")
    rows.append("")
    rows.append(f"abutment array ({len(a['cells']) if a else 0} cells, 2 rows, flipped, tapped): "
                f"Magic {a['magic'] if a else '-'} / KLayout {a['klayout'] if a else '-'}")
    if a is None or not a["ok"]:
        bad.append("abutment_array")
    return "\n".join(rows), sorted(set(bad))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["summary"]:
            table, bad = summary()
            print(table)
            with open(os.path.join(BUILD, "signoff.md"), "w") as f:
                f.write("# Sign-off summary (generated by `python -m nesttile.flow summary`)\n\n" + table + "\n")
            if bad:
                print(f"FAILED: {', '.join(bad)}")
                return 1
            return 0
        if argv == ["cmlarray"]:
            d = run_step("cmlarray", "cml_array")
            print(f"cmlarray: magic {d['magic']} klayout {d['klayout']}")
            return 0 if d["ok"] else 1
        if argv == ["array"]:
            d = run_step("array", "abutment_array")
            print(f"array: magic {d['magic']} klayout {d['klayout']}")
            return 0 if d["ok"] else 1
        if len(argv) != 2 or argv[0] not in STEPS:
            print(f"usage: python -m nesttile.flow {{{'|'.join(STEPS)}}} CELL | array | summary", file=sys.stderr)
            return 2
        name = library.cell(argv[1])["name"]
        d = run_step(argv[0], name)
        print(f"{argv[0]} {name}: {'ok' if d['ok'] else 'FAIL'} ({d['seconds']} s)")
        if not d["ok"]:
            print(json.dumps(d, indent=1)[:3000], file=sys.stderr)
        return 0 if d["ok"] else 1
    except (library.UnknownCell, BuildError, StepFailed, SeqCheckError, SeqCharError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
