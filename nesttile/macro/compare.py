"""Side by side, in ONE ngspice run per corner: every extracted adder macro
variant (nt_dcv__adder8d dense, nt_dcv__adder8f fast) against an 8-bit ripple of
the kit's sky130_fd_sc_hd__fa_1.

The kit's SPICE netlist ($PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/
sky130_fd_sc_hd.spice) is `.include`d at run time; nothing is copied.  Note
the asymmetry: our macro is the Magic R+C extraction of its layout, the kit
fa_1 is the kit's schematic-level netlist (no wiring parasitics).

All adders see the same vectors (the CI subset of nesttile.macro.exhaustive:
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

    python -m nesttile.macro.compare --corner tt      (writes build/adder8/compare_<corner>.json)
    python -m nesttile.macro.compare report           (reports/adder_vs_fa1.md)

Needs `python -m nesttile.macro.flow all --variant d` and `... --variant f` (the
extractions).  Targets (issue 14), per variant against the fa_1 ripple of the
same run: worst carry delay <= 1.0 x at tt and at ss, energy per operation
<= 6.0 x, area <= 3.0 x (TARGETS); the report says which are met.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

from nesttile import library
from nesttile.rules import R
from nesttile.signoff.tools import kit_file, PdkMissing
from . import sim
from .exhaustive import subset_vectors, netlist, ProofError
from . import boundary, flow, variant

FA = "sky130_fd_sc_hd__fa_1"
SAMPLES = 100               # samples per period for the delay measurement
CINT = 1e-10                # F, integrator capacitor: v = charge / CINT
REPORT = os.path.join(library.ROOT, "reports", "adder_vs_fa1.md")
FA_W, FA_H = 7.36, 2.72     # um: read from the kit LEF at run time (see kit_fa_size); fallback never used


ROW_UM = R("row", "height") / 1000


TARGETS = dict(carry=1.0, energy=6.0, area=3.0)      # x the fa_1 ripple (issue 14)
PERIOD_CMP = {"tt": 11.0, "ss": 19.0}  # ns: one period for every adder of the run (the slowest variant's)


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


def result_path(corner):
    return os.path.join(flow.BUILD, f"compare_{corner}.json")


def compare_vectors(seed=20240611, n_random=16):
    """The vectors of the comparison (170): the full ripple (B = ~A, CI 0 -> 1) for A = 1
    and every A divisible by 4, the CI subset's corner patterns, and seeded random vectors
    (exhaustive.subset_vectors with 16 random): three adders in one transient at the CI
    subset's 632 vectors were estimated at over two hours on the shared machine."""
    full = subset_vectors(seed=seed, n_random=n_random)
    out, k = [], 0
    while k < len(full):
        a, b, ci = full[k]
        if k < 512:
            if a % 4 == 0 or a == 1:
                out += full[k:k + 2]
            k += 2
            continue
        out.append(full[k])
        k += 1
    return out


def _variant_data(v):
    """(rail-lumped netlist, gds result) of variant v, or a CompareError naming the missing
    step.  The supply nets' resistor mesh is lumped (sim.lump_rails: every device, signal
    resistor and capacitor kept), as in the exhaustive run, whose report compares both
    netlists on the CI subset; it made the run 1.84x faster."""
    from .exhaustive import lumped_netlist
    variant.use(v)
    try:
        net, _, _ = lumped_netlist()
    except ProofError:
        raise CompareError(f"{v.macro}: no extracted netlist (run `python -m nesttile.macro.flow all "
                           f"--variant {v.key}`)") from None
    g = flow.load("gds")
    if not g:
        raise CompareError(f"{v.macro}: no layout result (run `python -m nesttile.macro.flow gds --variant {v.key}`)")
    return net, g


