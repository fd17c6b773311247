"""Side by side, in ONE ngspice run per corner: the extracted nt_dcv__adder8
macro against an 8-bit ripple of the kit's sky130_fd_sc_hd__fa_1.

The kit's SPICE netlist ($PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/
sky130_fd_sc_hd.spice) is `.include`d at run time; nothing is copied.  Note
the asymmetry: our macro is the Magic R+C extraction of its layout, the kit
fa_1 is the kit's schematic-level netlist (no wiring parasitics).

Both adders see the same vectors (the CI subset of nesttile.macro.exhaustive:
every full-ripple case, the corner patterns, random ones), the same ideal input
ramps, the same load on every output rail, separate supplies.  Measured:
  * worst carry delay: over all vectors, input-edge midpoint -> the LAST 50 %
    crossing of the carry output within the period (ours: the later of CO and
    CO_N), from samples every period/SAMPLES with linear interpolation;
    also the worst full-ripple CI -> CO delay (B = ~A, CI toggling alone);
  * energy per operation: supply charge integrated by the simulator itself
    (B-source integrator on the supply current) x VDD, divided by the number of
    vector changes; the charge the input sources push into the input pins is
    integrated the same way and reported separately, x VDD (the energy a CMOS
    driver would draw to drive those pins);
  * area: cell rows (ours: tiles incl. taps; kit: 8 x fa_1 and the same area with
    two hd taps);
  * function: both adders' sums checked against a + b + ci at every strobe.

    python -m nesttile.macro.compare --corner tt      (writes build/adder8/res/compare_<corner>.json)
    python -m nesttile.macro.compare report           (reports/adder_vs_fa1.md)
"""
import argparse
import os
import re
import subprocess
import sys
import time

from nesttile import library
from nesttile.rules import R
from nesttile.signoff.tools import kit_file, PdkMissing
from . import sim
from .exhaustive import PERIOD, subset_vectors, netlist, ProofError
from .flow import load, path, save
from .tile import MACRO

FA = "sky130_fd_sc_hd__fa_1"
SAMPLES = 100               # samples per period for the delay measurement
CINT = 1e-10                # F, integrator capacitor: v = charge / CINT
REPORT = os.path.join(library.ROOT, "reports", "adder_vs_fa1.md")
FA_W, FA_H = 7.36, 2.72     # um: read from the kit LEF at run time (see kit_fa_size); fallback never used


ROW_UM = R("row", "height") / 1000


def _taps(g):
    """Tap cells in the macro: one per tile plus the closing tap(s) beyond the last tile."""
    return sim.NBITS + (g["macro_W"] - sim.NBITS * g["tile_W"]) // R("row", "site")


class CompareError(RuntimeError):
    pass


def kit_spice():
    try:
        return kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    except PdkMissing as e:
        raise CompareError(str(e)) from None


def kit_ports(cell):
    text = re.sub(r"\n\+", " ", open(kit_spice()).read())
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise CompareError(f"{kit_spice()}: no .subckt {cell}")


