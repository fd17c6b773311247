"""Exhaustive and CI-subset proofs of the adder macro on its Magic-extracted
R+C netlist (ngspice) against its Verilog model (Icarus) and a + b + ci.

    python -m nesttile.macro.exhaustive run --corner tt                 all 65,536 (A, B) pairs, one ngspice session
    python -m nesttile.macro.exhaustive run --corner tt --start K --limit N [--order ...]   a timing trial
    python -m nesttile.macro.exhaustive subset --corner tt [--procs 2]  the fixed CI subset
    python -m nesttile.macro.exhaustive subset-lumped --corner tt       the subset with the exhaustive settings
    python -m nesttile.macro.exhaustive report                          reports/adder_exhaustive.md

Needs `python -m nesttile.macro.flow all` first (the extracted netlist).
Vector period per corner (PERIOD): the worst settle time measured on the
full-ripple subset (`subset`, 1/40-period resolution) times at least 1.5;
the exhaustive run also samples every vector PHASES times per period and
reports the latest phase at which any vector was still unsettled.
"""
import argparse
import os
import random
import sys
import time

from nesttile import library
from . import sim
from .flow import load, path, save
from . import variant

# ns per corner, per variant (variant.Variant.period: measured worst settle of the dense
# variant 6.7 / 11.9 ns, subset at 16 ns, see report); PERIOD names the corners
PERIOD = variant.DENSE.period
PHASES = 4                            # samples per vector in the exhaustive run (tmax = period / PHASES)
SUBSET_PHASES = 40                    # samples per vector in the subset run (settle resolution)
MIN_MARGIN = 1.5                      # period / worst settle must be at least this
# ngspice options of the exhaustive run (and of subset-lumped, which checks them against the
# CI subset's sim.ACCURATE): trapezoidal integration and a looser truncation-error and Newton
# absolute tolerance (1 nA, 100 uV; the rails swing 1.6-1.8 V); reltol stays 1e-3.
FAST = "method=trap reltol=1e-3 trtol=20 abstol=1e-9 vntol=1e-4"
REPORT = os.path.join(library.ROOT, "reports", "adder_exhaustive.md")


class ProofError(RuntimeError):
    pass


def netlist():
    p = load("pex")
    if not p or not os.path.isfile(p.get("spice", "")):
        raise ProofError("no extracted netlist: run `python -m nesttile.macro.flow all` first")
    return p["spice"]


def subset_vectors(seed=20240611, n_random=96):
    """The fixed CI subset (>= 512 vectors): every carry-chain propagate case
    (B = ~A, all 256 A) with CI 0 then 1 (every CI rise ripples through all 8
    bits, every step to the next A falls back), all-ones / all-zeros / generate-
    and-kill patterns with both CI, then n_random seeded random vectors."""
    v = []
    for a in range(256):
        v.append((a, 0xFF ^ a, 0))
        v.append((a, 0xFF ^ a, 1))
    for a, b in ((0xFF, 0xFF), (0, 0), (0xFF, 0), (0, 0xFF), (0xFF, 1), (1, 0xFF), (0x80, 0x80), (0x7F, 0x80)):
        v.append((a, b, 0))
        v.append((a, b, 1))
        v.append((a, b, 0))
    rnd = random.Random(seed)
    for _ in range(n_random):
        v.append((rnd.randrange(256), rnd.randrange(256), rnd.randrange(2)))
    return v


