"""The issue-5 re-study table (model checks on): STUDY_DIR=<scratch> python3 stack_table.py"""
import json, glob, math, os
R = {}
for f in glob.glob(os.path.join(os.environ["STUDY_DIR"], "results", "*.json")):
    d = json.load(open(f)); R[(d["cell"].split("__")[1], d["corner"], d["variant"], d["seed"], d["n"])] = d
num = lambda x: math.inf if x == "inf" else x
wn = lambda d: max(num(e["resolve_ns"]) for e in d["probe_table"])
def fmt(x): return "NR" if x == math.inf else f"{x:.2f}"
print("| cell | variant | runs | tt fails (worst) | ss seed 1 fails (worst) | ss seed 2 fails (worst) | 2x load tt | 2x load ss | planted, slower corner (min over loads) | nominal worst resolve tt ps (vs L0.15) | ss ps (vs L0.15) | Fatal lines |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|")
for cell in ("xor3_1", "maj3_1"):
    vs = sorted({k[2] for k in R if k[0] == cell})
    for v in vs:
        for n in (1000, 200):
            tt = R.get((cell, "tt", v, 1, n)); s1 = R.get((cell, "ss", v, 1, n)); s2 = R.get((cell, "ss", v, 2, n))
            if not (tt or s1): continue
            f = lambda d: "-" if not d else f"{d['failures']} ({fmt(num(d['worst_ratio']))})"
            wt = tt.get("wide") if tt else None; ws = s1.get("wide") if s1 else None
            pl = "-"
            if wt and ws:
                pl = fmt(min(max(num(wt[k]), num(ws[k])) for k in wt))
            b_tt = R.get((cell, "tt", "L0.15", 1, 200)); b_ss = R.get((cell, "ss", "L0.15", 1, 200))
            ntt = f"{1e3*wn(tt):.0f} ({100*(wn(tt)/wn(b_tt)-1):+.0f} %)" if tt and b_tt else "-"
            nss = f"{1e3*wn(s1):.0f} ({100*(wn(s1)/wn(b_ss)-1):+.0f} %)" if s1 and b_ss else "-"
            fat = sum(len(d.get("fatal", [])) for d in (tt, s1, s2) if d)
            w = lambda x: "-" if not x else ", ".join(fmt(num(y)) for y in x.values())
            print(f"| {cell} | {v} | {n} | {f(tt)} | {f(s1)} | {f(s2)} | {w(wt)} | {w(ws)} | {pl} | {ntt} | {nss} | {fat} |")