def kit_size(cell):
    """(W, H) in um of a kit cell from the kit's LEF."""
    lef = kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    text = open(lef).read()
    m = re.search(r"MACRO\s+" + re.escape(cell) + r"\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise CompareError(f"{lef}: no SIZE for {cell}")
    return float(m.group(1)), float(m.group(2))


def deck(corner, vecs, period, outfile):
    _, vdd, temp, _ = sim.MODEL_CORNERS[corner]
    net = netlist()
    ports = sim.subckt_ports(net, MACRO)
    fports = kit_ports(FA)
    need = {"A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"}
    if set(fports) != need:
        raise CompareError(f"{FA} ports {fports} are not the expected {sorted(need)}")
    rv = [sim.rails(*v) for v in vecs]
    L = [f"* nt_dcv__adder8 vs 8 x {FA} ripple, corner {corner}",
         f'.include "{sim.model_include(corner)}"',
         f'.include "{os.path.abspath(net)}"',
         f'.include "{kit_spice()}"',
         f".temp {temp:g}",
         ".option method=gear reltol=1e-3 interp num_threads=1 klu",
         f"VDDO vddo 0 {vdd:g}",
         f"VDDF vddf 0 {vdd:g}"]
    # ours: dual-rail inputs
    for p in sim.INS:
        L.append(f"V{sim.node(p)} {sim.node(p)} 0 PWL({sim._pwl([r[p] for r in rv], vdd, period)})")
    L.append(f"XOURS {' '.join({'VPWR': 'vddo', 'VGND': '0'}.get(p, sim.node(p)) for p in ports)} {MACRO}")
    for o in sim.OUTS:
        L.append(f"C{sim.node(o)} {sim.node(o)} 0 {sim.LOAD_FF:g}f")
    # kit: single rail, the true rails of the same vectors
    fin = [f"A[{i}]" for i in range(8)] + [f"B[{i}]" for i in range(8)] + ["CI"]
    for p in fin:
        n = "f" + sim.node(p)
        L.append(f"V{n} {n} 0 PWL({sim._pwl([r[p] for r in rv], vdd, period)})")
    for i in range(8):
        cin = "fn_ci" if i == 0 else f"fc{i}"
        cout = f"fc{i + 1}" if i < 7 else "fn_co"
        conn = dict(A=f"fn_a{i}", B=f"fn_b{i}", CIN=cin, VGND="0", VNB="0", VPB="vddf", VPWR="vddf",
                    COUT=cout, SUM=f"fn_s{i}")
        L.append(f"XFA{i} {' '.join(conn[p] for p in fports)} {FA}")
        L.append(f"CFS{i} fn_s{i} 0 {sim.LOAD_FF:g}f")
    L.append(f"CFCO fn_co 0 {sim.LOAD_FF:g}f")
    # charge / energy integrators (exact: integrated on the simulator's own time points)
    L += [f"BQO qo 0 I={{i(VDDO)}}", f"CQO qo 0 {CINT:g}",
          f"BQF qf 0 I={{i(VDDF)}}", f"CQF qf 0 {CINT:g}"]
    # input pins: the charge each ideal source pushes INTO its pin (what a CMOS driver
    # would draw from its supply); an ideal ramp source gets back on the falling edge
    # what it gave on the rising one, so its own net energy would be ~0
    pin_o = " + ".join(f"max(-i(V{sim.node(p)}), 0)" for p in sim.INS)
    pin_f = " + ".join(f"max(-i(Vf{sim.node(p)}), 0)" for p in fin)
    L += [f"BEO eo 0 I={{-({pin_o})}}", f"CEO eo 0 {CINT:g}",
          f"BEF ef 0 I={{-({pin_f})}}", f"CEF ef 0 {CINT:g}",
          ".ic v(qo)=0 v(qf)=0 v(eo)=0 v(ef)=0"]           # integrators: no DC path, start at 0
    outs = ([sim.node(o) for o in sim.OUTS] + [f"fn_s{i}" for i in range(8)] + ["fn_co"]
            + ["qo", "qf", "eo", "ef"])
    step = period / SAMPLES
    L += [".control", "save " + " ".join(outs),
          f"tran {step:g}n {len(vecs) * period:g}n",
          f"wrdata {outfile} " + " ".join(f"v({n})" for n in outs),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", outs


def _cross_last(ts, vs, level):
    """Time of the last crossing of `level` in the sampled waveform (linear interp), or None."""
    t = None
    for i in range(1, len(vs)):
        a, b = vs[i - 1] - level, vs[i] - level
        if (a < 0) != (b < 0):
            t = ts[i - 1] + (ts[i] - ts[i - 1]) * (-a) / (b - a)
    return t


def measure(corner, workdir, vecs=None, progress=print):
    if corner not in PERIOD:
        raise CompareError(f"unknown corner '{corner}'")
    vecs = vecs or subset_vectors()
    period = PERIOD[corner]
    _, vdd, temp, _ = sim.MODEL_CORNERS[corner]
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    sim._spiceinit(workdir)
    out = os.path.join(workdir, "cmp.txt")
    text, outs = deck(corner, vecs, period, "cmp.txt")
    dpath = os.path.join(workdir, "cmp.spice")
    with open(dpath, "w") as f:
        f.write(text)
    if os.path.exists(out):
        os.remove(out)
    progress(f"[{corner}] one ngspice run: {len(vecs)} vectors, period {period} ns, both adders")
    t0 = time.monotonic()
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    with open(os.path.join(workdir, "cmp.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "cmp.spice"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                           env=env, timeout=7200)
    secs = time.monotonic() - t0
    if r.returncode != 0 or not os.path.isfile(out):
        raise CompareError(f"ngspice failed (exit {r.returncode}); see {workdir}/cmp.log")
    ts, cols = sim.read_wrdata(out, len(outs))
    ts = [t * 1e9 for t in ts]
    idx = {n: i for i, n in enumerate(outs)}
    n = len(vecs)
    if len(ts) < n * SAMPLES + 1:
        raise CompareError(f"{out}: {len(ts)} samples, expected {n * SAMPLES + 1}")
    problems = []
    worst = {"ours": (0.0, None), "fa1": (0.0, None)}
    ripple = {"ours": [], "fa1": []}
    for k in range(n):
        a, b, ci = vecs[k]
        s_exp, co_exp = sim.expected(a, b, ci)
        end = (k + 1) * SAMPLES
        row = {m: cols[idx[m]][end] for m in outs}
        so = sum((row[sim.node(f"S[{i}]")] > vdd / 2) << i for i in range(8))
        sf = sum((row[f"fn_s{i}"] > vdd / 2) << i for i in range(8))
        co = int(row[sim.node("CO")] > vdd / 2)
        cf = int(row["fn_co"] > vdd / 2)
        if (so, co) != (s_exp, co_exp):
            problems.append(f"ours k={k} {vecs[k]}: S={so} CO={co}, expected {s_exp} {co_exp}")
        if (sf, cf) != (s_exp, co_exp):
            problems.append(f"fa1 k={k} {vecs[k]}: S={sf} CO={cf}, expected {s_exp} {co_exp}")
        if k == 0:
            continue
        t_in = k * period + sim.EDGE_AT + sim.EDGE / 2
        lo, hi = k * SAMPLES, end + 1
        tw = ts[lo:hi]
        for who, nodes in (("ours", [sim.node("CO"), sim.node("CO_N")]), ("fa1", ["fn_co"])):
            tc = [_cross_last(tw, cols[idx[m]][lo:hi], vdd / 2) for m in nodes]
            tc = [t for t in tc if t is not None and t > t_in]
            if tc:
                d = max(tc) - t_in
                if d > worst[who][0]:
                    worst[who] = (d, k)
                pa, pb, pc = vecs[k - 1]
                if (a ^ b) == 0xFF and (pa, pb) == (a, b) and pc != ci:
                    ripple[who].append(d)
    ntrans = n - 1
    def energy(node):
        q = cols[idx[node]]
        return (q[n * SAMPLES] - q[SAMPLES]) * CINT
    e = dict(ours_supply=energy("qo") * vdd, fa1_supply=energy("qf") * vdd,
             ours_inputs=energy("eo") * vdd, fa1_inputs=energy("ef") * vdd)
    per_op = {k: v / ntrans * 1e15 for k, v in e.items()}          # fJ per operation
    fw, fh = kit_size(FA)
    tw_, th_ = kit_size("sky130_fd_sc_hd__tapvpwrvgnd_1")
    g = load("gds")
    res = dict(ok=not problems, corner=corner, vdd=vdd, temp=temp, vectors=n, period_ns=period,
               samples=SAMPLES, spice_seconds=round(secs, 1), problems=problems[:40],
               worst_carry_ns={k: round(v[0], 4) for k, v in worst.items()},
               worst_carry_vector={k: (vecs[v[1]] if v[1] is not None else None) for k, v in worst.items()},
               ripple_ci_co_ns={k: dict(n=len(v), worst=round(max(v), 4) if v else None,
                                        mean=round(sum(v) / len(v), 4) if v else None)
                                for k, v in ripple.items()},
               energy_fj_per_op={k: round(v, 2) for k, v in per_op.items()},
               area_um2=dict(ours=round(g["macro_W"] / 1000 * ROW_UM, 3) if g else None,
                             ours_no_taps=round((g["macro_W"] - _taps(g) * R("row", "site")) / 1000 * ROW_UM, 3)
                             if g else None,
                             fa1_x8=round(8 * fw * fh, 3), fa1_x8_with_2_taps=round((8 * fw + 2 * tw_) * fh, 3)),
               fa1_cell=f"{fw} x {fh} um")
    save(f"compare_{corner}", res)
    progress(f"[{corner}] {secs:.0f} s: ours worst carry {res['worst_carry_ns']['ours']} ns, fa1 "
             f"{res['worst_carry_ns']['fa1']} ns; energy/op {res['energy_fj_per_op']}; "
             f"{'PASS' if res['ok'] else 'FAIL'}")
    return res


def report(out=REPORT):
    rs = {c: load(f"compare_{c}") for c in PERIOD}
    if not all(rs.values()):
        raise CompareError("run `python -m nesttile.macro.compare --corner tt` and `--corner ss` first")
    L = ["# nt_dcv__adder8 vs an 8-bit ripple of sky130_fd_sc_hd__fa_1",
         "",
         "Generated by `python -m nesttile.macro.compare report` from build/adder8/res/compare_*.json.",
         "One ngspice run per corner holds both adders (separate supplies, same input vectors, "
         f"same {sim.LOAD_FF:g} fF on every output rail, ideal {sim.EDGE * 1000:.0f} ps input ramps).",
         "",
         "- ours: Magic R+C (extresist) extraction of the flattened macro layout; dual rail "
         "(34 input rails, 18 output rails).",
         f"- kit: 8 x {FA} chained COUT -> CIN, the kit's own schematic netlist read at run time from "
         "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (no wiring parasitics: this "
         "favours the kit); single rail (17 input rails, 9 output rails).",
         f"- vectors: the fixed CI subset ({rs['tt']['vectors']} vectors: all 256 full-ripple cases B = ~A with CI "
         "0 -> 1 -> next A, corner patterns, seeded random); both adders' S and CO checked at every strobe.",
         "",
         "| corner | adder | worst carry delay ns (vector) | full-ripple CI->CO ns worst / mean | "
         "supply energy fJ/op | input-source energy fJ/op | area um2 | function |",
         "|---|---|---|---|---|---|---|---|"]
    for c in PERIOD:
        r = rs[c]
        for who, name, area in (("ours", "nt_dcv__adder8", f"{r['area_um2']['ours']} (incl. 9 taps; "
                                 f"{r['area_um2']['ours_no_taps']} without)"),
                                ("fa1", f"8 x fa_1", f"{r['area_um2']['fa1_x8']} (+2 taps: "
                                 f"{r['area_um2']['fa1_x8_with_2_taps']})")):
            rp = r["ripple_ci_co_ns"][who]
            bad = [p for p in r["problems"] if p.startswith(who)]
            L.append(f"| {c} ({r['vdd']} V, {r['temp']:g} C) | {name} | {r['worst_carry_ns'][who]} "
                     f"({tuple(r['worst_carry_vector'][who]) if r['worst_carry_vector'][who] else '-'}) | "
                     f"{rp['worst']} / {rp['mean']} (n={rp['n']}) | "
                     f"{r['energy_fj_per_op'][who + '_supply']} | {r['energy_fj_per_op'][who + '_inputs']} | "
                     f"{area} | {'correct' if not bad else f'{len(bad)} wrong'} |")
    L += ["",
          "Delay: input-edge midpoint to the last 50 % crossing of the carry output within the period "
          f"(ours: the later of CO and CO_N), sampled every period/{SAMPLES} and interpolated.  "
          "Energy: charge from each adder's own supply integrated by the simulator (B-source integrator) "
          "times VDD, from the end of the first vector to the end of the last, divided by the number of "
          "vector changes; the input column is the charge the input sources pushed into the adder's input "
          "pins times VDD, i.e. what CMOS drivers of those pins would draw (dual rail drives twice the pins).",
          f"Kit cell size from its LEF: {rs['tt']['fa1_cell']}.",
          "",
          "```",
          "python -m nesttile.macro.compare --corner tt",
          "python -m nesttile.macro.compare --corner ss",
          "python -m nesttile.macro.compare report",
          "```",
          ""]
    with open(out, "w") as f:
        f.write("\n".join(L))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.macro.compare")
    ap.add_argument("what", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--corner", choices=sorted(PERIOD))
    ap.add_argument("--out", default=REPORT, help="report path (with `report`)")
    a = ap.parse_args(argv)
    try:
        if a.what == "report":
            print(report(a.out))
            return 0
        if not a.corner:
            ap.error("--corner is required")
        r = measure(a.corner, path("compare", a.corner))
        return 0 if r["ok"] else 1
    except (CompareError, ProofError, sim.SimError, PdkMissing) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
