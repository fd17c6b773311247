"""Sign-off steps and CLIs of the adder macro, one variant at a time
(nesttile.macro.variant: --variant d = nt_dcv__adder8d dense, f = nt_dcv__adder8f
fast).  The GDS land in build/adder8/gds/<macro>.gds, everything else in
build/adder8/<variant>/; results as JSON in build/adder8/<variant>/res/<step>.json.

    python -m nesttile.macro.flow gds  --variant f   tile + macro GDS (and the flat copy for R+C)
    python -m nesttile.macro.flow drc  --variant f   Magic drc(full) + kit KLayout deck (all flags), tile and macro
    python -m nesttile.macro.flow lvs  --variant f   netgen: extracted (hierarchical) vs macro/adder8/<macro>.cdl,
                                                     tile and macro; plus the flat R+C netlist's connectivity
    python -m nesttile.macro.flow pex  --variant f   Magic R+C (extresist) netlist of the flattened macro
    python -m nesttile.macro.flow views --variant f  regenerate LEF / Verilog and compare with macro/adder8/
    python -m nesttile.macro.flow all  --variant f   all of the above in order
"""
import argparse
import json
import os
import sys
import time

from nesttile import library
from nesttile.signoff.tools import SignoffError, kit_file, run
from . import tile as T
from . import variant as V

BUILD = os.path.join(library.ROOT, "build", "adder8")
TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tcl")


class MacroFlowError(RuntimeError):
    pass


def path(*parts):
    """build/adder8/<current variant>/<parts>"""
    return os.path.join(BUILD, V.current().key, *parts)


def gds_path(v=None):
    return os.path.join(BUILD, "gds", f"{V.get(v or V.current()).macro}.gds")


def flat_gds_path(v=None):
    return os.path.join(BUILD, "gds", f"{V.get(v or V.current()).macro}_flat.gds")


def save(step, data):
    p = path("res", f"{step}.json")
    os.makedirs(os.path.dirname(p), exist_ok=True)
    with open(p, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
    return data


def load(step):
    p = path("res", f"{step}.json")
    if not os.path.isfile(p):
        return None
    with open(p) as f:
        return json.load(f)


def step_gds():
    p = T.plan(V.current())
    g, info = T.write_gds(gds_path(), p)
    f, _ = T.write_flat_gds(flat_gds_path(), p)
    return dict(ok=True, gds=g, flat=f, plan=T.describe(p), **info)


def step_drc():
    from nesttile.signoff import magic, kdrc
    v = V.current()
    out = dict(ok=True)
    for top in (v.tile, v.macro):
        w = path("drc", top)
        m = magic.drc(gds_path(), top, w)
        k = kdrc.drc(gds_path(), top, w)
        out[top] = dict(magic=m["count"], magic_rules=m["rules"], klayout=k["count"], klayout_rules=k["rules"])
        out["ok"] = out["ok"] and m["count"] == 0 and k["count"] == 0
    return out


def step_lvs():
    from nesttile.signoff import magic, lvs
    from .views import resolved_cdl
    v = V.current()
    ref = resolved_cdl(path("lvs", "ref.cdl"))
    sp = magic.extract_lvs(gds_path(), v.macro, path("lvs", "extract"))
    out = dict(ok=True, reference=os.path.relpath(v.cdl, library.ROOT))
    for top in (v.tile, v.macro):
        r = lvs.lvs(sp, top, ref, top, path("lvs", top))
        out[top] = dict(match=r["match"], reasons=r["reasons"])
        out["ok"] = out["ok"] and r["match"]
    # the flat R+C netlist used by the simulations: connectivity without parasitics
    sp_flat = magic.extract_lvs(flat_gds_path(), v.macro, path("lvs", "extract_flat"))
    r = lvs.lvs(sp_flat, v.macro, ref, v.macro, path("lvs", "flat"))
    out["flat"] = dict(match=r["match"], reasons=r["reasons"])
    out["ok"] = out["ok"] and r["match"]
    return out


def step_pex():
    v = V.current()
    w = path("pex")
    os.makedirs(w, exist_ok=True)
    spice = os.path.join(w, f"{v.macro}.pexrc.spice")
    if os.path.exists(spice):
        os.remove(spice)
    run(["magic", "-dnull", "-noconsole", "-rcfile", kit_file("libs.tech", "magic", "sky130A.magicrc"),
         os.path.join(TCL, "extract_rc_flat.tcl")], cwd=w, timeout=1200, name="magic_rc",
        env=dict(GDS=flat_gds_path(), TOP=v.macro, OUT=spice))
    if not os.path.isfile(spice):
        raise MacroFlowError(f"Magic wrote no {spice} (see {w}/magic_rc.stdout)")
    from .sim import subckt_ports
    subckt_ports(spice, v.macro)            # ports must be exactly the adder's
    text = open(spice).read()
    return dict(ok=True, spice=spice, devices=text.count("\nX"), resistors=text.count("\nR"),
                capacitors=text.count("\nC"))


def step_views():
    from . import views
    files = views.write(path("views"), V.current())
    diff = []
    import filecmp
    for ext, p in files.items():
        ref = os.path.join(views.MACRO_DIR, os.path.basename(p))
        if not os.path.isfile(ref) or not filecmp.cmp(p, ref, shallow=False):
            diff.append(ref)
    return dict(ok=not diff, differ=diff, files=files)


STEPS = dict(gds=step_gds, drc=step_drc, lvs=step_lvs, pex=step_pex, views=step_views)


def run_step(step):
    t = time.time()
    d = STEPS[step]()
    d["seconds"] = round(time.time() - t, 2)
    save(step, d)
    return d


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.macro.flow")
    ap.add_argument("step", choices=list(STEPS) + ["all"])
    V.add_argument(ap)
    a = ap.parse_args(argv)
    try:
        v = V.use(a.variant) if a.variant else V.current()
    except V.UnknownVariant as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    steps = list(STEPS) if a.step == "all" else [a.step]
    rc = 0
    try:
        for s in steps:
            d = run_step(s)
            print(f"{s} {v.macro}: {'ok' if d['ok'] else 'FAIL'} ({d['seconds']} s)")
            if not d["ok"]:
                print(json.dumps(d, indent=1)[:3000], file=sys.stderr)
                rc = 1
                break
    except (SignoffError, MacroFlowError, T.GeometryError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