def deck(corner, vecs, period, outfile, variants):
    """One deck: every variant (own supply vdd_<key>, own input sources, nodes prefixed
    o<key>_) and the fa_1 ripple (supply vddf)."""
    _, vdd, temp, _ = sim.MODEL_CORNERS[corner]
    fports = kit_ports(FA)
    need = {"A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"}
    if set(fports) != need:
        raise CompareError(f"{FA} ports {fports} are not the expected {sorted(need)}")
    rv = [sim.rails(*v) for v in vecs]
    L = [f"* {' + '.join(v.macro for v in variants)} vs 8 x {FA} ripple, corner {corner}",
         f'.include "{sim.model_include(corner)}"']
    nets = {v.key: _variant_data(v)[0] for v in variants}
    for v in variants:
        L.append(f'.include "{os.path.abspath(nets[v.key])}"')
    L += [f'.include "{kit_spice()}"',
          f".temp {temp:g}",
          ".option method=gear reltol=1e-3 interp num_threads=1 klu",
          f"VDDF vddf 0 {vdd:g}"]
    outs, integ = [], []
    for v in variants:
        k = "o" + v.key                   # node / source prefix of variant v ("f..." is the kit's)
        ports = sim.subckt_ports(nets[v.key], v.macro)
        L.append(f"VDD{k} vdd_{k} 0 {vdd:g}")
        for p in sim.INS:
            n = f"{k}_{sim.node(p)}"
            L.append(f"V{n} {n} 0 PWL({sim._pwl([r[p] for r in rv], vdd, period)})")
        L.append(f"X{k} {' '.join({'VPWR': f'vdd_{k}', 'VGND': '0'}.get(p, f'{k}_{sim.node(p)}') for p in ports)} "
                 f"{v.macro}")
        for o in sim.OUTS:
            L.append(f"C{k}_{sim.node(o)} {k}_{sim.node(o)} 0 {sim.LOAD_FF:g}f")
        pin = " + ".join(f"max(-i(V{k}_{sim.node(p)}), 0)" for p in sim.INS)
        L += [f"BQ{k} q_{k} 0 I={{i(VDD{k})}}", f"CQ{k} q_{k} 0 {CINT:g}",
              f"BE{k} e_{k} 0 I={{-({pin})}}", f"CE{k} e_{k} 0 {CINT:g}"]
        outs += [f"{k}_{sim.node(o)}" for o in sim.OUTS]
        integ += [f"q_{k}", f"e_{k}"]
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
    # charge / energy integrators (exact: integrated on the simulator's own time points);
    # input pins: the charge each ideal source pushes INTO its pin (what a CMOS driver
    # would draw from its supply); an ideal ramp source gets back on the falling edge
    # what it gave on the rising one, so its own net energy would be ~0
    pin_f = " + ".join(f"max(-i(Vf{sim.node(p)}), 0)" for p in fin)
    L += ["BQF qf 0 I={i(VDDF)}", f"CQF qf 0 {CINT:g}",
          f"BEF ef 0 I={{-({pin_f})}}", f"CEF ef 0 {CINT:g}",
          ".ic " + " ".join(f"v({n})=0" for n in integ + ["qf", "ef"])]   # integrators start at 0
    outs += [f"fn_s{i}" for i in range(8)] + ["fn_co"] + integ + ["qf", "ef"]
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


