"""Markdown tables from $STUDY_DIR/results/*.json (STUDY_DIR=<scratch> python3 tables.py)."""
import json, glob, os, math
R = {}
for f in glob.glob(os.path.join(os.environ["STUDY_DIR"], "results", "*.json")):
    d = json.load(open(f))
    R[(d["cell"].split("__")[1], d["corner"], d["variant"] + ("" if d["seed"] == 1 else f" seed {d['seed']}"), d["n"])] = d
def num(x): return math.inf if x == "inf" else x
def worst_nom(d): return max(num(e["resolve_ns"]) for e in d["probe_table"])
base = {(c, k): worst_nom(d) for (c, k, v, n), d in R.items() if v == "base"}
order = ["xor3_1", "maj3_1", "and2_1", "ao21_1", "mux2_1", "xor2_1", "d2s_1"]
print("| cell | corner | variant (load L um) | runs | failing runs (function) | worst / nominal | (limit-mean)/sigma, smaller event | worst-event nominal ps (events) | cell worst nominal ps: variant vs today | 2x-wide load, no mismatch: resolve / nominal |")
print("|---|---|---|---|---|---|---|---|---|---|")
for (c, k, v, n) in sorted(R, key=lambda t: (t[2], order.index(t[0]), t[1], t[3])):
    if n == 1: continue
    d = R[(c, k, v, n)]
    wn, b = worst_nom(d), base.get((c, k))
    ev = ", ".join(f"{e['label']} {1e3*num(e['nominal_ns']):.0f}" for e in d["events"])
    wide = ", ".join(f"{x}: {'NR' if num(y)==math.inf else f'{num(y):.2f}'}" for x, y in d.get("wide", {}).items())
    wr = num(d["worst_ratio"])
    mg = min((num(e["limit_ns"]) - num(e["mean"])) / num(e["sigma"]) for e in d["events"])
    print(f"| {c} | {k} | {v} | {n} | {d['failures']} ({d['function_failures']}) | {'NR' if wr==math.inf else f'{wr:.3f}'} | {mg:.1f} | {ev} | "
          f"{1e3*wn:.0f} vs {1e3*b:.0f} ({100*(wn/b-1):+.0f} %) | {wide} |" if b else f"| {c} | {k} | {v} | {n} | {d['failures']} | {wr} | {mg:.1f} | {ev} | {1e3*wn:.0f} | {wide} |")
print()
print("Screening (n=1, nominal only): 2x-wide load slowdown per load")
print("| cell | variant | tt | ss | slower corner per load, min over loads | > 1.5 ? |")
print("|---|---|---|---|---|---|")
W = {}
for (c, k, v, n), d in R.items():
    if "wide" in d: W.setdefault((c, v), {})[k] = {x: num(y) for x, y in d["wide"].items()}
for (c, v) in sorted(W, key=lambda t: (order.index(t[0]), t[1])):
    w = W[(c, v)]
    if set(w) != {"tt", "ss"}: continue
    m = min(max(w["tt"][x], w["ss"][x]) for x in w["tt"])
    f = lambda dd: ", ".join(f"{x} {'NR' if y==math.inf else f'{y:.2f}'}" for x, y in dd.items())
    print(f"| {c} | {v} | {f(w['tt'])} | {f(w['ss'])} | {'NR' if m==math.inf else f'{m:.2f}'} | {'yes' if m > 1.5 else 'NO'} |")
