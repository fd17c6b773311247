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
import re
import sys
import time

from nesttile import library
from . import sim
from .flow import load, path, save
from .tile import MACRO

PERIOD = {"tt": 11.0, "ss": 19.0}     # ns; measured worst settle 6.7 / 11.9 ns (subset at 16 ns, see report)
# the CI subset at every corner of nesttile.char.models (`make adder-corners`); the extra corners'
# periods hold >= MIN_MARGIN x their measured worst settle (reports/corners.md, adder section)
SUBSET_PERIOD = dict(PERIOD, ff=11.0, sf=19.0, fs=19.0, ss_n40=19.0)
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
          opts=sim.ACCURATE, copies=1, pulse=False, timeout=7200, history=()):
    """SPICE + Verilog + arithmetic on vecs; returns the result dict."""
    progress = progress or (lambda s: print(s, flush=True))
    if corner not in SUBSET_PERIOD:
        raise ProofError(f"unknown corner '{corner}' (known: {', '.join(SUBSET_PERIOD)})")
    period = period or SUBSET_PERIOD[corner]
    vdd = sim.MODEL_CORNERS[corner][1]
    net = net or netlist()
    t0 = time.monotonic()
    progress(f"[{corner}] {len(vecs)} vectors, period {period} ns, {phases} samples per vector, "
             f"{procs} ngspice process(es) x {copies} macro copies x {threads} thread(s), "
             f"netlist {os.path.relpath(net, library.ROOT)}")
    r = sim.run(net, MACRO, corner, vecs, period, phases, os.path.join(workdir, "spice"), procs=procs,
                progress=progress, threads=threads, tmax=tmax, bypass=bypass, opts=opts, copies=copies, pulse=pulse,
                timeout=timeout, history=history)
    t_v = time.monotonic()
    vlog = sim.verilog_run(vecs, period, os.path.join(workdir, "verilog"))
    t_verilog = time.monotonic() - t_v
    c = sim.check(vecs, r["samples"], vdd, period, phases, vlog)
    wall = time.monotonic() - t0
    cov = sim.coverage(vecs)
    res = dict(ok=not c["problems"], corner=corner, vdd=vdd, temp=sim.MODEL_CORNERS[corner][2],
               vectors=len(vecs), period_ns=period, phases=phases, procs=r["procs"], threads=threads,
               copies=r["copies"], sources="pulse" if pulse else "pwl",
               tmax_ns=tmax, bypass=bypass, options=opts, ngspice_stats=r.get("stats", {}),
               spice_seconds=round(r["seconds"], 1), spice_cpu_seconds=round(r.get("cpu_seconds", 0), 1),
               load_avg=[round(x, 1) for x in os.getloadavg()], load_mean=round(r["load_mean"], 1),
               load_max=round(r["load_max"], 1), verilog_seconds=round(t_verilog, 1),
               wall_seconds=round(wall, 1), problems=c["problems"][:50], n_problems=len(c["problems"]),
               finished=time.strftime("%Y-%m-%d %H:%M:%S"),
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
    out = path("pex", f"{MACRO}.pexrc_lumped_rails.spice")
    return sim.lump_rails(netlist(), out)


def _tag(a):
    if a.procs > 1:
        return f"{a.corner}_lumped_procs{a.procs}" + (f"_{a.start}+{a.limit}" if a.limit else "")
    if not a.limit:
        return a.corner + ("_lumped" if a.rails == "lumped" else "")
    return (f"trial_{a.corner}_{a.order}_{a.rails}_{'fast' if not a.accurate else 'accurate'}"
            f"{'_nobypass' if a.no_bypass else ''}{f'_x{a.copies}' if a.copies > 1 else ''}{'_pwl' if a.pwl else ''}{'_hist' if a.history else ''}{f'_tmax{a.tmax:g}' if a.tmax else ''}_t{a.threads}"
            f"{'_' + re.sub(r'[^A-Za-z0-9]+', '-', a.note) if a.note else ''}"
            f"_{a.start}+{a.limit}")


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
    period = a.period or PERIOD[a.corner]
    opts = sim.ACCURATE if a.accurate else FAST
    res = prove(a.corner, vecs, a.procs, a.phases, w, period, net=net, threads=a.threads, bypass=not a.no_bypass,
                opts=opts, copies=a.copies, pulse=not a.pwl, tmax=a.tmax, timeout=a.timeout * 60,
                history=sim.exhaustive(a.order)[:a.start] if a.history else ())
    res["history"] = bool(a.history)
    if a.note:
        res["note"] = a.note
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
    period = a.period or PERIOD[a.corner]
    res = prove(a.corner, vecs, 1, SUBSET_PHASES, w, period, net=net, threads=a.threads, bypass=True, opts=FAST,
                pulse=True)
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


TARGET_MIN = 30          # issue 4: the exhaustive run must end within 30 min per corner (8 cores)

# Measurements behind the settings kept from the first exhaustive runs (commit f86657a,
# PWL inputs, 2026-12-16): the trials that chose them are not re-run with every report.
EARLIER_RUNS = {   # corner: the full run of commit f86657a (PWL inputs, 1 copy, 1 thread, both corners side by side)
    "tt": dict(vdd=1.8, temp=25, period_ns=11.0, settle_bound_ns=5.4, spice_min=80.8, verilog_s=1, total_min=80.9,
               iterations=4737597, timepoints=1190789, rejected=2812, load_s=3014, factor_s=862, solve_s=305),
    "ss": dict(vdd=1.6, temp=100, period_ns=19.0, settle_bound_ns=9.4, spice_min=84.6, verilog_s=1, total_min=84.7,
               iterations=5056029, timepoints=1251737, rejected=662, load_s=3148, factor_s=910, solve_s=325),
}
# Full runs with PULSE inputs (this method, 2 OpenMP threads) stopped unfinished for the team's
# deadline on the shared machine (2026-12-16, `run --corner tt|ss --threads 2`, progress from the
# run's log, CPU from ps): corner: (vectors simulated, wall min, ngspice CPU min, machine load range)
STOPPED_RUNS = {
    "tt": (36859, 66.3, 39.2, "15-21"),
    "ss": (17068, 30.1, 18.3, "18-21"),
}
EARLIER_1THREAD = (9250, 25.1, "13-16")   # the same tt run with 1 thread, stopped (vectors, wall min, load)
EARLIER_RATIOS = {   # trial variant / baseline, ngspice wall (1000 vectors from k = 30000, tt, side by side)
    "gray-low": 1.16, "random": 1.76, "extracted": 1.84, "accurate": 1.24, "nobypass": 1.24, "threads4": 0.96,
}


def _method(r):
    src = {"pulse": "PULSE where square", "pwl": "PWL"}.get(r.get("sources", "pwl"), "PWL")
    if r.get("history"):
        src += f" + history of {r.get('start', 0)} vectors"
    m = f"{src}, {r.get('copies', 1)} cop{'y' if r.get('copies', 1) == 1 else 'ies'}, {r.get('threads', 1)} thr"
    if r.get("tmax_ns"):
        m += f", tmax {r['tmax_ns']:g} ns"
    return m


def _load(r):
    if r.get("load_mean") is not None:
        return f"{r['load_mean']:.1f} ({r.get('load_max', 0):.0f})"
    return f"{r['load_avg'][0]:.1f} (at end)"


def _row(r):
    return (f"| {r['corner']} ({r['vdd']} V, {r['temp']:g} C) | {r['vectors']} | {r['period_ns']} | "
            f"{_method(r)} | {'PASS' if r['ok'] else 'FAIL'} "
            f"({r['n_problems']} problems) | {r['settle_bound_ns']} | {r['spice_seconds'] / 60:.1f} min | "
            f"{r.get('spice_cpu_seconds', 0) / 60:.1f} min | {_load(r)} | "
            f"{r['verilog_seconds']:.0f} s | {r['wall_seconds'] / 60:.1f} min | "
            f"{'yes' if r['wall_seconds'] <= TARGET_MIN * 60 else 'NO'} |")


def _trials():
    """Timing trials (`run --limit N --start K`, saved as exhaustive_trial_*.json), in the
    order they ran."""
    import glob
    tr = [load(os.path.basename(p)[:-5]) for p in glob.glob(path("res", "exhaustive_trial_*.json"))]
    return sorted(tr, key=lambda r: r.get("finished", ""))


def _is_base(r):
    return (r.get("order_name") == "gray" and r.get("rails") == "lumped" and r.get("options") == FAST
            and r.get("bypass") and r.get("threads", 1) == 1 and r.get("copies", 1) == 1
            and r.get("sources") == "pulse" and not r.get("history") and not r.get("tmax_ns"))


def _base_for(r):
    for b in _trials():
        if _is_base(b) and (b["corner"], b["start"], b["vectors"]) == (r["corner"], r["start"], r["vectors"]):
            return b
    return None


def _find(**want):
    for r in _trials():
        if all(r.get(k, {"copies": 1, "threads": 1, "history": False}.get(k)) == v for k, v in want.items()):
            return r
    return None


def _x(r, b, key="spice_cpu_seconds"):
    return f"{r[key] / b[key]:.2f}x" if r and b and b.get(key) else "(not measured)"


def _vs(r, b, key, tr):
    """'vs base' cell: against the base trial of the batch, or of the trial's own group
    (same note: run side by side); '-' where the group has no base."""
    if r.get("note"):
        b = next((x for x in tr if x.get("note") == r["note"] and _is_base(x)), None)
        if b is None:
            return "-"
    if r is b:
        return "base"
    return _x(r, b, key)


def cmd_report(a):
    tags = {c: f"{c}_lumped" for c in PERIOD}
    ex = {c: load(f"exhaustive_{tags[c]}") for c in PERIOD}
    sub = {c: load(f"subset_{c}") for c in PERIOD}
    subl = {c: load(f"subset_lumped_{c}") for c in PERIOD}
    pex = load("pex")
    missing = [n for n, d in (("subset", sub), ("subset-lumped", subl)) for c in PERIOD if not d[c]]
    if missing or not pex:
        raise ProofError(f"results missing ({', '.join(sorted(set(missing))) or 'pex'}): run `make adder-exhaustive`")
    _, dropped, kept = lumped_netlist()
    lr = dict(dropped_resistors=dropped, kept_resistors=kept)
    er = EARLIER_RATIOS
    order = sim.exhaustive()
    cov = sim.coverage(order)
    L = ["# nt_dcv__adder8: exhaustive proof on the extracted netlist",
         "",
         "Generated by `python -m nesttile.macro.exhaustive report` from build/adder8/res/*.json "
         "(`make adder-exhaustive` runs everything, `make adder-trials` the timing trials).",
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
         f"{er['extracted']:.2f}x slower (trial of commit f86657a).  The CI subset runs the full netlist; both "
         "netlists are compared on the subset below.",
         "",
         f"Vector order: {sim.ORDERS['gray'][0]}: every (A, B) pair exactly once, consecutive vectors "
         "differ in ONE operand bit (plus CI every 256th vector), and the bits that change most often are "
         "the top ones, whose change reaches only S[7] and CO: on average "
         f"{sim.activity(order):.2f} sum bits and carries change per vector (the earlier Gray order "
         f"with the low bits of A toggling most: {sim.activity(sim.exhaustive('gray-low')):.2f}, a pseudo-random "
         f"order {sim.activity(sim.exhaustive('random')):.2f}; trials of commit f86657a: {er['gray-low']:.2f}x and "
         f"{er['random']:.2f}x as long).  The carry into every bit position takes both values with "
         "every (a_i, b_i) (coverage counts below).  The worst transitions (full carry ripple, many "
         "bits at once) are the CI subset's job; the period comes from it.",
         "",
         "Input sources: in this order every input rail is a square wave of 50 % duty (g bit i toggles "
         "every 2^i vectors; CI every 256) except B[0] / B_N[0] (one edge), so the exhaustive deck drives "
         "those rails with ngspice PULSE sources (`sim.source`: same levels, edge times and 50 ps ramps "
         "as the PWL it replaces, read back at every strobe and before every edge by the tests) and the "
         "rest with PWL.  ngspice 45 evaluates a PWL source by a linear search from its first point at "
         "every matrix load (vsrcload.c), so over 65,536 vectors the full run's PWL inputs cost more "
         "per Newton iteration the further it got; a PULSE costs the same at every time.",
         "",
         "Checks per vector, at the strobe (end of the period): S and CO equal A + B + CI; "
         f"every output pair complementary (true rail > {sim.HI} VDD and complement < {sim.LO} VDD or the "
         "reverse); Icarus on the structural Verilog model (leaf models, -gspecify) gives the same S, S_N, "
         "CO, CO_N.",
         "",
         "## Exhaustive runs (65,536 vectors per corner, each in ONE ngspice session)",
         "",
         f"ngspice options: `{FAST}` (against `{sim.ACCURATE}`: {er['accurate']:.2f}x as long; the "
         "subset below is run with both), KLU, device bypass (without it: "
         f"{er['nobypass']:.2f}x as long), interp (samples only at {PHASES} points per period), only the 18 "
         "output rails saved.  The f86657a runs had both corners at the same time on the 8-core machine.  "
         "'load' is the 1-minute load average sampled every 2 s during a run, mean (max): above 8 the "
         "run did not have a core to itself (the machine is shared with other jobs), and 'ngspice CPU' "
         "is the time it did get.",
         "",
         f"| corner | vectors | period ns | method | result | settled by ns | ngspice wall | ngspice CPU | load | Icarus | total wall | within {TARGET_MIN} min |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in PERIOD:
        e = EARLIER_RUNS[c]
        L.append(f"| {c} ({e['vdd']} V, {e['temp']:g} C) | 65536 | {e['period_ns']} | f86657a: PWL, 1 copy, 1 thr | "
                 f"PASS (0 problems) | {e['settle_bound_ns']} | {e['spice_min']} min | (not recorded) | "
                 f"(not recorded) | {e['verilog_s']} s | {e['total_min']} min | "
                 f"{'yes' if e['total_min'] <= TARGET_MIN else 'NO'} |")
        if ex[c]:
            L.append(_row(ex[c]))
    L += ["", "| corner | run | Newton iterations | time points (rejected) | iterations / vector | load / factor / solve s | load ms / iteration |",
          "|---|---|---|---|---|---|---|"]
    for c in PERIOD:
        st = (ex[c] or {}).get("ngspice_stats", {})
        if st:
            L.append(f"| {c} | this | {st['iterations']:.0f} | {st['timepoints']:.0f} ({st.get('rejected', 0):.0f}) | "
                     f"{st['iterations'] / ex[c]['vectors']:.1f} | {st.get('load_s', 0):.0f} / "
                     f"{st.get('factor_s', 0):.0f} / {st.get('solve_s', 0):.0f} | "
                     f"{1000 * st.get('load_s', 0) / st['iterations']:.3f} |")
        e = EARLIER_RUNS[c]
        L.append(f"| {c} | f86657a (PWL) | {e['iterations']} | {e['timepoints']} ({e['rejected']}) | "
                 f"{e['iterations'] / 65536:.1f} | {e['load_s']} / {e['factor_s']} / {e['solve_s']} | "
                 f"{1000 * e['load_s'] / e['iterations']:.3f} |")
    slow = [c for c in PERIOD if (ex[c]["wall_seconds"] if ex[c] else EARLIER_RUNS[c]["total_min"] * 60)
            > TARGET_MIN * 60]
    b = _find(order_name="gray", sources="pulse", copies=1, threads=1, history=False, tmax_ns=None)
    L += [""]
    absent = [c for c in PERIOD if not ex[c]]
    if absent:
        L += [f"No full run with this method (PULSE inputs) has finished for: {', '.join(absent)}; the trials "
              "below give its rate.  Runs stopped unfinished (2 threads, the machine shared with other jobs):", ""]
        L += [f"- {c}: {STOPPED_RUNS[c][0]:,} of 65,536 vectors in {STOPPED_RUNS[c][1]} min wall, "
              f"{STOPPED_RUNS[c][2]} min ngspice CPU (load {STOPPED_RUNS[c][3]}): at that CPU rate "
              f"{STOPPED_RUNS[c][2] / STOPPED_RUNS[c][0] * 65536:.0f} CPU min for the order"
              for c in absent if c in STOPPED_RUNS]
        L += [f"- tt with 1 thread, started 32 min earlier (load {EARLIER_1THREAD[2]}): {EARLIER_1THREAD[0]:,} "
              f"vectors in {EARLIER_1THREAD[1]} min wall (the 2-thread run: {STOPPED_RUNS['tt'][0] * 25.1 / STOPPED_RUNS['tt'][1]:,.0f} "
              "per 25.1 min on average): with the 2-thread trial (wall 0.67x) the reason `make adder-exhaustive` "
              "now runs 2 threads", ""]
    if slow:
        L += [f"**Not within the {TARGET_MIN}-minute target** at {', '.join(slow)} (see 'What limits it').", ""]
    L += [f"'settled by' = latest of the {PHASES} samples per period after which every vector's outputs "
          "were already final and correct, minus the edge start (an upper bound at a resolution "
          f"of period/{PHASES}).",
          ""]
    tr = _trials()
    if tr:
        L += ["## Timing trials (1000 vectors of the Gray order from vector k = 30000, tt)",
              "",
              "`make adder-trials` runs the batch one after the other; the rows marked 'side by side' "
              "ran at the same time (`--note`).  Each trial is one ngspice session on the same 1000 vectors (with copies: copy c simulates "
              "vectors 30000 + c x 1000/N onward, all copies on the same edge times) and passes the same "
              "checks as the full run (result column).  'CPU' is the ngspice process's CPU time (all "
              "threads), the steadier measure on a loaded machine (other helpers' jobs still share the "
              "caches: repeated trials differ by up to a third); 'vs base' = CPU over the base trial "
              "(PULSE, 1 copy, 1 thread) for 1-thread trials, wall over base wall for threaded ones; "
              "'load ms / iteration' is ngspice's own (wall-clock) load time per Newton iteration.  "
              "The last column is what the whole order would cost in CPU at the trial's rate (not a "
              "measurement of the full run).",
              "",
              "| method | result | wall s | CPU s | vs base | iterations / vector | time points / vector | load ms / iteration | load (max) | 65,536 x CPU / vector = min |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for r in tr:
            st = r.get("ngspice_stats", {})
            key = "spice_seconds" if r.get("threads", 1) > 1 else "spice_cpu_seconds"
            note = f" ({r['note']})" if r.get("note") else ""
            L.append(f"| {_method(r)}{note} | {'PASS' if r['ok'] else 'FAIL'} | {r['spice_seconds']:.0f} | "
                     f"{r.get('spice_cpu_seconds', 0):.0f} | "
                     f"{_vs(r, b, key, tr)} | "
                     f"{st.get('iterations', 0) / r['vectors']:.1f} | {st.get('timepoints', 0) / r['vectors']:.1f} | "
                     f"{1000 * st.get('load_s', 0) / max(1, st.get('iterations', 1)):.3f} | {_load(r)} | "
                     f"{r.get('spice_cpu_seconds', 0) / r['vectors'] * 65536 / 60:.0f} |")
        L += [""]
        pwl = _find(sources="pwl", history=False, copies=1, threads=1, note=None, tmax_ns=None)
        hist = _find(sources="pwl", history=True)
        thr = [r for r in tr if r.get("copies", 1) == 1 and r.get("sources") == "pulse" and not r.get("tmax_ns")
               and not r.get("note")
               and r.get("threads", 1) > 1]
        cop = [r for r in tr if r.get("copies", 1) > 1 and not r.get("note")]
        if pwl and hist and b:
            L += [f"Findings.  (1) The PWL inputs of the earlier full runs, carrying the "
                  f"{hist['start']:,} vectors before the trial as the full run's did when it got there, took "
                  f"{_x(hist, pwl)} the CPU of the same PWL trial without them (the middle of the order, so "
                  "about the full run's average): that look-up is what PULSE sources remove (the short trial's "
                  f"own lists are short: PULSE {b['spice_cpu_seconds']:.0f} CPU s at load {b.get('load_mean')}, PWL "
                  f"{pwl['spice_cpu_seconds']:.0f} at load {pwl.get('load_mean')}; CPU time grows with the load too, "
                  "the caches being shared).  (2) OpenMP threads on one copy: wall "
                  + ", ".join(f"{_x(r, b, 'spice_seconds')} with {r['threads']}" for r in thr)
                  + " of the 1-thread trial at a similar machine load (load column), CPU "
                  + ", ".join(f"{_x(r, b)}" for r in thr)
                  + ".  (3) Copies: CPU " + ", ".join(f"{_x(r, b)} with {r['copies']} copies x {r['threads']} thr"
                                                    for r in cop)
                  + " of one copy for the same vectors.", ""]
        groups = sorted({r["note"] for r in tr if r.get("note") and "side by side" in r["note"]})
        for g in groups:
            grp = [r for r in tr if r.get("note") == g]
            gb = next((r for r in grp if _is_base(r)), None)
            gp = next((r for r in grp if r.get("sources") == "pwl" and not r.get("history")), None)
            gh = next((r for r in grp if r.get("history")), None)
            gt = next((r for r in grp if r.get("threads", 1) > 1), None)
            if gb and gp and gh and gt:
                L += [f"Four trials at the same time ('{g}', so under the same machine load): PWL with the "
                      f"{gh['start']:,}-vector history {_x(gh, gp)} the CPU of PWL without it, PULSE "
                      f"{_x(gb, gp)} of PWL, 2 threads {_x(gt, gb, 'spice_seconds')} the wall of 1 thread "
                      f"({_x(gt, gb)} the CPU).", ""]
    L += ["## What limits it",
          "",
          "One ngspice session integrates the vectors in sequence: about 18 time points per vector (each "
          "input edge is two breakpoints, after which ngspice restarts at a tenth of the step and may at "
          "most double it per step) and about 4 Newton iterations per point, each evaluating every device "
          "and capacitor and refactoring the matrix.  Only the BSIM4 evaluation runs on OpenMP threads; "
          "the capacitor and resistor loads, the matrix stamping, the KLU factorisation and the "
          "truncation-error pass are serial.  Sampled with `perf record` on the 1000-vector trial deck "
          "(build/adder8/exhaustive/trial_*/spice/adder_tt_0.spice, stripped ngspice binary, functions told "
          "apart by their code: the one calling exp/log is the BSIM4 load), the BSIM4 code is about a third of "
          "the single copy's time, so threads can speed one copy up by 1.5x at best.",
          "",
          "Copies of the macro in one deck (one circuit, shared breakpoints: `--copies N`) cut the Newton "
          "iterations per vector about N-fold (1.9x, 3.4x, 5.9x for 2, 4, 8 copies: every copy is "
          "evaluated at every iteration any copy needs), but each iteration then costs more than N "
          "single-copy iterations: the larger circuit no longer fits the cores' 2 MB L2 caches.  In the "
          "same `perf record` of the 8-copy deck the capacitor load (a pointer chase through 15,784 "
          "instances) took 4.4x the CPU per vector of the single copy and the BSIM4 share fell to about "
          "a fifth, so OpenMP threads have little to share out; the trials above show the result.",
          ""]
    if b:
        L += [f"So the method here (PULSE inputs, one copy) costs about "
              f"{b['spice_cpu_seconds'] / b['vectors'] * 65536 / 60:.0f} CPU minutes for the whole order at tt "
              "at the base trial's rate: one ngspice 45 session on this 240-transistor extraction stays "
              f"about {b['spice_cpu_seconds'] / b['vectors'] * 65536 / 60 / TARGET_MIN:.1f}x over the "
              f"{TARGET_MIN}-minute target even with a core to itself; threads recover at most the BSIM4 "
              "third and copies lose.  Splitting the order over several sessions is what would meet it "
              "(`run --procs N`, a measurement only: not the one-session proof).", ""]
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
        L.append(f"| {i} | " + " | ".join(str(cov[i].get((a, b, x), 0)) for a in (0, 1) for b in (0, 1)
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
          "make adder-trials            # the timing trials above, one after the other",
          "```",
          ""]
    for c in PERIOD:
        if ex[c] and ex[c]["problems"]:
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
        p.add_argument("--corner", required=True,
                       choices=sorted(SUBSET_PERIOD) if name == "subset" else sorted(PERIOD))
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
            p.add_argument("--timeout", type=float, default=360, help="minutes before ngspice is stopped")
            p.add_argument("--note", default="", help="label of a trial (kept in its result and file name)")
            p.add_argument("--history", action="store_true",
                           help="with --pwl: the PWL sources also hold vectors 0..start-1 (before t = 0), "
                                "as the full run's sources do when it reaches --start")
            p.add_argument("--tmax", type=float, default=None,
                           help="ngspice maximum time step in ns (default: ngspice's, the sample interval)")
            p.add_argument("--pwl", action="store_true",
                           help="every input as PWL (not PULSE where it is a square wave; timing trials)")
            p.add_argument("--copies", type=int, default=1,
                           help="macro copies in the one deck, each a contiguous slice of the order (sim.deck)")
    p = sp.add_parser("report")
    p.add_argument("--out", default=REPORT)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            return cmd_run(a)
        if a.cmd == "subset":
            return cmd_subset(a)
        if a.cmd == "subset-lumped":
            return cmd_subset_lumped(a)
        return cmd_report(a)
    except (ProofError, sim.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