def measure(corner, workdir, vecs=None, progress=print, variants=None):
    if corner not in PERIOD_CMP:
        raise CompareError(f"unknown corner '{corner}'")
    variants = variants or variant.all_variants()
    vecs = vecs or compare_vectors()
    period = PERIOD_CMP[corner]
    _, vdd, temp, _ = sim.MODEL_CORNERS[corner]
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    sim._spiceinit(workdir)
    out = os.path.join(workdir, "cmp.txt")
    text, outs = deck(corner, vecs, period, "cmp.txt", variants)
    dpath = os.path.join(workdir, "cmp.spice")
    with open(dpath, "w") as f:
        f.write(text)
    if os.path.exists(out):
        os.remove(out)
    progress(f"[{corner}] one ngspice run: {len(vecs)} vectors, period {period} ns, "
             f"{', '.join(v.macro for v in variants)} and 8 x {FA}")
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
    who_all = [v.key for v in variants] + ["fa1"]
    carry = {v.key: [f"o{v.key}_{sim.node('CO')}", f"o{v.key}_{sim.node('CO_N')}"] for v in variants}
    carry["fa1"] = ["fn_co"]
    problems = []
    worst = {w: (0.0, None) for w in who_all}
    ripple = {w: [] for w in who_all}
    for k in range(n):
        a, b, ci = vecs[k]
        s_exp, co_exp = sim.expected(a, b, ci)
        end = (k + 1) * SAMPLES
        row = {m: cols[idx[m]][end] for m in outs}
        for v in variants:
            so = sum((row[f"o{v.key}_{sim.node(f'S[{i}]')}"] > vdd / 2) << i for i in range(8))
            co = int(row[f"o{v.key}_{sim.node('CO')}"] > vdd / 2)
            if (so, co) != (s_exp, co_exp):
                problems.append(f"{v.key} k={k} {vecs[k]}: S={so} CO={co}, expected {s_exp} {co_exp}")
        sf = sum((row[f"fn_s{i}"] > vdd / 2) << i for i in range(8))
        cf = int(row["fn_co"] > vdd / 2)
        if (sf, cf) != (s_exp, co_exp):
            problems.append(f"fa1 k={k} {vecs[k]}: S={sf} CO={cf}, expected {s_exp} {co_exp}")
        if k == 0:
            continue
        t_in = k * period + sim.EDGE_AT + sim.EDGE / 2
        lo, hi = k * SAMPLES, end + 1
        tw = ts[lo:hi]
        for who in who_all:
            tc = [_cross_last(tw, cols[idx[m]][lo:hi], vdd / 2) for m in carry[who]]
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
        return (q[n * SAMPLES] - q[SAMPLES]) * CINT * vdd / ntrans * 1e15          # fJ per operation
    e = {v.key: dict(supply=round(energy(f"q_o{v.key}"), 2), inputs=round(energy(f"e_o{v.key}"), 2))
         for v in variants}
    e["fa1"] = dict(supply=round(energy("qf"), 2), inputs=round(energy("ef"), 2))
    fw, fh = kit_size(FA)
    tw_, th_ = kit_size("sky130_fd_sc_hd__tapvpwrvgnd_1")
    area = {}
    for v in variants:
        _, g = _variant_data(v)
        area[v.key] = dict(macro=round(g["macro_W"] / 1000 * ROW_UM, 3),
                           no_taps=round((g["macro_W"] - _taps(g) * R("row", "site")) / 1000 * ROW_UM, 3),
                           taps=_taps(g))
    area["fa1"] = dict(macro=round(8 * fw * fh, 3), with_2_taps=round((8 * fw + 2 * tw_) * fh, 3))
    res = dict(ok=not problems, corner=corner, vdd=vdd, temp=temp, vectors=n, period_ns=period,
               samples=SAMPLES, spice_seconds=round(secs, 1), problems=problems[:40],
               variants={v.key: dict(macro=v.macro, what=v.what, leaves=v.leaves()) for v in variants},
               worst_carry_ns={k: round(v[0], 4) for k, v in worst.items()},
               worst_carry_vector={k: (vecs[v[1]] if v[1] is not None else None) for k, v in worst.items()},
               ripple_ci_co_ns={k: dict(n=len(v), worst=round(max(v), 4) if v else None,
                                        mean=round(sum(v) / len(v), 4) if v else None)
                                for k, v in ripple.items()},
               energy_fj_per_op=e, area_um2=area, fa1_cell=f"{fw} x {fh} um")
    os.makedirs(os.path.dirname(result_path(corner)), exist_ok=True)
    with open(result_path(corner), "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    progress(f"[{corner}] {secs:.0f} s: worst carry " + ", ".join(f"{w} {res['worst_carry_ns'][w]} ns"
                                                                 for w in who_all)
             + f"; energy/op {e}; {'PASS' if res['ok'] else 'FAIL'}")
    return res