def prove(corner, vecs, procs, phases, workdir, period=None, progress=None, net=None, threads=1, tmax=None, bypass=False,
          opts=sim.ACCURATE):
    """SPICE + Verilog + arithmetic on vecs; returns the result dict."""
    progress = progress or (lambda s: print(s, flush=True))
    if corner not in PERIOD:
        raise ProofError(f"unknown corner '{corner}' (known: {', '.join(PERIOD)})")
    period = period or variant.current().period[corner]
    vdd = sim.MODEL_CORNERS[corner][1]
    net = net or netlist()
    t0 = time.monotonic()
    progress(f"[{corner}] {len(vecs)} vectors, period {period} ns, {phases} samples per vector, "
             f"{procs} ngspice process(es) x {threads} thread(s), netlist {os.path.relpath(net, library.ROOT)}")
    r = sim.run(net, variant.current().macro, corner, vecs, period, phases, os.path.join(workdir, "spice"), procs=procs,
                progress=progress, threads=threads, tmax=tmax, bypass=bypass, opts=opts)
    t_v = time.monotonic()
    vlog = sim.verilog_run(vecs, period, os.path.join(workdir, "verilog"))
    t_verilog = time.monotonic() - t_v
    c = sim.check(vecs, r["samples"], vdd, period, phases, vlog)
    wall = time.monotonic() - t0
    cov = sim.coverage(vecs)
    res = dict(ok=not c["problems"], corner=corner, vdd=vdd, temp=sim.MODEL_CORNERS[corner][2],
               vectors=len(vecs), period_ns=period, phases=phases, procs=r["procs"], threads=threads,
               tmax_ns=tmax, bypass=bypass, options=opts, ngspice_stats=r.get("stats", {}),
               spice_seconds=round(r["seconds"], 1), spice_cpu_seconds=round(r.get("cpu_seconds", 0), 1),
               load_avg=[round(x, 1) for x in os.getloadavg()], verilog_seconds=round(t_verilog, 1),
               wall_seconds=round(wall, 1), problems=c["problems"][:50], n_problems=len(c["problems"]),
               settle_bound_ns=round(c["settle_ns"], 3),
               settle_phase_hist={str(k): v for k, v in sorted(c["settle_hist"].items())},
               coverage={str(i): {f"{a}{b}{ci}": n for (a, b, ci), n in sorted(cov[i].items())} for i in cov},
               missing_coverage=[f"bit {i} (a,b,c)={k}" for i in cov for k in
                                 [(a, b, x) for a in (0, 1) for b in (0, 1) for x in (0, 1)] if k not in cov[i]])
    progress(f"[{corner}] done in {wall:.0f} s: {'PASS' if res['ok'] else 'FAIL'} "
             f"({res['n_problems']} problems), all vectors settled by {res['settle_bound_ns']} ns "
             f"after the input edge (phase resolution {period / phases:g} ns)")
    return res


def lumped_netlist():
    """The extracted netlist with the supply nets' resistor mesh lumped (sim.lump_rails)."""
    out = path("pex", f"{variant.current().macro}.pexrc_lumped_rails.spice")
    return sim.lump_rails(netlist(), out)


def _tag(a):
    if a.procs > 1:
        return f"{a.corner}_lumped_procs{a.procs}" + (f"_{a.start}+{a.limit}" if a.limit else "")
    if not a.limit:
        return a.corner + ("_lumped" if a.rails == "lumped" else "")
    return (f"trial_{a.corner}_{a.order}_{a.rails}_{'fast' if not a.accurate else 'accurate'}"
            f"{'_nobypass' if a.no_bypass else ''}_t{a.threads}_{a.start}+{a.limit}")


