"""One sign-off step for one cell, as the Makefile calls it:

    python -m nesttile.flow STEP CELL        (STEP: gds drc pins lvs pex func)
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
    return library.cell(name)["cls"] in ("CORE", "TIE", "DECAP")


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


ARRAY_DRC_TIMEOUT = 2400      # s for Magic on the abutment array (300 s is the per-cell default)


def step_array(_=None):
    from .signoff import magic, kdrc
    w = work("drc", "abutment_array")
    p, top = arrays.abutment(os.path.join(w, "abutment_array.gds"))
    # every cell beside every other: n^2 instances (36 cells: ~5000), flattened for drc(full)
    m = magic.drc(p, top, w, timeout=ARRAY_DRC_TIMEOUT)
    k = kdrc.drc(p, top, w)
    return dict(ok=m["count"] == 0 and k["count"] == 0, cells=library.names(),
                magic=m["count"], magic_rules=m["rules"], klayout=k["count"], klayout_rules=k["rules"])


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
    if library.cell(name)["cls"] in ("TIE", "DECAP"):
        # no logic to toggle: stated DC / small-signal test (nesttile/sim/dc.py)
        from .sim import dc
        for corner in ("tt", "ss"):
            r = dc.check(name, pex["spice"], corner, work("func", name) + "/" + corner)
            out[corner] = dict(ok=r["ok"], problems=r["problems"], figures=r.get("figures", {}))
            out["ok"] = out["ok"] and r["ok"]
        return out
    from .sim import func
    for corner in ("tt", "ss"):
        r = func.check_function(name, pex["spice"], None, corner, work("func", name) + "/" + corner)
        out[corner] = dict(ok=r["ok"], problems=r["problems"], vectors=len(r["rows"]),
                           spice_seconds=round(r.get("spice_seconds", 0), 2))
        out["ok"] = out["ok"] and r["ok"]
    return out


def step_char(name):
    """NLDM characterisation of the extracted R+C netlist at tt and ss (dual-rail
    aware, nesttile/char); cells without arcs only carry their width."""
    g = load("gds", name)
    c = library.cell(name)
    out = dict(ok=True, width=g["width_um"])
    if not (c["inputs"] and c["outputs"]):
        return out
    from .char.char import characterize
    pex = load("pex", name)
    for corner in ("tt", "ss"):
        out[corner] = characterize(name, pex["spice"], corner, work("char", name) + "/" + corner)
    return out


ARC_TOL = 0.10


def arc_check(name, lib_text, workdir):
    """Re-simulate one arc (first input -> first output, tt, middle slew and
    load of the grid) on the extracted netlist and compare it with the
    Liberty table entry; returns (ok, details)."""
    from .char.char import characterize, SLEWS, LOADS
    from .views.liberty import read_liberty_value
    c = library.cell(name)
    name = c["name"]
    pex = load("pex", name)
    if not pex:
        raise StepFailed(f"{name}: no extracted netlist (run the pex step first)")
    i, j = len(SLEWS) // 2, len(LOADS) // 2
    r = characterize(name, pex["spice"], "tt", workdir, slews=(SLEWS[i], SLEWS[i + 1]),
                     loads=(LOADS[j], LOADS[j + 1]), progress=False)      # the char needs a 2x2 grid
    q, o = c["inputs"][0], c["outputs"][0]
    arc = r["outputs"][o]["arcs"][q]
    det, ok = {}, True
    for t in ("cell_rise", "cell_fall"):
        sim = arc[t][0][0]
        lib = read_liberty_value(lib_text, name, o, q, t, i, j)
        rel = abs(sim - lib) / lib
        det[t] = dict(simulated=sim, liberty=lib, rel=round(rel, 4))
        ok = ok and rel <= ARC_TOL
    return ok, dict(arc=f"{q}->{o}", slew=SLEWS[i], load=LOADS[j], tolerance=ARC_TOL, **det)


def step_arc(name):
    c = library.cell(name)
    if not (c["inputs"] and c["outputs"]):
        return dict(ok=True, kind="no arcs")
    from .views.liberty import lib_name
    text = open(os.path.join(library.ROOT, "lib", f"{lib_name('tt')}.lib")).read()
    ok, det = arc_check(name, text, work("arc", name))
    return dict(ok=ok, **det)


STEPS = dict(gds=step_gds, drc=step_drc, pins=step_pins, lvs=step_lvs, pex=step_pex, func=step_func,
             char=step_char, arc=step_arc)


def run_step(step, name):
    t = time.time()
    data = (STEPS[step](name) if step != "array" else step_array())
    data["seconds"] = round(time.time() - t, 2)
    save(step, name, data)
    return data


# ------------------------------------------------------------------ summary
def summary():
    rows = ["| cell | sites | W um | area um2 | Magic DRC | KLayout DRC | pins | LVS | tt | ss |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    bad = []
    for n in library.names():
        g, d, p, l, f = (load(s, n) for s in ("gds", "drc", "pins", "lvs", "func"))
        def ok(x):
            return "-" if x is None else ("pass" if x["ok"] else "FAIL")
        tt = ss = "-"
        if f is not None:
            tt = ok(f.get("tt", f)) if "tt" in f else ("pass" if f["ok"] else "FAIL") + " (DC)"
            ss = ok(f.get("ss", f)) if "ss" in f else ("pass" if f["ok"] else "FAIL") + " (DC)"
        w = g["width_um"] if g else 0
        rows.append(f"| {n} | {g['sites'] if g else '-'} | {w:.2f} | {w * 2.38:.3f} | "
                    f"{d['magic'] if d else '-'} | {d['klayout'] if d else '-'} | {ok(p)} | {ok(l)} | {tt} | {ss} |")
        for x in (g, d, p, l, f):
            if x is None or not x["ok"]:
                bad.append(n)
    rows.append("")
    rows.append("Per-step tool time, seconds (sum over the listed cells):")
    for st in ("gds", "drc", "pins", "lvs", "pex", "func"):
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
    except (library.UnknownCell, BuildError, StepFailed) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