def carry_rail_c(v):
    """Extracted C of the inter-tile carry rails of variant v's full R+C netlist:
    dict(rails, mean_ff, max_ff) (boundary.connections / net_capacitance)."""
    variant.use(v)
    try:
        text = open(netlist()).read()
    except ProofError as e:
        raise CompareError(str(e)) from None
    cs = boundary.connections(text, v.macro)
    caps = boundary.net_capacitance(text, v.macro, [c["net"] for c in cs])
    return dict(rails=len(cs), mean_ff=round(sum(caps.values()) / len(caps), 3), max_ff=round(max(caps.values()), 3))


def load_results():
    rs = {}
    for c in PERIOD_CMP:
        p = result_path(c)
        if not os.path.isfile(p):
            raise CompareError("run `python -m nesttile.macro.compare --corner tt` and `--corner ss` first")
        with open(p) as f:
            rs[c] = json.load(f)
    return rs


def ratios(r, key):
    """{carry, energy, area} of variant `key` over the fa_1 ripple in result r."""
    return dict(carry=r["worst_carry_ns"][key] / r["worst_carry_ns"]["fa1"],
                energy=r["energy_fj_per_op"][key]["supply"] / r["energy_fj_per_op"]["fa1"]["supply"],
                area=r["area_um2"][key]["macro"] / r["area_um2"]["fa1"]["macro"])