def cmd_run(a):
    vecs = sim.exhaustive(a.order)
    if a.limit:
        vecs = vecs[a.start:a.start + a.limit]
    elif a.order != "gray" or a.rails != "lumped" or a.accurate or a.no_bypass:
        raise ProofError("the full run uses the exhaustive settings; other orders, rails and options "
                         "are for timing trials (--limit N)")
    w = path("exhaustive", _tag(a))
    if a.rails == "lumped":
        net, dropped, kept = lumped_netlist()
    else:
        net, dropped, kept = netlist(), 0, None
    period = a.period or variant.current().period[a.corner]
    opts = sim.ACCURATE if a.accurate else FAST
    res = prove(a.corner, vecs, a.procs, a.phases, w, period, net=net, threads=a.threads, bypass=not a.no_bypass,
                opts=opts)
    res["order"] = sim.ORDERS[a.order][0]
    res["order_name"] = a.order
    res["activity"] = round(sim.activity(vecs), 3)
    res["start"] = a.start
    res["session"] = (f"ONE ngspice session (one transient over all {len(vecs)} vectors) with "
                      f"{a.threads} OpenMP thread(s) for the device models" if a.procs == 1 else
                      f"{a.procs} ngspice sessions, each one transient over a contiguous slice (NOT the "
                      "one-session proof; a measurement of what splitting would give)")
    res["lumped_rails"] = dict(dropped_resistors=dropped, kept_resistors=kept)
    res["rails"] = a.rails
    save(f"exhaustive_{_tag(a)}", res)
    return 0 if res["ok"] else 1


def cmd_subset_lumped(a):
    """The CI subset on the rail-lumped netlist with the exhaustive run's settings,
    to compare with the full netlist's subset result."""
    vecs = subset_vectors()
    w = path("subset_lumped", a.corner)
    net, _, _ = lumped_netlist()
    period = a.period or variant.current().period[a.corner]
    res = prove(a.corner, vecs, 1, SUBSET_PHASES, w, period, net=net, threads=a.threads, bypass=True, opts=FAST)
    save(f"subset_lumped_{a.corner}", res)
    return 0 if res["ok"] else 1


def cmd_subset(a):
    vecs = subset_vectors()
    w = path("subset", a.corner)
    res = prove(a.corner, vecs, a.procs, SUBSET_PHASES, w, a.period)
    margin = res["period_ns"] / max(res["settle_bound_ns"], 1e-9)
    res["margin"] = round(margin, 2)
    if margin < MIN_MARGIN:
        res["ok"] = False
        res["problems"].append(f"period {res['period_ns']} ns is less than {MIN_MARGIN} x the worst settle "
                               f"{res['settle_bound_ns']} ns")
    save(f"subset_{a.corner}", res)
    return 0 if res["ok"] else 1


def _row(r):
    return (f"| {r['corner']} ({r['vdd']} V, {r['temp']:g} C) | {r['vectors']} | {r['period_ns']} | "
            f"1 session x {r.get('threads', 1)} threads | {'PASS' if r['ok'] else 'FAIL'} "
            f"({r['n_problems']} problems) | {r['settle_bound_ns']} | {r['spice_seconds'] / 60:.1f} min | "
            f"{r['verilog_seconds']:.0f} s | {r['wall_seconds'] / 60:.1f} min | "
            f"{'yes' if r['wall_seconds'] <= TARGET_MIN * 60 else 'NO'} |")


TARGET_MIN = 30          # issue 4: the exhaustive run must end within 30 min per corner (8 cores)


def _trials():
    """Timing trials (`run --limit N --start K`, saved as exhaustive_trial_*.json)."""
    import glob
    return [load(os.path.basename(p)[:-5]) for p in sorted(glob.glob(path("res", "exhaustive_trial_*.json")))]


def _is_base(r):
    return (r.get("order_name") == "gray" and r.get("rails") == "lumped" and r.get("options") == FAST
            and r.get("bypass") and r.get("threads", 1) == 1)


VARIANTS = {   # name: (what differs from the exhaustive settings, predicate on a trial)
    "gray-low": ("earlier Gray order (low bits of A toggle most)", lambda r: r.get("order_name") == "gray-low"),
    "random": ("pseudo-random order", lambda r: r.get("order_name") == "random"),
    "extracted": ("supply rails as extracted (not lumped)", lambda r: r.get("rails") == "extracted"),
    "accurate": (f"sim.ACCURATE options ({sim.ACCURATE})", lambda r: r.get("options") == sim.ACCURATE),
    "nobypass": ("device bypass off", lambda r: r.get("bypass") is False),
    "threads": ("4 OpenMP threads", lambda r: r.get("threads", 1) == 4),
}


