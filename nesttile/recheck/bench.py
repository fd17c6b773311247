"""Independent re-check of a Liberty file against ngspice on the R+C netlists.

    python -m nesttile.recheck CELL [CELL ...] --corner tt [--lib FILE] [--out JSON]
    python -m nesttile.recheck all --corner tt

It shares no deck or measurement code with the characteriser (nesttile.char):
its own enumeration of the arcs from the registry function, its own deck
writer (nesttile.recheck.deck: the kit's full model library section, a 2-10 ps
largest step, waveforms written out) and its own measurement (crossings
interpolated in Python on the written waveforms, the LAST 50 % crossing of an
output in each half period).

For every input group (a dual-rail pair is one signal, its rails ramp
together; a single-rail input is a group of one), every legal side state of
the other inputs and both edges, the outputs that switch give the arcs: the
output rail o going `od` is an event of EVERY rail of the group (the rail's
direction and o's give the sense evidence: a rail and an output moving the
same way are positive, opposite ways negative; both -> non_unate).

Required of the Liberty, per cell:
  * every such arc q -> o exists (a timing group related_pin q on pin o), with
    the timing_sense the events give, and no arc exists that no event gives;
  * at ONE table point per arc class (group, output, edge of the output) --
    the point rotates over the grid from class to class and cell to cell, so
    the whole grid is visited -- every sensitising state is simulated, and the
    Liberty delay (cell_rise / cell_fall) and output transition must be no
    faster than the SLOWEST state (within NOISE, the measured agreement of two
    correct decks) and no more than TOL (10 %) above it.

A failing arc is a result line, never an exception; bad input (unknown cell or
corner, no netlist, no Liberty file, no ngspice) raises RecheckError.
"""
import json
import os
import subprocess
import sys
import time

from nesttile import library
from nesttile.recheck import deck as _deck

TOL = 0.10            # Liberty at most 10 % above the slowest state
NOISE = 0.01          # relative: the Liberty may be this much below the slowest state (deck-to-deck
                      # agreement measured on correct tables: -0.6 % worst, mux2 ss at 30 fF)
NOISE_ABS = 0.001     # ns: ... or this much, whichever is larger
SETTLE = 0.1          # outputs within 10 % of the rail at the end of a half period
HALF0 = 1.0           # ns after the input ramp: shortest first half period tried
HALF_K = 2.0          # x the Liberty's slowest delay + transition at the simulated points
SPICE_TIMEOUT = 1200


class RecheckError(RuntimeError):
    pass


# ---------------------------------------------------------------- corners (the stated corner list)
def corner_spec(corner):
    from nesttile.char.models import CORNERS
    if corner not in CORNERS:
        raise RecheckError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    section, vdd, temp, libname = CORNERS[corner]
    return dict(name=corner, section=section, vdd=vdd, temp=temp, lib=f"{library.LIB}_{libname}")


# ---------------------------------------------------------------- arcs from the function
def groups(c):
    comp = {a: b for a, b in c["pairs"] if a in c["inputs"]}
    comps = set(comp.values())
    return [(p, comp.get(p)) for p in c["inputs"] if p not in comps]


def events(c):
    """[(group, side, edge 'rise'|'fall' of the true rail, {output: 'rise'|'fall'})]
    for every group, legal side state and edge that switches an output."""
    out = []
    for g in groups(c):
        p, pn = g
        others = [x for x in groups(c) if x != g]
        seen = set()
        for v in library.legal_vectors(c["name"]):
            side = {k: x for k, x in v.items() if k not in g}
            key = tuple(sorted(side.items()))
            if key in seen:
                continue
            seen.add(key)
            lo, hi = dict(side, **{p: 0}), dict(side, **{p: 1})
            if pn:
                lo[pn], hi[pn] = 1, 0
            f0, f1 = library.evaluate(c["name"], lo), library.evaluate(c["name"], hi)
            for edge, a, b in (("rise", f0, f1), ("fall", f1, f0)):
                sw = {o: ("rise" if b[o] else "fall") for o in c["outputs"] if a[o] != b[o]}
                if sw:
                    out.append((g, side, edge, sw))
        del others
    return out


def arcs(c):
    """{(q, o): sense} of every arc the events give."""
    ev = {}
    for g, side, edge, sw in events(c):
        for q in (x for x in g if x):
            q_dir = edge if q == g[0] else ("fall" if edge == "rise" else "rise")
            for o, od in sw.items():
                ev.setdefault((q, o), set()).add("pos" if q_dir == od else "neg")
    return {k: ("non_unate" if len(v) == 2 else "positive_unate" if "pos" in v else "negative_unate")
            for k, v in ev.items()}


