"""Macro-level NLDM characterisation of an adder macro variant (nt_dcv__adder8d,
nt_dcv__adder8f) on its extracted R+C netlist with ngspice, and the Liberty writer.

Method
------
* Input groups: CI (CI, CI_N), A[i] (A[i], A_N[i]), B[i] (B[i], B_N[i]).  A
  pair is ONE stimulus: both rails ramp at the same time, the other way round.
* Side state of a group (the worst path through the ripple): every bit above
  the group's bit propagates (A=1, B=0); for A[i] / B[i] the other operand bit
  of bit i is 0 and the carry into bit i is 1 (bits below generate: A=B=1; for
  i = 0, CI = 1); for CI every bit propagates.  Toggling the group then toggles
  S[i..7] and CO (both rails of each): one event samples every arc of the group.
* One ngspice process per corner, input slew and load holds an independent
  copy of the macro (own supply) per group: the true rail rises at T1 and falls
  at T1 + H (linear ramps of slew / 0.6 0-100 %, so 20-80 % equals the index
  value), the complement the other way.  Outputs sampled every DT ns (interp),
  delays from the pair's 50 % crossing to the LAST 50 % crossing of each output
  rail in the half period (sum rails glitch while the carry ripples), output
  transition 20-80 % around that last crossing.
* Arcs: the rails of a DCVSL pair are separate pins and the macro's sum is not
  unate in an operand once the carry is involved, so every arc is written
  `non_unate` with related_pin = both rails of the group; cell_rise/_fall of an
  output rail are its delays when it rises/falls (one of the two edges each).
* Input capacitance: charge into each input rail over its edges (B-source
  integrator on the source current, integrated on the simulator's own time
  points) / VDD, mean of both edges.  Leakage: static supply current of the
  copies before the first edge x VDD, mean.
* Grid: SLEWS x LOADS (3 x 3); corners tt and ss.

    python -m nesttile.macro.char --corner tt --variant f     (build/adder8/f/res/char_<corner>.json)
    python -m nesttile.macro.char liberty OUTDIR --variant f  (<macro>_<corner>.lib for every corner)
"""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from nesttile.char.models import CORNERS as MODEL_CORNERS
from nesttile import library
from nesttile.rules import R
from . import sim
from .exhaustive import PERIOD, netlist, ProofError
from .flow import load, path, save
from . import variant

SLEWS = (0.04, 0.15, 0.5)          # ns, 20-80 %
LOADS = (0.002, 0.005, 0.012)      # pF on every output rail
T1 = 0.2                           # ns
RAMP = 0.6
DT = 0.01                          # ns, sample step (and largest time step)
CINT = 1e-10
NB = 8


class CharError(RuntimeError):
    pass


def groups():
    return ["CI"] + [f"A{i}" for i in range(NB)] + [f"B{i}" for i in range(NB)]


def group_pins(g):
    if g == "CI":
        return "CI", "CI_N", 0
    i = int(g[1:])
    return f"{g[0]}[{i}]", f"{g[0]}_N[{i}]", i


def side_state(g):
    """Static rail values {port: 0/1} of every input except the group's pair, and
    the outputs that toggle [(output, value when the true rail is 1)]."""
    p, pn, i = group_pins(g)
    a, b, ci = 0, 0, 0
    if g == "CI":
        a, b = 0xFF, 0x00
    else:
        for j in range(NB):
            if j < i:
                a |= 1 << j
                b |= 1 << j         # generate: carry into bit i is 1
            elif j > i:
                a |= 1 << j         # propagate
        if i == 0:
            ci = 1
    r = sim.rails(a, b, ci)
    for q in (p, pn):
        r.pop(q)
    # outputs with the group at 0 and at 1
    def val(x):
        aa, bb, cc = a, b, ci
        if g == "CI":
            cc = x
        elif g[0] == "A":
            aa = a | (x << i)
        else:
            bb = b | (x << i)
        return sim.expected(aa, bb, cc)
    (s0, c0), (s1, c1) = val(0), val(1)
    tog = []
    for j in range(NB):
        if (s0 ^ s1) >> j & 1:
            tog.append((f"S[{j}]", (s1 >> j) & 1))
            tog.append((f"S_N[{j}]", 1 - ((s1 >> j) & 1)))
    if c0 != c1:
        tog.append(("CO", c1))
        tog.append(("CO_N", 1 - c1))
    return r, tog