def _ratio(variant):
    """ngspice time of a variant's trial over the baseline trial with the same corner, start
    and length (the k-th vectors of the variant's own order), as text."""
    pred = VARIANTS[variant][1]
    for r in _trials():
        if not pred(r):
            continue
        for b in _trials():
            if _is_base(b) and (b["corner"], b["start"], b["vectors"]) == (r["corner"], r["start"], r["vectors"]):
                return f"{r['spice_seconds'] / b['spice_seconds']:.2f}x"
    return "(no trial measured)"


def cmd_report(a):
    tags = {c: f"{c}_lumped" for c in PERIOD}
    ex = {c: load(f"exhaustive_{tags[c]}") for c in PERIOD}
    sub = {c: load(f"subset_{c}") for c in PERIOD}
    subl = {c: load(f"subset_lumped_{c}") for c in PERIOD}
    pex = load("pex")
    missing = [n for n, d in (("exhaustive run", ex), ("subset", sub), ("subset-lumped", subl))
               for c in PERIOD if not d[c]]
    if missing or not pex:
        raise ProofError(f"results missing ({', '.join(sorted(set(missing))) or 'pex'}): run `make adder-exhaustive`")
    lr = ex["tt"]["lumped_rails"]
    L = [f"# {variant.current().macro}: exhaustive proof on the extracted netlist",
         "",
         "Generated by `python -m nesttile.macro.exhaustive report` from build/adder8/res/*.json "
         "(`make adder-exhaustive` runs everything).",
         "",
         f"Netlist: Magic R+C extraction (extresist) of the flattened macro "
         f"({pex['devices']} transistors, {pex['resistors']} R, {pex['capacitors']} C), kit models "
         "(trimmed include of the kit's nfet_01v8 / pfet_01v8_hvt), every output rail loaded with "
         f"{sim.LOAD_FF:g} fF, ideal input ramps of {sim.EDGE * 1000:.0f} ps starting {sim.EDGE_AT} ns "
         "into each period, both rails of every pair switching together.",
         "",
         f"For the exhaustive runs the supply nets' own resistor mesh ({lr['dropped_resistors']} of the "
         f"{pex['resistors']} resistors: the 0.48 um met1 rails with an mcon every site) is lumped into "
         f"ideal VPWR / VGND (`sim.lump_rails`); every device, all {lr['kept_resistors']} signal-net "
         "resistors and every capacitor stay: the rail mesh is most of the matrix and made the run "
         f"{_ratio('extracted')} slower (trials below).  The CI subset runs the full netlist; both "
         "netlists are compared on the subset below.",
         "",
         f"Vector order: {ex['tt']['order']}: every (A, B) pair exactly once, consecutive vectors "
         "differ in ONE operand bit (plus CI every 256th vector), and the bits that change most often are "
         "the top ones, whose change reaches only S[7] and CO: on average "
         f"{ex['tt'].get('activity', 0):.2f} sum bits and carries change per vector (the earlier Gray order "
         f"with the low bits of A toggling most: {sim.activity(sim.exhaustive('gray-low')):.2f}, a pseudo-random "
         f"order {sim.activity(sim.exhaustive('random')):.2f}; trials: {_ratio('gray-low')} and "
         f"{_ratio('random')} as long).  The carry into every bit position takes both values with "
         "every (a_i, b_i) (coverage counts below).  The worst transitions (full carry ripple, many "
         "bits at once) are the CI subset's job; the period comes from it.",
         "",
         "Checks per vector, at the strobe (end of the period): S and CO equal A + B + CI; "
         f"every output pair complementary (true rail > {sim.HI} VDD and complement < {sim.LO} VDD or the "
         "reverse); Icarus on the structural Verilog model (leaf models, -gspecify) gives the same S, S_N, "
         "CO, CO_N.",
         "",
         "## Exhaustive runs (65,536 vectors per corner, each in ONE ngspice session)",
         "",
         f"ngspice options: `{FAST}` (against `{sim.ACCURATE}`: {_ratio('accurate')} as long; the "
         "subset below is run with both), KLU, device bypass (without it: "
         f"{_ratio('nobypass')} as long), interp (samples only at {PHASES} points per period), only the 18 "
         f"output rails saved, one thread (4 OpenMP threads: {_ratio('threads')}).  Both corners ran at "
         "the same time on the 8-core machine.",
         "",
         f"| corner | vectors | period ns | ngspice | result | settled by ns | ngspice wall | Icarus | total wall | within {TARGET_MIN} min |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    L += [_row(ex[c]) for c in PERIOD]
    L += ["", "| corner | Newton iterations | time points (rejected) | iterations / vector | load / factor / solve s |",
          "|---|---|---|---|---|"]
    for c in PERIOD:
        st = ex[c].get("ngspice_stats", {})
        if st:
            L.append(f"| {c} | {st['iterations']:.0f} | {st['timepoints']:.0f} ({st.get('rejected', 0):.0f}) | "
                     f"{st['iterations'] / ex[c]['vectors']:.1f} | {st.get('load_s', 0):.0f} / "
                     f"{st.get('factor_s', 0):.0f} / {st.get('solve_s', 0):.0f} |")
    slow = [c for c in PERIOD if ex[c]["wall_seconds"] > TARGET_MIN * 60]
    if slow:
        L += ["", f"**Not within the {TARGET_MIN}-minute target** at {', '.join(slow)}.  The cost is set by "
                  "Newton iterations, not by simulated time (a 500-vector scratch trial on an earlier netlist, "
                  "not in the table, took 28, 28 and 26 s at 8, 4 and 2.5 ns periods): every input edge is a breakpoint after which ngspice restarts with a tiny "
                  "step, and each iteration evaluates every device model (load time above).  One session "
                  "integrates the vectors in sequence; OpenMP threads parallelise only the model evaluation "
                  "and gave little (trials).  Splitting the vectors over several ngspice processes would use "
                  "the 8 cores but is not one session."]
    L += ["",
          f"'settled by' = latest of the {PHASES} samples per period after which every vector's outputs "
          "were already final and correct, minus the edge start (an upper bound at a resolution "
          f"of period/{PHASES}).",
          ""]
    tr = _trials()
    if tr:
        L += ["## How it was made fast: timing trials (the same N vectors of each order from vector k, tt)",
              "",
              "| order | rails | options | bypass | threads | k | vectors | activity | ngspice s | iterations / vector | x 65,536 = min |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in tr:
            per = r["spice_seconds"] / r["vectors"]
            st = r.get("ngspice_stats", {})
            L.append(f"| {r.get('order_name')} | {r.get('rails')} | "
                     f"{'FAST' if r.get('options') == FAST else 'ACCURATE'} | {'on' if r.get('bypass') else 'off'} | "
                     f"{r.get('threads', 1)} | {r['start']} | {r['vectors']} | {r.get('activity', 0):.2f} | "
                     f"{r['spice_seconds']:.0f} | {st.get('iterations', 0) / r['vectors']:.0f} | "
                     f"{per * 65536 / 60:.0f} |")
        L += ["",
              "(Trials ran side by side, so they saw the same machine load; a slice is a sample of its "
              "order, not the average.)",
              ""]
    L += ["## Period: why it suffices",
          "",
          f"Measured on the CI subset (every full-ripple case, {SUBSET_PHASES} samples per period), on "
          "the full extraction (as CI runs it) and on the rail-lumped netlist of the exhaustive runs:",
          "",
          "| corner | netlist | vectors | period ns | worst settle ns | period / settle | result |",
          "|---|---|---|---|---|---|---|"]
    for c in PERIOD:
        for name, d in (("full R+C", sub[c]), ("rails lumped", subl[c])):
            m = d["period_ns"] / max(d["settle_bound_ns"], 1e-9)
            L.append(f"| {c} | {name} | {d['vectors']} | {d['period_ns']} | {d['settle_bound_ns']} | "
                     f"{m:.2f} | {'PASS' if d['ok'] else 'FAIL'} ({d['n_problems']} problems) |")
    L += ["",
          "The worst case is the full ripple (CI toggling with A xor B = 0xFF): the carry crosses all eight "
          f"maj3 stages.  The period is at least {MIN_MARGIN} x that settle time; the exhaustive runs "
          "confirm the bound on every vector (column 'settled by').",
          "",
          "## Coverage: (a_i, b_i, carry into bit i) counts in the exhaustive order",
          "",
          "| bit | " + " | ".join(f"{a}{b}{x}" for a in (0, 1) for b in (0, 1) for x in (0, 1)) + " |",
          "|---|" + "---|" * 8]
    for i in range(sim.NBITS):
        cv = ex["tt"]["coverage"][str(i)]
        L.append(f"| {i} | " + " | ".join(str(cv.get(f"{a}{b}{x}", 0)) for a in (0, 1) for b in (0, 1)
                                          for x in (0, 1)) + " |")
    L += ["",
          "## Commands",
          "",
          "```",
          "make adder-exhaustive        # = the lines below",
          "python -m nesttile.macro.flow all",
          "python -m nesttile.macro.exhaustive subset --corner tt|ss",
          "python -m nesttile.macro.exhaustive subset-lumped --corner tt|ss",
          "python -m nesttile.macro.exhaustive run --corner tt|ss",
          "python -m nesttile.macro.exhaustive report",
          "```",
          ""]
    for c in PERIOD:
        if ex[c]["problems"]:
            L += [f"First problems at {c}:", ""] + [f"- {p}" for p in ex[c]["problems"][:20]] + [""]
    with open(a.out, "w") as f:
        f.write("\n".join(L))
    print(a.out)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.macro.exhaustive")
    sp = ap.add_subparsers(dest="cmd", required=True)
    for name in ("run", "subset", "subset-lumped"):
        p = sp.add_parser(name)
        p.add_argument("--corner", required=True, choices=sorted(PERIOD))
        p.add_argument("--period", type=float, default=None, help="ns (default: PERIOD[corner])")
        if name == "subset":
            p.add_argument("--procs", type=int, default=2)
        else:
            p.add_argument("--threads", type=int, default=1, help="OpenMP threads of the one ngspice session")
        if name == "run":
            p.add_argument("--phases", type=int, default=PHASES)
            p.add_argument("--limit", type=int, default=0, help="only N vectors from --start (timing trials)")
            p.add_argument("--start", type=int, default=0, help="first vector of a timing trial")
            p.add_argument("--procs", type=int, default=1,
                           help="split over N ngspice processes (a measurement, not the one-session proof)")
            p.add_argument("--accurate", action="store_true", help="sim.ACCURATE options instead of FAST (trials)")
            p.add_argument("--rails", choices=("extracted", "lumped"), default="lumped",
                           help="supply nets' resistor mesh as extracted, or lumped (sim.lump_rails)")
            p.add_argument("--order", choices=sorted(sim.ORDERS), default="gray")
            p.add_argument("--no-bypass", action="store_true", help="ngspice device bypass off (timing trials)")
    p = sp.add_parser("report")
    p.add_argument("--out", default=REPORT)
    for p in sp.choices.values():
        variant.add_argument(p)
    a = ap.parse_args(argv)
    try:
        if a.variant:
            variant.use(a.variant)
        if a.cmd == "run":
            return cmd_run(a)
        if a.cmd == "subset":
            return cmd_subset(a)
        if a.cmd == "subset-lumped":
            return cmd_subset_lumped(a)
        return cmd_report(a)
    except (ProofError, sim.SimError, variant.UnknownVariant) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