# ---------------------------------------------------------------- Liberty
def lib_arcs(lib_text, cell):
    """{(related pin, pin): dict(sense, tables {name: (index_1, index_2, values)})} of one cell."""
    from nesttile.views.liberty import parse_liberty
    lib = parse_liberty(lib_text)
    cs = lib.find("cell", cell)
    if not cs:
        raise RecheckError(f"the Liberty file has no cell {cell}")
    out = {}
    for pin in cs[0].find("pin"):
        for t in pin.find("timing"):
            tabs = {}
            for tb in t.groups:
                if "values" not in tb.complex:
                    continue
                try:
                    i1 = [float(x) for x in tb.complex["index_1"][0][0].split(",")]
                    i2 = [float(x) for x in tb.complex["index_2"][0][0].split(",")]
                    vals = [[float(x) for x in r.split(",")] for r in tb.complex["values"][0]]
                except (KeyError, IndexError, ValueError):
                    raise RecheckError(f"{cell}/{pin.args[0]}: table {tb.name} without numeric index_1/index_2/values")
                tabs[tb.name] = (i1, i2, vals)
            for rel in t.attrs.get("related_pin", "").split():
                out[(rel, pin.args[0])] = dict(sense=t.attrs.get("timing_sense"), tables=tabs)
    return out


# ---------------------------------------------------------------- waveforms
def read_wrdata(path):
    with open(path) as f:
        head = f.readline().split()
        rows = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    if not rows:
        raise RecheckError(f"{path}: no data")
    cols = list(zip(*rows))
    return [t * 1e9 for t in cols[0]], {n: cols[k] for k, n in enumerate(head) if k > 0}


def crossings(ts, vs, level, lo, hi):
    out = []
    for k in range(max(lo, 1), hi):
        a, b = vs[k - 1] - level, vs[k] - level
        if (a < 0) != (b < 0):
            out.append((ts[k - 1] + (ts[k] - ts[k - 1]) * (-a) / (b - a), "rise" if b > a else "fall"))
    return out


def measure(ts, w, vin, vout, vdd, lo, hi, od):
    """(delay ns, transition ns) of output wave vout going `od` in samples lo..hi,
    from input wave vin's 50 % crossing; None if it did not switch."""
    cin = crossings(ts, w[vin], vdd / 2, lo, hi)
    if not cin:
        return None
    t0 = cin[0][0]
    c50 = [t for t, d in crossings(ts, w[vout], vdd / 2, lo, hi) if d == od and t > t0 - 0.5]
    if not c50:
        return None
    tc = c50[-1]
    a, b = (0.2, 0.8) if od == "rise" else (0.8, 0.2)
    first = [t for t, d in crossings(ts, w[vout], a * vdd, lo, hi) if d == od and t <= tc]
    second = [t for t, d in crossings(ts, w[vout], b * vdd, lo, hi) if d == od and t >= tc]
    if not first or not second:
        return None
    return tc - t0, second[0] - first[-1]


# ---------------------------------------------------------------- the bench
def netlist_of(name):
    from nesttile.flow import load
    p = load("pex", name)
    if not p or not os.path.isfile(p.get("spice", "")):
        raise RecheckError(f"{name}: no extracted R+C netlist (run `python -m nesttile.flow pex {name}`)")
    return p["spice"]


def plan(c, larcs, cell_index):
    """Arc classes (group, output, output edge) -> table point; copies to simulate."""
    ev = events(c)
    classes = {}
    for g, side, edge, sw in ev:
        for o, od in sw.items():
            classes.setdefault((g, o, od), []).append((side, edge))
    tab = next((a["tables"].get("cell_rise") for a in larcs.values() if a["tables"].get("cell_rise")), None)
    if tab is None:
        raise RecheckError(f"{c['name']}: no cell_rise table in the Liberty file")
    slews, loads = tab[0], tab[1]
    n1, n2 = len(slews), len(loads)
    points, copies = {}, {}
    for k, key in enumerate(sorted(classes, key=lambda x: (c["inputs"].index(x[0][0]),
                                                           c["outputs"].index(x[1]), x[2]))):
        flat = (7 * k + 11 * cell_index) % (n1 * n2)
        i, j = flat // n2, flat % n2
        points[key] = (i, j)
        for side, edge in classes[key]:
            ck = (key[0], tuple(sorted(side.items())), i, j)
            if ck not in copies:
                copies[ck] = dict(tag=str(len(copies)), rail=key[0][0], comp=key[0][1], side=side,
                                  slew=slews[i], load=loads[j], i=i, j=j)
    return classes, points, copies, slews, loads