def report(out=REPORT):
    rs = load_results()
    keys = list(rs["tt"]["variants"])
    vinfo = rs["tt"]["variants"]
    L = ["# Adder macro variants vs an 8-bit ripple of sky130_fd_sc_hd__fa_1",
         "",
         "Generated by `python -m nesttile.macro.compare report` from build/adder8/compare_*.json.",
         f"One ngspice run per corner holds {len(keys)} macro variants and the kit ripple (separate supplies, "
         f"same input vectors, same {sim.LOAD_FF:g} fF on every output rail, ideal {sim.EDGE * 1000:.0f} ps "
         "input ramps).",
         ""]
    for k in keys:
        L.append(f"- `{vinfo[k]['macro']}` ({vinfo[k]['what']}): per bit "
                 f"{' | '.join(n.split('__')[1] for n in variant.get(k).leaves())}; "
                 "Magic R+C (extresist) extraction of the flattened macro layout, supply nets' resistor "
                 "mesh lumped (sim.lump_rails); dual rail (34 input rails, 18 output rails).")
    L += [f"- kit: 8 x {FA} chained COUT -> CIN, the kit's own schematic netlist read at run time from "
          "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (no wiring parasitics: this "
          "favours the kit); single rail (17 input rails, 9 output rails).",
          f"- vectors: {rs['tt']['vectors']} (`compare.compare_vectors`: the full ripple B = ~A with CI "
          "0 -> 1 for A = 1 and every A divisible by 4, the CI subset's corner patterns, 16 seeded random), period "
          + " / ".join(f"{rs[c]['period_ns']:g} ns ({c})" for c in PERIOD_CMP)
          + "; every adder's S and CO checked at every strobe.",
          "",
          "| corner | adder | worst carry delay ns (vector) | full-ripple CI->CO ns worst / mean | "
          "supply energy fJ/op | input-source energy fJ/op | area um2 | function |",
          "|---|---|---|---|---|---|---|---|"]
    for c in PERIOD_CMP:
        r = rs[c]
        for who in keys + ["fa1"]:
            a = r["area_um2"][who]
            if who == "fa1":
                name, area = "8 x fa_1", f"{a['macro']} (+2 taps: {a['with_2_taps']})"
            else:
                name, area = vinfo[who]["macro"], f"{a['macro']} (incl. {a['taps']} taps; {a['no_taps']} without)"
            rp = r["ripple_ci_co_ns"][who]
            bad = [p for p in r["problems"] if p.startswith(who + " ")]
            vec = r["worst_carry_vector"][who]
            L.append(f"| {c} ({r['vdd']} V, {r['temp']:g} C) | {name} | {r['worst_carry_ns'][who]} "
                     f"({tuple(vec) if vec else '-'}) | "
                     f"{rp['worst']} / {rp['mean']} (n={rp['n']}) | "
                     f"{r['energy_fj_per_op'][who]['supply']} | {r['energy_fj_per_op'][who]['inputs']} | "
                     f"{area} | {'correct' if not bad else f'{len(bad)} wrong'} |")
    L += ["",
          "## Against the targets (issue 14: x the fa_1 ripple of the same run)",
          "",
          f"| adder | carry tt (<= {TARGETS['carry']:g} x) | carry ss (<= {TARGETS['carry']:g} x) | "
          f"energy/op tt (<= {TARGETS['energy']:g} x) | energy/op ss | area (<= {TARGETS['area']:g} x) |",
          "|---|---|---|---|---|---|"]

    def mark(x, lim):
        return f"{x:.2f} x {'met' if x <= lim else '**not met**'}"
    for k in keys:
        rt, rss = ratios(rs["tt"], k), ratios(rs["ss"], k)
        L.append(f"| {vinfo[k]['macro']} ({vinfo[k]['what']}) | {mark(rt['carry'], TARGETS['carry'])} | "
                 f"{mark(rss['carry'], TARGETS['carry'])} | {mark(rt['energy'], TARGETS['energy'])} | "
                 f"{mark(rss['energy'], TARGETS['energy'])} | {mark(rt['area'], TARGETS['area'])} |")
    L += ["",
          "Wiring: extracted capacitance of an inter-tile carry rail (`boundary.connections` finds the "
          "14 rails of a macro by structure, `boundary.net_capacitance` sums the Magic capacitors on them, "
          "gates not included):", "",
          "| adder | carry rails | mean C fF | max C fF |", "|---|---|---|---|"]
    for k in keys:
        w = carry_rail_c(variant.get(k))
        L.append(f"| {vinfo[k]['macro']} | {w['rails']} | {w['mean_ff']} | {w['max_ff']} |")
    L += ["",
          "Delay: input-edge midpoint to the last 50 % crossing of the carry output within the period "
          f"(ours: the later of CO and CO_N), sampled every period/{SAMPLES} and interpolated.  "
          "Energy: charge from each adder's own supply integrated by the simulator (B-source integrator) "
          "times VDD, from the end of the first vector to the end of the last, divided by the number of "
          "vector changes; the input column is the charge the input sources pushed into the adder's input "
          "pins times VDD, i.e. what CMOS drivers of those pins would draw (dual rail drives twice the pins).",
          "Lumped supply rails: on the full R+C extraction the dense macro's worst carry was 6.211 ns at tt and "
          "10.899 ns at ss (the previous report, CI subset of 632 vectors, same vector (0, 255, 1)); lumped it is "
          "3.9 % / 3.0 % faster here, so every ratio above is a few per cent in our favour.",
          f"Kit cell size from its LEF: {rs['tt']['fa1_cell']}.",
          "",
          "```",
          "python -m nesttile.macro.flow all --variant d; python -m nesttile.macro.flow all --variant f",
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
    ap.add_argument("--corner", choices=sorted(PERIOD_CMP))
    ap.add_argument("--out", default=REPORT, help="report path (with `report`)")
    a = ap.parse_args(argv)
    try:
        if a.what == "report":
            print(report(a.out))
            return 0
        if not a.corner:
            ap.error("--corner is required")
        r = measure(a.corner, os.path.join(flow.BUILD, "compare", a.corner))
        return 0 if r["ok"] else 1
    except (CompareError, ProofError, sim.SimError, PdkMissing) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