def _deck(corner, si, lj, H, outfile, gs=None):
    _, vdd, temp, _ = MODEL_CORNERS[corner]
    net = netlist()
    MACRO = variant.current().macro
    ports = sim.subckt_ports(net, MACRO)
    ramp = SLEWS[si] / RAMP
    L = [f"* {MACRO} characterisation, corner {corner}, slew {SLEWS[si]} ns, load {LOADS[lj]} pF",
         f'.include "{sim.model_include(corner)}"',
         f'.include "{os.path.abspath(net)}"',
         f".temp {temp:g}",
         ".option method=gear reltol=1e-3 interp num_threads=1 klu",
         f"VHI vhi 0 {vdd:g}"]
    saves, copies = [], []
    pts = [(0, 0), (T1, 0), (T1 + ramp, 1), (T1 + H, 1), (T1 + H + ramp, 0)]
    for g in (gs or groups()):
        side, tog = side_state(g)
        p, pn, _ = group_pins(g)
        for cl in (LOADS[lj],):
            k = f"{g.lower()}_{lj}"
            L.append(f"VP{k} vp{k} 0 {vdd:g}")
            up = " ".join(f"{t:.4f}n {v * vdd:g}" for t, v in pts)
            dn = " ".join(f"{t:.4f}n {(1 - v) * vdd:g}" for t, v in pts)
            L.append(f"VI{k} ni{k} 0 PWL({up})")
            L.append(f"VJ{k} nj{k} 0 PWL({dn})")
            conn = []
            for q in ports:
                if q == "VPWR":
                    conn.append(f"vp{k}")
                elif q == "VGND":
                    conn.append("0")
                elif q == p:
                    conn.append(f"ni{k}")
                elif q == pn:
                    conn.append(f"nj{k}")
                elif q in side:
                    conn.append("vhi" if side[q] else "0")
                else:
                    conn.append(f"o{k}_{sim.node(q)}")
            L.append(f"X{k} {' '.join(conn)} {MACRO}")
            for o in sim.OUTS:
                L.append(f"C{k}_{sim.node(o)} o{k}_{sim.node(o)} 0 {cl}p")
            # charge into the two input rails (exact integrators)
            L.append(f"BQI{k} qi{k} 0 I={{i(VI{k})}}")
            L.append(f"CQI{k} qi{k} 0 {CINT:g}")
            L.append(f"BQJ{k} qj{k} 0 I={{i(VJ{k})}}")
            L.append(f"CQJ{k} qj{k} 0 {CINT:g}")
            L.append(f".ic v(qi{k})=0 v(qj{k})=0")      # integrators: no DC path, start at 0
            names = [f"o{k}_{sim.node(o)}" for o, _ in tog]
            saves += [f"ni{k}"] + names + [f"qi{k}", f"qj{k}"]
            copies.append(dict(k=k, g=g, lj=lj, tog=tog))
    tstop = T1 + 2 * H
    L += [".control", "save " + " ".join(saves) + " " + " ".join(f"i(VP{c['k']})" for c in copies),
          f"tran {DT:g}n {tstop:g}n",
          f"wrdata {outfile} " + " ".join(f"v({n})" for n in saves) + " "
          + " ".join(f"i(VP{c['k']})" for c in copies),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", saves + [f"i(VP{c['k']})" for c in copies], copies


def _crossings(ts, vs, level):
    out = []
    for i in range(1, len(vs)):
        a, b = vs[i - 1] - level, vs[i] - level
        if (a < 0) != (b < 0):
            out.append(ts[i - 1] + (ts[i] - ts[i - 1]) * (-a) / (b - a))
    return out


def _deck_done(workdir, tag, out):
    """A deck of an earlier run that ended: its output exists and its log says done."""
    log = os.path.join(workdir, f"char_{tag}.log")
    if not (os.path.isfile(os.path.join(workdir, out)) and os.path.isfile(log)):
        return False
    with open(log, errors="replace") as f:
        return "done" in f.read()[-400:]


def run_corner(corner, workdir, progress=None, max_jobs=9, select=None, resume=False):
    """Characterise every (slew, load, group) deck, or only those in `select`
    [(si, lj, group)], which returns the raw measurements {key: {(si, lj): value}}
    instead (the CI arc re-simulation)."""
    progress = progress or (lambda s: print(s, flush=True))
    if corner not in PERIOD:
        raise CharError(f"unknown corner '{corner}'")
    _, vdd, temp, _ = MODEL_CORNERS[corner]
    H = variant.current().period[corner] + max(SLEWS) / RAMP
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    sim._spiceinit(workdir)
    jobs = []
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    t0 = time.monotonic()
    # one deck per (slew, load, input group): a deck holding all 17 copies of the
    # macro ran over 10x slower than the 17 decks one after the other (the
    # simulator's time steps and matrix grow together)
    for si in range(len(SLEWS)):
        for lj in range(len(LOADS)):
            for g in groups():
                if select is not None and (si, lj, g) not in select:
                    continue
                tag = f"{si}_{lj}_{g.lower()}"
                out = f"char_{tag}.txt"
                text, cols, copies = _deck(corner, si, lj, H, out, [g])
                deck = os.path.join(workdir, f"char_{tag}.spice")
                if resume and _deck_done(workdir, tag, out) and open(deck).read() == text:
                    jobs.append((si, tag, out, cols, copies, True))      # same deck, already run
                    continue
                with open(deck, "w") as f:
                    f.write(text)
                if os.path.exists(os.path.join(workdir, out)):
                    os.remove(os.path.join(workdir, out))
                jobs.append((si, tag, out, cols, copies, False))
    kept = sum(1 for j in jobs if j[5])
    progress(f"[{corner}] {len(jobs)} ngspice decks (one macro copy each), {max_jobs} at a time"
             + (f"; {kept} kept from the interrupted run (--resume)" if kept else ""))
    done = []

    def one(job):
        si, tag, out, cols, copies, ran = job
        if ran:
            return 0, os.path.join(workdir, f"char_{tag}.log")
        with open(os.path.join(workdir, f"char_{tag}.log"), "w") as log:
            rc = subprocess.call(["ngspice", "-b", f"char_{tag}.spice"], cwd=workdir, stdout=log,
                                 stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL)
        done.append(tag)
        if len(done) % 17 == 0 or len(done) == len(jobs):
            progress(f"[{corner}] {len(done)}/{len(jobs)} decks done ({time.monotonic() - t0:.0f} s)")
        return rc, log.name
    with ThreadPoolExecutor(max_workers=max(1, max_jobs)) as ex:
        rcs = list(ex.map(one, jobs))
    res = {}
    for (si, tag, out, cols, copies, _), (rc, logname) in zip(jobs, rcs):
        if rc != 0:
            raise CharError(f"ngspice char ({corner}, slew {SLEWS[si]}) failed; see {logname}")
        op = os.path.join(workdir, out)
        if not os.path.isfile(op):
            raise CharError(f"ngspice char ({corner}, slew {SLEWS[si]}) wrote no {out}; see {logname}")
        ts, data = sim.read_wrdata(op, len(cols))
        ts = [t * 1e9 for t in ts]
        idx = {c: i for i, c in enumerate(cols)}
        t_rise, t_fall = T1 + SLEWS[si] / RAMP / 2, T1 + H + SLEWS[si] / RAMP / 2
        i_mid = next(n for n, t in enumerate(ts) if t >= T1 + H)
        i0 = next(n for n, t in enumerate(ts) if t >= T1 - 0.05)
        for c in copies:
            k = c["k"]
            for o, v1 in c["tog"]:
                vs = data[idx[f"o{k}_{sim.node(o)}"]]
                for edge, lo, hi, tin in (("rise", 0, i_mid, t_rise), ("fall", i_mid, len(ts), t_fall)):
                    # the true input rail rises in the first half: the output goes to v1
                    out_rises = (v1 == 1) == (edge == "rise")
                    cr = [t for t in _crossings(ts[lo:hi], vs[lo:hi], vdd / 2) if t > tin]
                    if not cr:
                        raise CharError(f"{corner} slew {SLEWS[si]}: {o} of copy {k} never crossed 50 % "
                                        f"in the {edge} half period")
                    tc = cr[-1]
                    a20 = _crossings(ts[lo:hi], vs[lo:hi], 0.2 * vdd)
                    a80 = _crossings(ts[lo:hi], vs[lo:hi], 0.8 * vdd)
                    first, second = (a20, a80) if out_rises else (a80, a20)
                    before = [t for t in first if t <= tc]
                    after = [t for t in second if t >= tc]
                    if not before or not after:
                        raise CharError(f"{corner} slew {SLEWS[si]}: {o} of copy {k}: no full 20-80 % "
                                        f"transition around its last 50 % crossing")
                    tr = after[0] - before[-1]
                    end = hi - 1
                    if abs(vs[end] - (vdd if out_rises else 0.0)) > 0.15 * vdd:
                        raise CharError(f"{corner} slew {SLEWS[si]}: {o} of copy {k} not settled at the end "
                                        f"of the {edge} half period ({vs[end]:.2f} V)")
                    key = (c["g"], o, "cell_rise" if out_rises else "cell_fall")
                    res.setdefault(key, {})[(si, c["lj"])] = tc - tin
                    key = (c["g"], o, "rise_transition" if out_rises else "fall_transition")
                    res.setdefault(key, {})[(si, c["lj"])] = abs(tr)
            # input charge, both rails, both edges
            for rail, q in (("p", f"qi{k}"), ("n", f"qj{k}")):
                qv = data[idx[q]]
                dq = abs(qv[i_mid] - qv[i0]) * CINT + abs(qv[-1] - qv[i_mid]) * CINT
                res.setdefault((c["g"], rail, "cap"), []).append(dq / 2 / vdd * 1e12)   # pF
            iv = data[idx[f"i(VP{k})"]][i0]
            res.setdefault(("leak",), []).append(abs(iv) * vdd * 1e9)                  # nW
    secs = time.monotonic() - t0
    if select is not None:
        return res
    arcs = {}
    for key, v in res.items():
        if len(key) == 3 and key[2] not in ("cap",):
            g, o, t = key
            arcs.setdefault(g, {}).setdefault(o, {})[t] = [[round(v[(si, lj)], 5) for lj in range(len(LOADS))]
                                                          for si in range(len(SLEWS))]
    caps = {}
    for key, v in res.items():
        if len(key) == 3 and key[2] == "cap":
            g, rail, _ = key
            p, pn, _ = group_pins(g)
            caps[p if rail == "p" else pn] = round(sum(v) / len(v), 6)
    leak = res[("leak",)]
    out = dict(ok=True, corner=corner, vdd=vdd, temp=temp, slews=list(SLEWS), loads=list(LOADS),
               half_period_ns=H, seconds=round(secs, 1), arcs=arcs, caps=caps,
               leakage_nw=round(sum(leak) / len(leak), 4))
    save(f"char_{corner}", out)
    progress(f"[{corner}] characterised in {secs:.0f} s: {sum(len(v) for v in arcs.values())} arcs")
    return out


# ---------------------------------------------------------------- Liberty
def _tab(name, v, ind):
    sep = ", \\\n" + ind + "            "
    rows = sep.join('"' + ", ".join(f"{x:.6f}" for x in r) + '"' for r in v)
    return [f"{ind}{name} (\"del_3x3\") {{",
            f"{ind}    index_1 (\"{', '.join(f'{s:.4f}' for s in SLEWS)}\");",
            f"{ind}    index_2 (\"{', '.join(f'{c:.4f}' for c in LOADS)}\");",
            f"{ind}    values ({rows});",
            f"{ind}}}"]


def liberty(corner, c=None):
    c = c or load(f"char_{corner}")
    if not c:
        raise CharError(f"no characterisation for {corner}: run `python -m nesttile.macro.char --corner {corner}`")
    lname = MODEL_CORNERS[corner][3]
    vdd = c["vdd"]
    g = load("gds")
    if not g:
        raise CharError("no macro layout result: run `python -m nesttile.macro.flow gds` first")
    area = round(g["macro_W"] / 1000 * R("row", "height") / 1000, 4)
    MACRO = variant.current().macro
    L = [f'library ("{MACRO}_{lname}") {{',
         f"    /* {MACRO}: 8-bit dual-rail ripple adder macro, corner {corner} ({vdd} V, {c['temp']:g} C).",
         "       Characterised by nesttile.macro.char with ngspice on the Magic R+C extraction of the",
         "       macro; arcs non_unate (see nesttile/macro/char.py for the side states). */",
         '    technology ("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
         '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit (1.0, "pf");',
         f'    default_operating_conditions : "{lname}";',
         f'    operating_conditions ("{lname}") {{',
         f"        voltage : {vdd};", "        process : 1.0;", f"        temperature : {c['temp']};",
         '        tree_type : "balanced_tree";', "    }",
         f"    nom_voltage : {vdd};", "    nom_process : 1.0;", f"    nom_temperature : {c['temp']};",
         "    input_threshold_pct_rise : 50.0;", "    input_threshold_pct_fall : 50.0;",
         "    output_threshold_pct_rise : 50.0;", "    output_threshold_pct_fall : 50.0;",
         "    slew_lower_threshold_pct_rise : 20.0;", "    slew_upper_threshold_pct_rise : 80.0;",
         "    slew_lower_threshold_pct_fall : 20.0;", "    slew_upper_threshold_pct_fall : 80.0;",
         "    slew_derate_from_library : 1.0;",
         f'    voltage_map ("VPWR", {vdd});', '    voltage_map ("VGND", 0.0);',
         '    lu_table_template ("del_3x3") {',
         '        variable_1 : "input_net_transition";',
         '        variable_2 : "total_output_net_capacitance";',
         '        index_1 ("1, 2, 3");', '        index_2 ("1, 2, 3");', "    }",
         '    type ("bus8") {', '        base_type : "array";', '        data_type : "bit";',
         "        bit_width : 8;", "        bit_from : 7;", "        bit_to : 0;", "        downto : true;", "    }",
         f'    cell ("{MACRO}") {{',
         f"        area : {area};",
         "        dont_touch : true;", "        dont_use : true;",
         f"        cell_leakage_power : {c['leakage_nw']};",
         '        pg_pin ("VPWR") {', '            pg_type : "primary_power";', '            voltage_name : "VPWR";', "        }",
         '        pg_pin ("VGND") {', '            pg_type : "primary_ground";', '            voltage_name : "VGND";', "        }"]

    def comp(name):
        """The other rail of a dual-rail pair (A[3] <-> A_N[3], CO <-> CO_N)."""
        base, _, idx = name.partition("[")
        other = base[:-2] if base.endswith("_N") else base + "_N"
        return other + ("[" + idx if idx else "")

    def in_pin(name, ind):
        cap = c["caps"][name]
        return [f'{ind}pin ("{name}") {{', f'{ind}    direction : "input";', f"{ind}    capacitance : {cap:.6f};",
                f'{ind}    complementary_pin : "{comp(name)}";',
                f'{ind}    related_power_pin : "VPWR";', f'{ind}    related_ground_pin : "VGND";', f"{ind}}}"]

    def out_pin(name, ind):
        X = [f'{ind}pin ("{name}") {{', f'{ind}    direction : "output";',
             f'{ind}    complementary_pin : "{comp(name)}";',
             f'{ind}    related_power_pin : "VPWR";', f'{ind}    related_ground_pin : "VGND";']
        for gname in groups():
            arcs = c["arcs"].get(gname, {}).get(name)
            if not arcs:
                continue
            p, pn, _ = group_pins(gname)
            X += [f"{ind}    timing () {{", f'{ind}        related_pin : "{p} {pn}";',
                  f'{ind}        timing_sense : "non_unate";', f'{ind}        timing_type : "combinational";']
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if t not in arcs:
                    raise CharError(f"{corner}: arc {gname} -> {name} has no {t} table")
                X += _tab(t, arcs[t], ind + "        ")
            X.append(f"{ind}    }}")
        X.append(f"{ind}}}")
        return X

    for bus in ("A", "A_N", "B", "B_N"):
        L += [f'        bus ("{bus}") {{', '            bus_type : "bus8";', '            direction : "input";']
        for i in range(NB):
            L += in_pin(f"{bus}[{i}]", "            ")
        L.append("        }")
    L += in_pin("CI", "        ") + in_pin("CI_N", "        ")
    for bus in ("S", "S_N"):
        L += [f'        bus ("{bus}") {{', '            bus_type : "bus8";', '            direction : "output";']
        for i in range(NB):
            L += out_pin(f"{bus}[{i}]", "            ")
        L.append("        }")
    L += out_pin("CO", "        ") + out_pin("CO_N", "        ")
    L += ["    }", "}", ""]
    return "\n".join(L)


LIB_TOL = 0.02
LIBDIR = os.path.join(library.ROOT, "macro", "adder8")
ARC_TOL = 0.10
ARC_DECK = (1, 1, "CI")      # middle slew, middle load, the carry-in group (the full ripple)


def committed_tables(lib_text):
    """{(output pin, related pin, table): [[values]]} from a Liberty text of ours."""
    import re
    out = {}
    pin = None
    related = None
    lines = lib_text.splitlines()
    i = 0
    while i < len(lines):
        ln = lines[i].strip()
        m = re.match(r'pin\s*\("?([^")]+)"?\)', ln)
        if m:
            pin = m.group(1)
        m = re.match(r'related_pin\s*:\s*"([^"]+)"', ln)
        if m:
            related = m.group(1)
        m = re.match(r'(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(', ln)
        if m and pin and related:
            vals = []
            j = i
            while "values" not in lines[j]:
                j += 1
            buf = ""
            while True:
                buf += lines[j]
                if ");" in lines[j]:
                    break
                j += 1
            rows = re.findall(r'"([^"]+)"', buf[buf.index("values"):])
            vals = [[float(x) for x in r.split(",")] for r in rows]
            out[(pin, related, m.group(1))] = vals
            i = j
        i += 1
    return out


def arc_simulate(corner, workdir):
    """Re-simulate ARC_DECK; the raw measurements of run_corner."""
    return run_corner(corner, workdir, lambda s: None, max_jobs=1, select=[ARC_DECK])


def arc_compare(res, lib_path):
    """Every delay/transition of ARC_DECK in `res` against the Liberty file lib_path."""
    si, lj, g = ARC_DECK
    if not os.path.isfile(lib_path):
        raise CharError(f"{lib_path}: missing (run `make adder-liberty`)")
    tabs = committed_tables(open(lib_path).read())
    p, pn, _ = group_pins(g)
    bad, worst, n = [], 0.0, 0
    for key, v in sorted(res.items()):
        if len(key) != 3 or key[0] != g or key[2] == "cap":
            continue
        _, o, t = key
        got = v[(si, lj)]
        found = [tabs[k] for k in ((o, f"{p} {pn}", t), (o, p, t), (o, pn, t)) if k in tabs]
        if not found:
            bad.append(f"{lib_path}: no {t} table of {o} related to {p}/{pn}")
            continue
        ref = found[0][si][lj]
        d = abs(got - ref) / max(abs(ref), 1e-9)
        worst = max(worst, d * 100)
        n += 1
        if d > ARC_TOL:
            bad.append(f"{o} {t} from {g} at slew {SLEWS[si]} ns, load {LOADS[lj]} pF: simulated {got:.4f} ns, "
                       f"Liberty {ref:.4f} ns ({d:.0%} off, limit {ARC_TOL:.0%})")
    if n == 0:
        bad.append("no arc compared")
    return dict(bad=bad, worst_pct=worst, compared=n, deck=f"{g} slew {SLEWS[si]} ns load {LOADS[lj]} pF")


def arc_check(corner, workdir, lib_path=None):
    """Re-simulate ARC_DECK and compare with the committed macro Liberty within ARC_TOL."""
    lib_path = lib_path or os.path.join(LIBDIR, lib_file(corner))
    if not os.path.isfile(lib_path):
        raise CharError(f"{lib_path}: missing (run `make adder-liberty`)")
    return arc_compare(arc_simulate(corner, workdir), lib_path)


def lib_file(corner):
    return f"{variant.current().macro}_{MODEL_CORNERS[corner][3]}.lib"


def check(outdir):
    """Regenerated macro Liberty files in outdir against the committed ones in
    macro/adder8/: same entries, every number within LIB_TOL (ngspice numbers)."""
    from nesttile.views.liberty import compare_files
    bad = []
    for corner in variant.current().lib_corners:
        bad += compare_files(os.path.join(LIBDIR, lib_file(corner)), os.path.join(outdir, lib_file(corner)), LIB_TOL)
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.macro.char")
    ap.add_argument("what", nargs="?", default="run", choices=["run", "liberty", "check", "arc"])
    ap.add_argument("outdir", nargs="?")
    ap.add_argument("--corner", choices=sorted(PERIOD))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice processes at a time")
    ap.add_argument("--resume", action="store_true",
                    help="keep the decks an interrupted run of the same netlist finished (same deck text, log done)")
    variant.add_argument(ap)
    a = ap.parse_args(argv)
    try:
        if a.variant:
            variant.use(a.variant)
        if a.what == "arc":
            r = arc_check(a.corner or "tt", path("arc", a.corner or "tt"))
            for b in r["bad"]:
                print(b, file=sys.stderr)
            print(f"macro arc re-simulation ({r['deck']}): {r['compared']} values, worst "
                  f"{r['worst_pct']:.1f} % from the committed Liberty (limit {ARC_TOL:.0%}): "
                  f"{'ok' if not r['bad'] else 'FAIL'}")
            return 1 if r["bad"] else 0
        if a.what == "check":
            bad = check(a.outdir or path("lib"))
            for b in bad:
                print(b, file=sys.stderr)
            print(f"macro liberty: {'committed files equal the regenerated ones' if not bad else 'DIFFER'} "
                  f"(tolerance {LIB_TOL:.0%})")
            return 1 if bad else 0
        if a.what == "liberty":
            outdir = a.outdir or LIBDIR
            os.makedirs(outdir, exist_ok=True)
            texts = {c: liberty(c) for c in variant.current().lib_corners}    # all or nothing written
            for corner, text in texts.items():
                p = os.path.join(outdir, lib_file(corner))
                with open(p, "w") as f:
                    f.write(text)
                print(p)
            return 0
        if not a.corner:
            ap.error("--corner is required")
        run_corner(a.corner, path("char", a.corner), max_jobs=a.jobs, resume=a.resume)
        return 0
    except (CharError, ProofError, sim.SimError, variant.UnknownVariant) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