def simulate(c, netlist, cs, copies, workdir, expect=0.0, fastest=None):
    """expect: the longest output settle the Liberty promises (ns): the window starts at
    HALF_K x that (at least HALF0) after the slowest ramp and doubles while an output has
    not settled at the end of a half period (so an optimistic Liberty cannot shorten it)."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    half = max(HALF0, HALF_K * expect) + max(cp["slew"] for cp in copies) / _deck.RAMP
    for attempt in range(3):
        path = os.path.join(workdir, f"recheck_{cs['name']}.spice")
        tmax = _deck.TMAX if not fastest else min(_deck.TMAX, max(_deck.TMIN_MAX, fastest / 15))
        vecs = _deck.write(c, netlist, cs, copies, half, path, tmax)
        out = os.path.splitext(path)[0] + ".txt"
        if os.path.exists(out):
            os.remove(out)
        try:
            r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                               text=True, timeout=SPICE_TIMEOUT, env=dict(os.environ, OMP_WAIT_POLICY="PASSIVE"))
        except FileNotFoundError:
            raise RecheckError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise RecheckError(f"ngspice timed out after {SPICE_TIMEOUT} s on {path}") from None
        with open(os.path.splitext(path)[0] + ".log", "w") as f:
            f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
        if r.returncode != 0 or not os.path.isfile(out):
            raise RecheckError(f"ngspice failed on {path} (exit {r.returncode}); log "
                               f"{os.path.splitext(path)[0]}.log")
        ts, w = read_wrdata(out)
        w = {k.lower().replace("v(", "").replace(")", ""): v for k, v in w.items()}
        missing = [v for v in vecs if v not in w]
        if missing:
            raise RecheckError(f"{path}: vectors {missing[:3]} missing from the waveform file")
        # settled at the end of both half periods?
        t_end = (_deck.T_EDGE + half, _deck.T_EDGE + 2 * half)
        k_end = [max(k for k, t in enumerate(ts) if t <= te - 0.01) for te in t_end]
        vdd = cs["vdd"]
        bad = 0
        for cp in copies:
            for o in c["outputs"]:
                v1, v2 = w[_deck.node(cp["tag"], o)][k_end[0]], w[_deck.node(cp["tag"], o)][k_end[1]]
                for v in (v1, v2):
                    if min(abs(v), abs(v - vdd)) > SETTLE * vdd:
                        bad += 1
        if not bad:
            return ts, w, half, k_end
        half *= 2
    raise RecheckError(f"{c['name']} {cs['name']}: outputs did not settle within half periods of {half / 2:.3g} ns")


def check_cell(name, corner, lib_text, workdir, cell_index=None, cache=None):
    """Re-check one cell; returns dict(ok, problems, arcs=[...], seconds).
    cache: optional dict; a simulation of the same copies is reused from it
    (the planted-fault tests compare several Liberty texts with one simulation)."""
    t0 = time.monotonic()
    c = library.cell(name)
    name = c["name"]
    cs = corner_spec(corner)
    if not (c["inputs"] and c["outputs"]):
        return dict(cell=name, corner=corner, ok=True, problems=[], arcs=[], kind="no arcs")
    if cell_index is None:
        cell_index = library.names().index(name) if name in library.names() else 0
    problems = []
    larcs = lib_arcs(lib_text, name)
    want = arcs(c)
    for (q, o), sense in sorted(want.items()):
        la = larcs.get((q, o))
        if la is None:
            problems.append(f"{q}->{o}: arc missing from the Liberty file ({sense} in the circuit)")
        elif la["sense"] != sense:
            problems.append(f"{q}->{o}: timing_sense {la['sense']} in the Liberty file, the circuit gives {sense}")
    for (q, o) in sorted(set(larcs) - set(want)):
        problems.append(f"{q}->{o}: arc in the Liberty file that no input event gives")
    classes, points, copies, slews, loads = plan(c, larcs, cell_index)
    key = (name, corner, json.dumps(sorted((k[1], k[2], k[3], v["rail"]) for k, v in copies.items()), default=str))
    if cache is not None and key in cache:
        ts, w, half, k_end = cache[key]
    else:
        expect, fastest = 0.0, None
        for (g, o, od), (i, j) in points.items():
            for q in (x for x in g if x):
                tabs = larcs.get((q, o), {}).get("tables", {})
                try:
                    expect = max(expect, tabs[f"cell_{od}"][2][i][j] + tabs[f"{od}_transition"][2][i][j])
                    tr = tabs[f"{od}_transition"][2][i][j]
                    fastest = tr if fastest is None else min(fastest, tr)
                except (KeyError, IndexError):
                    pass
        ts, w, half, k_end = simulate(c, netlist_of(name), cs, list(copies.values()), workdir, expect, fastest)
        if cache is not None:
            cache[key] = (ts, w, half, k_end)
    k_mid = max(k for k, t in enumerate(ts) if t <= _deck.T_EDGE + half)
    vdd = cs["vdd"]
    rows = []
    for key, evs in sorted(classes.items(), key=lambda kv: str(kv[0])):
        g, o, od = key
        i, j = points[key]
        sims = []
        for side, edge in evs:
            cp = copies[(g, tuple(sorted(side.items())), i, j)]
            lo, hi = (0, k_mid) if edge == "rise" else (k_mid, len(ts))
            m = measure(ts, w, _deck.node(cp["tag"], g[0]), _deck.node(cp["tag"], o), vdd, lo, hi, od)
            label = "&".join(p if side[p] else f"!{p}" for p in sorted(side)) or "(none)"
            if m is None:
                problems.append(f"{g[0]} {edge} with {label}: {o} did not {od} (slew {slews[i]} ns, "
                                f"load {loads[j]} pF)")
                continue
            sims.append((m[0], m[1], f"{label} {g[0]} {edge}"))
        if not sims:
            continue
        d_slow = max(sims)
        t_slow = max(s[1] for s in sims)
        for q in (x for x in g if x):
            la = larcs.get((q, o))
            if la is None:
                continue
            for what, sim, tname in ((f"cell_{od}", d_slow[0], f"cell_{od}"),
                                     (f"{od}_transition", t_slow, f"{od}_transition")):
                tb = la["tables"].get(tname)
                if tb is None:
                    problems.append(f"{q}->{o}: no {tname} table")
                    continue
                if tb[0] != slews or tb[1] != loads:
                    problems.append(f"{q}->{o} {tname}: table index differs from the cell's cell_rise index")
                    continue
                lib = tb[2][i][j]
                low = sim - max(NOISE * sim, NOISE_ABS)
                ok = low <= lib <= sim * (1 + TOL)
                row = dict(arc=f"{q}->{o}", table=tname, slew=slews[i], load=loads[j], liberty=lib,
                           slowest=round(sim, 5), states=len(sims), slowest_state=d_slow[2],
                           fastest=round(min(s[0] for s in sims), 5) if tname.startswith("cell") else None,
                           rel=round((lib - sim) / sim, 4), ok=ok)
                rows.append(row)
                if not ok:
                    problems.append(
                        f"{q}->{o} {tname} at slew {slews[i]} ns, load {loads[j]} pF: Liberty {lib:.4f} ns, "
                        f"slowest of {len(sims)} state(s) {sim:.4f} ns ({d_slow[2]}): "
                        + ("FASTER than the slowest state" if lib < low else f"more than {TOL:.0%} above it"))
    return dict(cell=name, corner=corner, ok=not problems, problems=problems, arcs=rows,
                copies=len(copies), half_period=half, seconds=round(time.monotonic() - t0, 2))


def lib_path(corner):
    return os.path.join(library.ROOT, "lib", f"{corner_spec(corner)['lib']}.lib")


def check(names, corner, lib=None, workroot=None):
    lib = lib or lib_path(corner)
    if not os.path.isfile(lib):
        raise RecheckError(f"Liberty file not found: {lib}")
    text = open(lib).read()
    workroot = workroot or os.path.join(library.ROOT, "build", "recheck")
    out = []
    for n in names:
        c = library.cell(n)
        out.append(check_cell(c["name"], corner, text, os.path.join(workroot, corner, c["name"])))
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nesttile.recheck", description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+", help="cell names or 'all'")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lib", help="Liberty file (default lib/<library>_<corner>.lib)")
    ap.add_argument("--out", help="write the result as JSON")
    ap.add_argument("--quiet", action="store_true")
    a = ap.parse_args(argv)
    try:
        names = [n for n in library.names() if library.cell(n)["inputs"] and library.cell(n)["outputs"]
                 and library.cell(n)["cls"] != "SEQ"] \
            if a.cells == ["all"] else [library.cell(n)["name"] for n in a.cells]
        res = check(names, a.corner, a.lib)
    except (RecheckError, _deck.DeckError, library.UnknownCell) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    except Exception as e:     # a malformed Liberty file names itself
        from nesttile.views.liberty import LibertyError
        if isinstance(e, LibertyError):
            print(f"error: {e}", file=sys.stderr)
            return 1
        raise
    ok = all(r["ok"] for r in res)
    for r in res:
        n = len(r["arcs"])
        worst = max((x["rel"] for x in r["arcs"]), default=0.0)
        least = min((x["rel"] for x in r["arcs"]), default=0.0)
        print(f"recheck {r['cell']} {a.corner}: {'ok' if r['ok'] else 'FAIL'} ({n} table values, "
              f"Liberty {least:+.1%} .. {worst:+.1%} of the slowest state, {r.get('seconds', 0)} s)")
        if not a.quiet:
            for p in r["problems"]:
                print(f"  {p}")
    if a.out:
        with open(a.out, "w") as f:
            json.dump(dict(ok=ok, corner=a.corner, lib=a.lib or lib_path(a.corner), cells=res), f, indent=1)
    return 0 if ok else 1
