"""Issue-5 sizing study (scratch, outside the repo).

    STUDY_DIR=<scratch> PYTHONPATH=<repo> nice -n 10 <repo>/.venv/bin/python wip/sizing_study/study.py CELL CORNER N VARIANT [--wide] [--seed=S]

VARIANT: 'base' | 'L<um>' (cross-coupled pfet_01v8_hvt loads get l=<um>, W kept) | 'L<um>@<dev>' (only load <dev>, e.g. L0.25@X0)
         optionally '+f2' (every nfet of the pull-down tree gets a parallel finger, i.e. a
         duplicated device card on the same nodes: W 0.42 -> 2 x 0.42 as two devices, each with its own mismatch draw)
         e.g. L0.25, L0.35+f2, base+f2;
         'S<n>x<L>': each cross-coupled load replaced by n series pfets of length L (one gate net,
         uncontacted inner nodes), e.g. S2x0.15.
Every ngspice session runs with the BSIM4 model checks ON (the .spiceinit that nesttile.mc.run
writes is rewritten without ng_nomodcheck); the result records every "Fatal" line and the set of
parameter warnings per model bin found in the logs (res["fatal"], res["model_warnings"]).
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

# model checks ON: every ngspice session runs without ng_nomodcheck (BSIM4 parameter checks live)
import subprocess as _sp
_real_run = _sp.run


def _checked_run(cmd, cwd=None, **kw):
    if cwd and isinstance(cmd, list) and cmd and cmd[0] == "ngspice":
        p = os.path.join(cwd, ".spiceinit")
        if os.path.isfile(p):
            t = open(p).read().replace("set ng_nomodcheck\n", "")
            open(p, "w").write(t)
    return _real_run(cmd, cwd=cwd, **kw)


run.subprocess.run = _checked_run


def fatal_lines(workdir):
    """(Fatal lines, sorted set of 'model bin: warning' pairs) over every ngspice log under workdir."""
    bad, warn = [], set()
    for root, _, files in os.walk(workdir):
        for f in files:
            if f.endswith(".log"):
                model = "?"
                for ln in open(os.path.join(root, f), errors="replace"):
                    if ln.startswith("Checking parameters for"):
                        model = ln.split(":")[-1].strip()
                    if "fatal" in ln.lower():
                        bad.append(f"{f}: {model}: {ln.strip()}")
                    elif ln.startswith("Warning:") and ("negative" in ln or "positive" in ln or "larger" in ln):
                        warn.add(f"{model}: {ln.strip()}")
    return bad, sorted(warn)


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
        elif p.startswith("S"):               # S<n>x<L>: each load = n series pfets of length L
            k, v = p[1:].split("x")
            only["S"] = (int(k), float(v))
        elif p == "f2":
            fold = True
        else:
            raise SystemExit(f"bad variant part {p}")
    extra = []
    if L is not None:
        for d in (x.devices[0] for x in net.cross_coupled()):
            tok = lines[d.line].split()
            tok = [f"l={L:g}" if t.startswith("l=") else t for t in tok]
            lines[d.line] = " ".join(tok)
    for dev, v in only.get("L", {}).items():
        dd = net.device(dev)
        assert dev in [x.name for x in net.cross_coupled()], dev
        tok = lines[dd.line].split()
        lines[dd.line] = " ".join(f"l={v:g}" if t.startswith("l=") else t for t in tok)
    if "S" in only:
        k, Ls = only["S"]
        for d in net.cross_coupled():
            d = d.devices[0]
            tok = lines[d.line].split()
            par = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            rail_tok = d.other("VPWR")[0]
            sup_tok = d.s if rail_tok == d.d else d.d
            # the terminal parameters of the original card, by end
            a_rail = (par["ad"], par["pd"]) if rail_tok == d.d else (par["as"], par["ps"])
            a_sup = (par["as"], par["ps"]) if rail_tok == d.d else (par["ad"], par["pd"])
            w = float(par["w"])
            # uncontacted shared diffusion 0.21 long (poly.2), given in full to BOTH gates next to it (as run
            # for REPORT.md; Magic splits it, 0.0441 um2 each at L 0.15, so the study has a little more cap there)
            inner = (f"{w * 0.21:.6g}", f"{2 * 0.21:.6g}")
            nodes = [sup_tok] + [f"stk_{d.name}_{i}" for i in range(1, k)] + [rail_tok]
            cards = []
            for i in range(k):
                s_ = a_sup if i == 0 else inner
                d_ = a_rail if i == k - 1 else inner
                cards.append(f"{d.name}{chr(97 + i)} {nodes[i + 1]} {d.g} {nodes[i]} {d.b} {d.model} "
                             f"ad={d_[0]} pd={d_[1]} as={s_[0]} ps={s_[1]} w={par['w']} l={Ls:g}")
            lines[d.line] = "\n".join(cards)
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
    res["fatal"], res["model_warnings"] = fatal_lines(wd)
    res["loads"] = [l.name for l in nl.read(netlist).cross_coupled()]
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
          + (f"  wide {res['wide']}" if do_wide else "") + (f"  problems {res['problems']}" if res["problems"] else "")
          + f"  Fatal lines {len(res['fatal'])}" + (f" {res['fatal'][:2]}" if res["fatal"] else "")
          + f"  warnings {sorted({w.split(':')[1].split('.')[0].strip() + ':' + w.split(':', 2)[2].split('=')[0] for w in res['model_warnings']})}",
          flush=True)


if __name__ == "__main__":
    main()
