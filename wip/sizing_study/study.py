"""Issue-5 sizing study (scratch, outside the repo).

    STUDY_DIR=<scratch> PYTHONPATH=<repo> nice -n 10 <repo>/.venv/bin/python wip/sizing_study/study.py CELL CORNER N VARIANT [--wide] [--seed=S]

VARIANT: 'base' | 'L<um>' (cross-coupled pfet_01v8_hvt loads get l=<um>, W kept) | 'L<um>@<dev>' (only load <dev>, e.g. L0.25@X0)
         optionally '+f2' (every nfet of the pull-down tree gets a parallel finger, i.e. a
         duplicated device card on the same nodes: W 0.42 -> 2 x 0.42 as two devices, each with its own mismatch draw)
         e.g. L0.25, L0.35+f2, base+f2.
Uses nesttile.mc.run.probe/run_mc with netlist= the edited copy; every file is written under
$STUDY_DIR (run.BUILD and the model header directory are redirected; png off).
--wide: also the planted fault (each cross-coupled load 2x wide, no mismatch) on the variant.
Writes $STUDY_DIR/results/<cell>_<corner>_<variant>_n<N>.json and prints a one-line summary.
"""
import json
import math
import os
import sys

S = os.environ.get("STUDY_DIR") or sys.exit("error: set STUDY_DIR to the scratch folder (orig/ holds copies of the cell netlists)")
from nesttile.mc import run
from nesttile.mc import netlist as nl
from nesttile.char import models

run.BUILD = os.path.join(S, "mc")
run.model_include = lambda corner: models.model_include(corner, os.path.join(S, "models"))


def variant_netlist(cell, variant):
    src = os.path.join(S, "orig", f"{cell}.pexrc.spice")
    net = nl.read(src)
    lines = net.text.splitlines()
    parts = variant.split("+")
    L = None
    fold = False
    only = {}
    for p in parts:
        if p == "base":
            pass
        elif p.startswith("L"):
            if "@" in p:                       # L<um>@<dev>: only that load device
                v, dev = p[1:].split("@")
                only.setdefault("L", {})[dev] = float(v)
            else:
                L = float(p[1:])
        elif p == "f2":
            fold = True
        else:
            raise SystemExit(f"bad variant part {p}")
    extra = []
    if L is not None:
        for d in net.cross_coupled():
            tok = lines[d.line].split()
            tok = [f"l={L:g}" if t.startswith("l=") else t for t in tok]
            lines[d.line] = " ".join(tok)
    for dev, v in only.get("L", {}).items():
        dd = net.device(dev)
        assert dd in net.cross_coupled(), dev
        tok = lines[dd.line].split()
        lines[dd.line] = " ".join(f"l={v:g}" if t.startswith("l=") else t for t in tok)
    if fold:
        for d in net.devices:
            if d.kind == "n" and not _is_output_stage(net, d):
                tok = lines[d.line].split()
                tok[0] = tok[0] + "F"
                extra.append(" ".join(tok))
    # insert folded fingers before .ends
    out = []
    for ln in lines:
        if ln.strip().lower().startswith(".ends") and extra:
            out += extra
            extra = []
        out.append(ln)
    d = os.path.join(S, "net")
    os.makedirs(d, exist_ok=True)
    p = os.path.join(d, f"{cell}__{variant}.spice")
    with open(p, "w") as f:
        f.write("\n".join(out) + "\n")
    return p


def _is_output_stage(net, d):
    # d2s: the output inverter nfet drives port X (not part of the DCVSL tree)
    return any(net.is_port(x) and x.upper() == "X" for x in (d.net("d"), d.net("s")))


def wide(name, corner, netlist, ref, workdir):
    c = run._cell(name)
    os.makedirs(workdir, exist_ok=True)
    net = nl.read(netlist)
    out = {}
    for dv in net.cross_coupled():
        p = os.path.join(workdir, f"netlist_wide_{dv.name}.spice")
        with open(p, "w") as f:
            f.write(nl.widen(net, dv.name, 2.0))
        st = run._structure(c, p)
        events = [run.Event.from_dict(x, c) for x in ref["events"]]
        runs, _, _, _ = run.simulate(st, corner, events, ref["H"], 0, 1, workdir, f"wide_{dv.name}")
        rs = runs[0]["resolve"] if runs else [math.inf]
        bad = bool(runs and runs[0]["func"])
        out[dv.name] = math.inf if bad else max(x / y for x, y in zip(rs, ref["nominal_ns"]))
    return out


def main():
    cell, corner, n, variant = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]
    do_wide = "--wide" in sys.argv
    seed = int(next((a.split("=")[1] for a in sys.argv if a.startswith("--seed=")), run.DEFAULT_SEED))
    skip = os.path.join(S, "skip")
    if os.path.isfile(skip) and variant in open(skip).read().split():
        print(f"{cell} {corner} {variant} n={n} seed={seed}: skipped (listed in {skip})", flush=True)
        return
    name = f"nt_dcv__{cell}"
    netlist = variant_netlist(name, variant)
    sfx = "" if seed == run.DEFAULT_SEED else f"_s{seed}"
    wd = os.path.join(S, "work", f"{cell}_{corner}_{variant}_n{n}{sfx}")
    ref = run.probe(name, corner, netlist=netlist, workdir=wd)
    res = run.run_mc(name, corner, n=n, seed=seed, netlist=netlist, reference=ref,
                     workdir=wd, png=False, tag=f"mc_{cell}_{corner}")
    if do_wide:
        res["wide"] = wide(name, corner, netlist, ref, os.path.join(wd, "wide"))
    os.makedirs(os.path.join(S, "results"), exist_ok=True)
    res["variant"] = variant
    res.pop("runs_resolve_ns", None)
    out = os.path.join(S, "results", f"{cell}_{corner}_{variant}_n{n}{sfx}.json")
    with open(out, "w") as f:
        json.dump(run._clean(res), f, indent=1)
    ev = "; ".join(f"{e['label']} nom {1e3 * e['nominal_ns']:.1f} ps" for e in res["events"])
    w = res["worst_ratio"]
    print(f"{cell} {corner} {variant} n={n} seed={seed}: {'PASS' if res['ok'] else 'FAIL'} fails {res['failures']} "
          f"(func {res['function_failures']}) worst {w:.3f}x  [{ev}]  {res['seconds']:.0f}s"
          + (f"  wide {res['wide']}" if do_wide else "") + (f"  problems {res['problems']}" if res["problems"] else ""),
          flush=True)


if __name__ == "__main__":
    main()
