"""NLDM characterisation of one cell at one corner with ngspice.

    characterize(name, netlist, corner, workdir, slews=SLEWS, loads=LOADS) -> dict

Method
------
* Input groups: a dual-rail pair (A, A_N) is ONE stimulus: A and A_N ramp
  complementarily at the same time (A_N is never driven on its own).  A
  single-rail input is a group of one pin.
* Side states: for a switching group, the legal states of the other groups
  (pairs complementary) in which toggling the group changes an output are
  "sensitising" (found from the registry function).  They fall into classes
  by which outputs switch which way.
* Two ngspice processes per cell and corner, both with the trimmed model
  include (nesttile.char.models):
  1. probe (small): every (group, sensitising state) at the largest slew and
     load: the settle tail (input ramp midpoint -> output at 90 %) that sets
     the half periods below.
  2. grid: ALL slew x load points of EVERY sensitising state in ONE process
     (no state is dropped): one circuit per slew (sourced and run one after
     the other by a .control script), each with one independent copy of the
     cell per (group, state, load), with its own supply, input sources and
     loads (the same load on both rails of an output pair).  The true pin
     rises at T1 and falls at T1 + H_i (linear ramp 0-100 % = slew / 0.6, so
     the 20-80 % transition equals the index value); the complement rail
     ramps the other way at the same time.  Static copies, one per legal
     input vector, give the leakage.
     Time step: a free-standing PWL source puts breakpoints every 0.01 ns
     along the input ramps, thinning out to the 0.05 ns maximum step in the
     slow tails (delays within ~1 ps of a 2 ps-step reference).
* Measured (thresholds as in the kit: delay 50 %-50 %, transition 20-80 %):
  delay from the switching pair's 50 % crossing (both rails cross 50 % at the
  same instant) to each output rail's 50 % crossing, the output transition,
  the supply energy of the event, the charge into each input rail, and the
  output levels before the first edge (must equal the registry function, else
  CharError: the netlist is wrong) and at the end of each half period (must be
  within SETTLE of the rail; else the grid run is repeated once with 3x the
  margin, then CharError).
* Arcs (dual-rail): the two rails of an input pair are one signal, so every
  output rail is timed from BOTH rails of every pair it depends on (a DCVSL
  rail falls through the complement tree: and2's Y falls when A_N rises).
  The sense of output o in the true rail A is read off the function over the
  legal (complementary) vectors; A_N has the opposite sense (and2: A -> Y
  positive_unate, A_N -> Y negative_unate; xor2: both non_unate).  An event
  "A rises, A_N falls, Y rises" is a sample of A -> Y (rise) and of A_N -> Y
  (rise) as their senses allow.  Every table entry (delay, transition,
  internal power) is the WORST (largest) value over every sensitising side
  state and input edge that gives that output transition, point by point
  (no `when` arcs); the states and their delays at the reference point are in
  the arc's '<rise|fall>_comment', the slowest there in '<rise|fall>_side_state'.
* Power: switching_power_split_model convention of the kit: the internal
  energy of an output transition is the supply energy minus 1/2 C V^2 for each
  rail that switched (the tool adds 1/2 C V^2 per net toggle); a rising rail
  still short of VDD at the end of the window is credited C VDD (VDD - v_end).
  For an output pair (both rails switch in one event) the event's internal
  energy is split half to each rail's table.  Input capacitance per rail:
  |charge| / VDD into that rail's source, mean over all copies, rise and fall
  separately.
* Resolve time: per event, from the input pair's 50 % crossing until all
  output rails have crossed 50 % (max of the rail delays).  The cell value
  'resolve_time' is the worst over groups, edges and all states at the
  reference point result['resolve_ref'] (middle slew, middle load); full
  tables per group and edge are in result['resolve'].

Units in the result: ns, pF, pJ (energy), nW (leakage power), V, C.
Bad input raises CharError naming the problem.
"""
import itertools
import math
import os
import re
import subprocess
import time

from nesttile import library
from nesttile.char.models import CORNERS, ModelError, model_include
from nesttile.sim import func as _func
from nesttile.views import verilog as _verilog

SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)           # ns, 20-80 % input transition
LOADS = (0.0005, 0.002, 0.005, 0.012, 0.03)    # pF on each output rail
T1 = 0.1            # ns, start of the first input ramp
HP_PROBE = (10.0, 40.0)  # ns, half periods tried by the probe (longest settle time accepted)
MARGIN = 1.3        # half period = ramp/2 + MARGIN * probe tail + 0.05 ns
TSTEP = 0.05        # ns, .tran step = largest time step (quiet tails)
BP_FINE = 0.01      # ns, breakpoint spacing during the input ramps and just after them
BP_RAMP_POINTS = 80  # at most this many breakpoints along a slow ramp
BP_GROW = 1.08      # after the ramp the spacing grows by this factor per point up to TSTEP
SETTLE = 0.15       # an output must be within this fraction of VDD of its rail at the end of a half period
SPICE_TIMEOUT = 900
RAMP = 0.6          # 20-80 % of a linear ramp is 0.6 of its 0-100 % time
SPICE_OPTIONS = "method=gear reltol=1e-3"
POWER_NODE = {"VPWR": "vp{k}", "VPB": "vp{k}", "VGND": "0", "VNB": "0"}


class CharError(RuntimeError):
    """Characterisation cannot run or produced no valid result."""


# ---------------------------------------------------------------- logic

def _eval(fn, env):
    py = fn.replace("~", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in env.items()}))


def unateness(c, out, pin):
    """'positive_unate' | 'negative_unate' | 'non_unate' | None (no dependence).

    Dual-rail aware: the two rails of an input pair are ONE signal (A_N = ~A in
    every legal state), so the sense of output `out` in the true rail A is read
    off the function over the LEGAL vectors (the other pairs complementary),
    and the complement rail A_N has the opposite sense.  An output rail of a
    DCVSL gate is pulled down through the complement tree, so it depends on
    BOTH rails of every pair its function depends on (and2: Y = A & B is timed
    from A, A_N, B and B_N; A_N -> Y is negative_unate: A_N rising pulls Y
    down).  A single-rail input is read the same way (the other inputs at
    their legal values)."""
    group = next((g for g in input_groups(c) if pin in g), None)
    if group is None:
        raise CharError(f"{c['name']}: {pin} is not an input")
    p, pn = group
    fn = c["functions"][out]
    up = down = False
    for side, o0, o1 in _group_events(c, group, all_states=True):
        f0, f1 = _eval(fn, o0), _eval(fn, o1)
        up |= f1 > f0
        down |= f1 < f0
    if pin == pn:
        up, down = down, up
    if up and down:
        return "non_unate"
    if up:
        return "positive_unate"
    if down:
        return "negative_unate"
    return None


def _group_events(c, group, all_states=False):
    """[(side, inputs with the true rail at 0, inputs with it at 1)] over the
    legal side states of the other inputs."""
    p, pn = group
    seen, out = set(), []
    for v in library.legal_vectors(c["name"]):
        side = {k: x for k, x in v.items() if k not in (p, pn)}
        key = tuple(sorted(side.items()))
        if key in seen:
            continue
        seen.add(key)
        lo, hi = dict(side, **{p: 0}), dict(side, **{p: 1})
        if pn:
            lo[pn], hi[pn] = 1, 0
        out.append((side, lo, hi))
    return out


def input_groups(c):
    """[(true pin, complement pin or None)] in registry input order."""
    comp = {a: b for a, b in c["pairs"] if a in c["inputs"]}
    comps = set(comp.values())
    for a, b in comp.items():
        if b not in c["inputs"]:
            raise CharError(f"{c['name']}: pair ({a}, {b}) mixes an input with a non-input")
    return [(p, comp.get(p)) for p in c["inputs"] if p not in comps]


def side_states(c, group):
    """Sensitising side states of a group: [(state dict of the OTHER inputs,
    outputs with p=0, outputs with p=1)]."""
    p, pn = group
    seen, out = set(), []
    for v in library.legal_vectors(c["name"]):
        side = {k: x for k, x in v.items() if k not in (p, pn)}
        key = tuple(sorted(side.items()))
        if key in seen:
            continue
        seen.add(key)
        lo = dict(side, **{p: 0})
        hi = dict(side, **{p: 1})
        if pn:
            lo[pn], hi[pn] = 1, 0
        o0 = {o: _eval(c["functions"][o], lo) for o in c["outputs"]}
        o1 = {o: _eval(c["functions"][o], hi) for o in c["outputs"]}
        if o0 != o1:
            out.append((side, o0, o1))
    return out


def when_string(vec, pins):
    return "&".join(p if vec[p] else f"!{p}" for p in pins)


# ---------------------------------------------------------------- deck

def _f(x):
    return f"{x:.6g}"


def _sec(t_ns):
    return f"{t_ns:.6g}n"


def _bp_offsets(ramp):
    """Breakpoint times (ns after an edge starts) for an input ramp of `ramp` ns:
    dense along the ramp, then spacing growing by BP_GROW up to TSTEP."""
    offs, t = [], 0.0
    fine = max(BP_FINE, ramp / BP_RAMP_POINTS)
    while t < ramp:
        offs.append(t)
        t += fine
    step = BP_FINE
    while step < TSTEP:
        offs.append(t)
        t += step
        step *= BP_GROW
    offs.append(t)
    return offs


class _Run:
    """One ngspice circuit: copies of the cell, their measurements (.meas
    names m<n>, unique over the whole process) and the circuit text."""

    def __init__(self, P, title, copies, H, leak=False, probe=False):
        self.P, self.title, self.copies, self.H = P, title, copies, H
        self.leak, self.probe = leak, probe

    def text(self):
        P, c, vdd = self.P, self.P.c, self.P.vdd
        T2, T3 = T1 + self.H, T1 + 2 * self.H
        L = [f"* {self.title}",
             f'.include "{P.include}"',
             f'.include "{os.path.abspath(P.netlist)}"',
             f".temp {P.temp:g}",
             f".option num_threads=1 {SPICE_OPTIONS}",
             f"Vhi vhi 0 {vdd:g}"]
        # a free-standing PWL source whose corners are breakpoints: steps <=
        # BP_FINE while inputs and fast outputs move, growing to TSTEP in the
        # slow tails (about the accuracy of a 0.01 ns step at a third of the points)
        offs = sorted({round(t, 6) for d in self.copies for t in _bp_offsets(P.slews[d["i"]] / RAMP)})
        pts = ["0 0"] + [f"{_sec(t0 + t)} {n % 2}" for t0 in (T1, T2) for n, t in enumerate(offs)]
        L.append(f"Vbp ntbp 0 PWL({' '.join(pts)})")
        upmap = {p.upper(): p for p in c["inputs"] + c["outputs"]}

        def inst_line(tag, node):
            conn = [POWER_NODE[p.upper()].format(k=tag) if p.upper() in POWER_NODE else node(upmap[p.upper()])
                    for p in P.ports]
            return f"X{tag} {' '.join(conn)} {P.sub}"

        def pwl(ramp, v0, v1):
            pts = [(0.0, v0), (T1, v0), (T1 + ramp, v1), (T2, v1), (T2 + ramp, v0)]
            return " ".join(f"{_sec(t)} {v:g}" for t, v in pts)

        for d in self.copies:
            k, (p, pn) = d["k"], d["group"]
            ramp = P.slews[d["i"]] / RAMP
            L.append(f"Vp{k} vp{k} 0 {vdd:g}")
            L.append(f"Vi{k}_{p.lower()} n{k}_{p.lower()} 0 PWL({pwl(ramp, 0, vdd)})")
            if pn:
                L.append(f"Vi{k}_{pn.lower()} n{k}_{pn.lower()} 0 PWL({pwl(ramp, vdd, 0)})")

            def node(name, d=d, k=k, p=p, pn=pn):
                if name in (p, pn) or name in c["outputs"]:
                    return f"n{k}_{name.lower()}"
                return "vhi" if d["side"][name] else "0"
            L.append(inst_line(k, node))
            for o in c["outputs"]:
                L.append(f"C{k}_{o.lower()} n{k}_{o.lower()} 0 {_f(P.loads[d['j']])}p")
        if self.leak:
            for v, vec in enumerate(P.leak):
                tag = f"l{v}"
                L.append(f"Vp{tag} vp{tag} 0 {vdd:g}")

                def node(name, vec=vec, tag=tag):
                    if name in c["outputs"]:
                        return f"n{tag}_{name.lower()}"
                    return "vhi" if vec[name] else "0"
                L.append(inst_line(tag, node))
                for o in c["outputs"]:
                    L.append(f"C{tag}_{o.lower()} n{tag}_{o.lower()} 0 {_f(P.loads[0])}p")
        # measurements
        vh = vdd / 2
        for d in self.copies:
            k, (p, pn) = d["k"], d["group"]
            vin = f"v(n{k}_{p.lower()})"
            for e, before, after, trig, w0, w1 in (("r", d["o0"], d["o1"], "RISE", T1, T2),
                                                   ("f", d["o1"], d["o0"], "FALL", T2, T3)):
                L.append(P.m((k, "en", e), f"INTEG i(Vp{k}) FROM={_sec(w0)} TO={_sec(w1)}"))
                for q in (p, pn):
                    if q:
                        L.append(P.m((k, "q", e, q), f"INTEG i(Vi{k}_{q.lower()}) FROM={_sec(w0)} TO={_sec(w1)}"))
                for o in c["outputs"]:
                    vo = f"v(n{k}_{o.lower()})"
                    L.append(P.m((k, "lv", e, o), f"FIND {vo} AT={_sec(w1 - 0.001)}"))
                    if before[o] == after[o]:
                        continue
                    oe = "RISE" if after[o] else "FALL"
                    L.append(P.m((k, "d", e, o), f"TRIG {vin} VAL={_f(vh)} {trig}=1 TD={_sec(w0)} "
                                                 f"TARG {vo} VAL={_f(vh)} {oe}=1 TD={_sec(w0)}"))
                    lo, hi = 0.2 * vdd, 0.8 * vdd
                    a, b = (lo, hi) if after[o] else (hi, lo)
                    L.append(P.m((k, "t", e, o), f"TRIG {vo} VAL={_f(a)} {oe}=1 TD={_sec(w0)} "
                                                 f"TARG {vo} VAL={_f(b)} {oe}=1 TD={_sec(w0)}"))
                    if self.probe:
                        lvl = (0.9 if after[o] else 0.1) * vdd
                        L.append(P.m((k, "t90", e, o), f"WHEN {vo}={_f(lvl)} {oe}=1 TD={_sec(w0)}"))
            for o in c["outputs"]:
                L.append(P.m((k, "lv", "0", o), f"FIND v(n{k}_{o.lower()}) AT={_sec(T1 - 0.001)}"))
        if self.leak:
            for v in range(len(P.leak)):
                L.append(P.m((f"l{v}", "leak"), f"AVG i(Vpl{v}) FROM={_sec(T1)} TO={_sec(T3)}"))
        L.append(f".tran {_f(TSTEP)}n {_f(T3)}n")
        L.append(".end")
        return "\n".join(L) + "\n"


class _Plan:
    """Everything about one cell + corner characterisation."""

    def __init__(self, c, sub, ports, netlist, include, corner, slews, loads):
        self.c, self.sub, self.ports, self.netlist, self.include = c, sub, ports, netlist, include
        self.corner = corner
        _, self.vdd, self.temp, _ = CORNERS[corner]
        self.slews, self.loads = slews, loads
        self.ri, self.rj = len(slews) // 2, len(loads) // 2     # reference point
        self.groups = input_groups(c)
        self.states = {}   # group -> [(side, o0, o1)]
        for g in self.groups:
            st = side_states(c, g)
            if not st:
                raise CharError(f"{c['name']}: no side state makes the outputs depend on input {g[0]}"
                                " (function does not use it?)")
            self.states[g] = st
        self.leak = list(library.legal_vectors(c["name"]))
        self.keys, self.rev = {}, {}

    def m(self, key, text):
        name = f"m{len(self.keys)}"
        self.keys[name] = key
        self.rev[key] = name
        return f".meas tran {name} {text}"

    def copy(self, tag, g, si, i, j):
        side, o0, o1 = self.states[g][si]
        return dict(k=tag, group=g, si=si, side=side, o0=o0, o1=o1, i=i, j=j)


_MEAS = re.compile(r"^\s*(m\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_spice(runs, workdir, tag):
    """Write the circuits of `runs` and a control deck that sources and runs them
    one after the other in ONE ngspice process.  Returns ({meas name: value}, log path)."""
    C = [f"* nest-tile characterisation ({tag}): {len(runs)} circuits", ".control"]
    for n, r in enumerate(runs):
        cir = f"{tag}_{n}.cir"
        with open(os.path.join(workdir, cir), "w") as f:
            f.write(r.text())
        C += [f"source {cir}", "run", "destroy all", "remcirc"]
    C += ["echo NT_DONE", "quit", ".endc", ".end"]
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(C) + "\n")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    try:
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                           text=True, timeout=SPICE_TIMEOUT, env=env)
    except FileNotFoundError:
        raise CharError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice timed out after {SPICE_TIMEOUT} s on {path}") from None
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as f:
        f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
    out = r.stdout + r.stderr
    vals = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(r.stdout)}
    if r.returncode != 0 or "NT_DONE" not in r.stdout or not vals:
        raise CharError(f"ngspice failed ({tag}), exit {r.returncode}; log {log}: {_tail(out)}")
    return vals, log


def _tail(text, n=6):
    return " | ".join([l for l in text.splitlines() if l.strip()][-n:])


def _levels(P, copies, vals, log):
    """Check output levels before the first edge (must be the function's value:
    else the netlist is wrong) and at the end of each half period.
    Returns the copies that did not settle there."""
    c, vdd = P.c, P.vdd
    unsettled = []
    for d in copies:
        for e, exp in (("0", d["o0"]), ("r", d["o1"]), ("f", d["o0"])):
            for o in c["outputs"]:
                v = P_get(P, vals, (d["k"], "lv", e, o), log, missing_ok=True)
                if v is not None and abs(v - exp[o] * vdd) <= SETTLE * vdd:
                    continue
                if e == "0":
                    raise CharError(
                        f"{c['name']} ({P.corner}): output {o} is {v} V before the first edge, expected "
                        f"logic {exp[o]} ({d['group'][0]}=0, side inputs {when_string(d['side'], sorted(d['side']))}): "
                        f"the netlist {P.netlist} does not implement the registry function?")
                unsettled.append((d, e, o, v, exp[o]))
    return unsettled


def P_get(P, vals, key, log, missing_ok=False):
    n = P.rev.get(key)
    v = vals.get(n) if n else None
    if v is None:
        if missing_ok:
            return None
        raise CharError(f"{P.c['name']} ({P.corner}): measurement {key} missing from the ngspice output "
                        f"(log {log})")
    if not math.isfinite(v):
        raise CharError(f"{P.c['name']} ({P.corner}): measurement {key} is not finite: {v}")
    return v


def _event(P, d, e, vals, log):
    """Measured numbers of copy d, edge e ('r': true pin rises, 'f': falls)."""
    c, vdd = P.c, P.vdd
    before, after = (d["o0"], d["o1"]) if e == "r" else (d["o1"], d["o0"])
    sw = [o for o in c["outputs"] if before[o] != after[o]]
    k, load = d["k"], P.loads[d["j"]]
    delays = {o: P_get(P, vals, (k, "d", e, o), log) * 1e9 for o in sw}
    trans = {o: P_get(P, vals, (k, "t", e, o), log) * 1e9 for o in sw}
    for o in sw:
        if trans[o] <= 0:
            raise CharError(f"{c['name']} ({P.corner}): non-positive transition {trans[o]} ns on {o} (copy {k})")
    # supply energy of the event (pJ); a rising rail not quite at VDD at the end
    # of the window still needs C*VDD*(VDD - v_end) from the supply: added
    e_sup = -vdd * P_get(P, vals, (k, "en", e), log) * 1e12
    for o in sw:
        if after[o]:
            v_end = P_get(P, vals, (k, "lv", e, o), log)
            e_sup += load * vdd * max(0.0, vdd - v_end)
    energy = e_sup - 0.5 * load * vdd * vdd * len(sw)
    charge = {q: P_get(P, vals, (k, "q", e, q), log) for q in d["group"] if q}
    return dict(delays=delays, trans=trans, energy=energy, charge=charge, after=after, sw=sw)


# ---------------------------------------------------------------- probe

def probe(P, workdir):
    """Small first ngspice run: every (group, sensitising side state) at the
    largest slew and load.  Returns (states {group: [every state index]},
    notes {group: []}, tail ns); tail = worst time, after the input ramp's
    midpoint, for a switching output to get to 90 % of its swing (it sets the
    half periods of the grid run)."""
    c = P.c
    last = (len(P.slews) - 1, len(P.loads) - 1)
    points = [last]
    copies = [P.copy(f"p{n}", g, si, i, j)
              for n, (g, si, (i, j)) in enumerate((g, si, ij) for g in P.groups
                                                   for si in range(len(P.states[g])) for ij in points)]
    for H in HP_PROBE:
        vals, log = run_spice([_Run(P, f"{c['name']} {P.corner} probe, half period {H} ns", copies, H,
                                    probe=True)], workdir, f"probe_{P.corner}")
        last_copies = [d for d in copies if (d["i"], d["j"]) == last]
        if not _levels(P, copies, vals, log) and all(
                P.rev.get((d["k"], "t90", e, o)) in vals for d in last_copies for e in ("r", "f")
                for o in c["outputs"] if (d["k"], "t90", e, o) in P.rev):
            break
    else:
        raise CharError(f"{c['name']} ({P.corner}): outputs did not settle within {HP_PROBE[-1]} ns in the "
                        f"probe (slew {P.slews[-1]} ns, load {P.loads[-1]} pF); log {log}")
    tail = 0.0
    for d in copies:
        for e, t0 in (("r", T1), ("f", T1 + H)):
            ev = _event(P, d, e, vals, log)
            if (d["i"], d["j"]) == last:
                for o in ev["sw"]:
                    t90 = P_get(P, vals, (d["k"], "t90", e, o), log) * 1e9 - t0
                    tail = max(tail, t90 - P.slews[d["i"]] / RAMP / 2)
    # every sensitising state goes to the grid: the tables are the worst over
    # all of them at every point (no state is dropped)
    chosen = {g: list(range(len(P.states[g]))) for g in P.groups}
    notes = {g: [] for g in P.groups}
    return chosen, notes, tail


# ---------------------------------------------------------------- assemble

def _grid(P, fn):
    """[i][j] list (i: slew, j: load) from fn(i, j)."""
    return [[fn(i, j) for j in range(len(P.loads))] for i in range(len(P.slews))]


def characterize(name, netlist, corner, workdir, slews=SLEWS, loads=LOADS, progress=True):
    """Characterise cell `name` from `netlist` (a SPICE file with `.subckt <cell> ...`;
    the port order is read from that line) at `corner` ('tt' or 'ss').
    Scratch files go to `workdir`.  Returns the result dict (see module doc)."""
    t_start = time.monotonic()
    try:
        c = library.cell(name)
    except library.UnknownCell as e:
        raise CharError(e.args[0]) from None
    if corner not in CORNERS:
        raise CharError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    slews, loads = _axis("slews", slews), _axis("loads", loads)
    _, vdd, temp, lib_corner = CORNERS[corner]
    res = dict(cell=c["name"], corner=corner, lib_corner=lib_corner, vdd=vdd, temp=temp,
               slews=list(slews), loads=list(loads), pins={}, outputs={}, leakage=[],
               cell_leakage_power=0.0, resolve={}, resolve_time=None, comment="")
    if not c["outputs"]:
        res["comment"] = f"{c['cls']} cell without outputs: nothing to simulate"
        return res
    for o in c["outputs"]:
        if o not in c["functions"]:
            raise CharError(f"{c['name']}: output {o} has no function in the registry")
        try:
            _verilog._check_function(c["name"], o, c["functions"][o], c["inputs"])
        except _verilog.VerilogViewError as e:
            raise CharError(str(e)) from None
    try:
        sub, ports = _func._resolve_ports(c, netlist, None)
    except _func.FuncCheckError as e:
        raise CharError(str(e)) from None
    try:
        include = model_include(corner)
    except ModelError as e:
        raise CharError(str(e)) from None
    try:
        os.makedirs(workdir, exist_ok=True)
    except OSError as e:
        raise CharError(f"cannot create workdir {workdir}: {e.strerror}") from None

    P = _Plan(c, sub, ports, netlist, include, corner, slews, loads)
    chosen, state_notes, tail = probe(P, workdir)
    t_probe = time.monotonic() - t_start

    margin = MARGIN
    for attempt in (1, 2):
        halves = [max(slews[i] / RAMP + 0.1, slews[i] / RAMP / 2 + margin * tail + 0.05)
                  for i in range(len(slews))]
        runs, copies = [], []
        for i in range(len(slews)):
            # one circuit per (slew, group, side state): all copies of a circuit share the
            # simulator's time steps, so many copies switching at different times in one
            # circuit cost ~ copies^2 (xor3 at tt: 5 circuits of 60 copies took 5x the
            # time of 60 circuits of 5)
            for g in P.groups:
                for si in chosen[g]:
                    cs = [P.copy(f"{i}_{len(copies) + j}", g, si, i, j) for j in range(len(loads))]
                    copies += cs
                    runs.append(_Run(P, f"{c['name']} {corner} slew {slews[i]} ns, group {g[0]}, state {si}, "
                                        f"half period {halves[i]:.3g} ns", cs, halves[i], leak=not runs))
        vals, log = run_spice(runs, workdir, f"char_{corner}")
        unsettled = _levels(P, copies, vals, log)
        if not unsettled:
            break
        if attempt == 2:
            d, e, o, v, want = unsettled[0]
            raise CharError(f"{c['name']} ({corner}): output {o} did not settle to logic {want} within "
                            f"{halves[d['i']]:.3g} ns after the {'rising' if e == 'r' else 'falling'} edge of "
                            f"{d['group'][0]} (slew {slews[d['i']]} ns, load {loads[d['j']]} pF): {v} V; "
                            f"{len(unsettled)} such failures; log {log}")
        margin *= 3
    res["sim_seconds"] = round(time.monotonic() - t_start, 2)
    res["probe_seconds"] = round(t_probe, 2)
    res["half_periods"] = [round(h, 4) for h in halves]
    res["copies"] = len(copies) + len(P.leak)

    meas = {(d["k"], e): _event(P, d, e, vals, log) for d in copies for e in ("r", "f")}
    at = {(d["group"], d["si"], d["i"], d["j"]): d for d in copies}

    # input capacitance per rail: mean |Q| / VDD over all switching copies
    for g in P.groups:
        for q in g:
            if not q:
                continue
            rise, fall = [], []
            for d in copies:
                if d["group"] != g:
                    continue
                for e in ("r", "f"):
                    q_rises = (e == "r") == (q == g[0])
                    (rise if q_rises else fall).append(abs(meas[(d["k"], e)]["charge"][q]) / vdd * 1e12)
            rc_, fc_ = sum(rise) / len(rise), sum(fall) / len(fall)
            res["pins"][q] = dict(direction="input", rise_capacitance=rc_, fall_capacitance=fc_,
                                  capacitance=(rc_ + fc_) / 2,
                                  complement=(g[1] if q == g[0] else g[0]) if g[1] else None)

    # arcs
    ocomp = {}
    for a, b in c["pairs"]:
        if a in c["outputs"]:
            ocomp[a], ocomp[b] = b, a
    for o in c["outputs"]:
        arcs = {}
        for g in P.groups:
            for q in g:
                if not q:
                    continue
                sense = unateness(c, o, q)
                if sense is None:
                    continue
                arc = dict(timing_sense=sense)
                for od in ("rise", "fall"):
                    # (state, edge) whose event makes o go `od` through pin q
                    cands = []
                    for si in chosen[g]:
                        for e in ("r", "f"):
                            mm = meas[(at[(g, si, 0, 0)]["k"], e)]
                            if o not in mm["sw"] or ("rise" if mm["after"][o] else "fall") != od:
                                continue
                            q_dir = "rise" if (e == "r") == (q == g[0]) else "fall"
                            if sense == "non_unate" or (sense == "positive_unate") == (q_dir == od):
                                cands.append((si, e))
                    if not cands:
                        raise CharError(f"{c['name']}: arc {q}->{o} ({od}) has no sensitising event "
                                        f"although {o} depends on {q} ({sense})")

                    def event(se, i, j):
                        return meas[(at[(g, se[0], i, j)]["k"], se[1])]

                    def worst(what, i, j):
                        # pointwise worst (largest) over every sensitising state and edge
                        if what == "power":     # event energy shared by the rails that switched
                            return max(event(se, i, j)["energy"] / len(event(se, i, j)["sw"]) for se in cands)
                        return max(event(se, i, j)[what][o] for se in cands)
                    arc[f"cell_{od}"] = _grid(P, lambda i, j: worst("delays", i, j))
                    arc[f"{od}_transition"] = _grid(P, lambda i, j: worst("trans", i, j))
                    arc[f"{od}_power"] = _grid(P, lambda i, j: worst("power", i, j))
                    ref = {se: event(se, P.ri, P.rj)["delays"][o] for se in cands}
                    wse = max(sorted(cands), key=lambda se: ref[se])
                    side = P.states[g][wse[0]][0]
                    arc[f"{od}_side_state"] = dict(side)
                    arc[f"{od}_states"] = len({se[0] for se in cands})
                    # the delay table of every event alone (what the worst-state table is the
                    # envelope of; the re-check's planted fault takes a faster one)
                    arc[f"{od}_by_state"] = {
                        f"{when_string(P.states[g][se[0]][0], sorted(P.states[g][se[0]][0])) or '(none)'} "
                        f"{g[0]} {'rise' if se[1] == 'r' else 'fall'}":
                        _grid(P, lambda i, j, se=se: event(se, i, j)["delays"][o]) for se in sorted(cands)}
                    lab = {se: f"{when_string(P.states[g][se[0]][0], sorted(P.states[g][se[0]][0])) or '(none)'} "
                               f"{g[0]} {'rise' if se[1] == 'r' else 'fall'}" for se in cands}
                    arc[f"{od}_comment"] = (
                        f"{od}: worst over {len(cands)} sensitising event(s) at every table point; "
                        f"at slew {slews[P.ri]} ns, load {loads[P.rj]} pF: "
                        + " | ".join(f"{lab[se]}: {ref[se]:.4f} ns" + (" (worst)" if se == wse and len(cands) > 1 else "")
                                     for se in sorted(cands)))
                arcs[q] = arc
        res["outputs"][o] = dict(function=c["functions"][o], complement=ocomp.get(o), arcs=arcs)

    # resolve time per group/edge (worst kept state), and the cell value at the reference point
    worst_ref = 0.0
    for g in P.groups:
        for e, ename in (("r", "rise"), ("f", "fall")):
            tab = _grid(P, lambda i, j: max(max(meas[(at[(g, si, i, j)]["k"], e)]["delays"].values())
                                            for si in chosen[g]))
            res["resolve"].setdefault(g[0], {})[ename] = tab
            worst_ref = max(worst_ref, tab[P.ri][P.rj])
    res["resolve_time"] = worst_ref
    res["resolve_ref"] = dict(slew=slews[P.ri], load=loads[P.rj])

    # leakage
    tot = 0.0
    for v, vec in enumerate(P.leak):
        p_nw = -vdd * P_get(P, vals, (f"l{v}", "leak"), log) * 1e9
        res["leakage"].append(dict(when=when_string(vec, c["inputs"]), state=dict(vec), power=p_nw))
        tot += p_nw
    res["cell_leakage_power"] = tot / len(P.leak)
    res["comment"] = (f"probe {res['probe_seconds']} s + {len(copies)} switching and {len(P.leak)} static "
                      f"copies in one ngspice run; half periods "
                      f"{', '.join(f'{h:.3g}' for h in halves)} ns; resolve_time at slew "
                      f"{slews[P.ri]} ns, load {loads[P.rj]} pF")
    if progress:
        print(f"[char] {c['name']} {corner}: {res['sim_seconds']:.1f} s "
              f"({len(copies)} copies, resolve {worst_ref * 1000:.1f} ps)", flush=True)
    return res


def _axis(what, vals):
    try:
        v = [float(x) for x in vals]
    except (TypeError, ValueError):
        raise CharError(f"{what} must be a sequence of numbers, got {vals!r}") from None
    if len(v) < 2:
        raise CharError(f"{what} needs at least 2 values, got {v}")
    if any(not math.isfinite(x) or x <= 0 for x in v):
        raise CharError(f"{what} must be finite and > 0, got {v}")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise CharError(f"{what} must be strictly increasing, got {v}")
    return tuple(v)


def main(argv=None):
    """python -m nesttile.char.char CELL NETLIST CORNER WORKDIR [OUT.json]"""
    import json
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (4, 5):
        print(main.__doc__, file=sys.stderr)
        return 2
    try:
        t = time.monotonic()
        r = characterize(argv[0], argv[1], argv[2], argv[3])
    except CharError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"{r['cell']} {r['corner']}: {time.monotonic() - t:.1f} s")
    if len(argv) == 5:
        with open(argv[4], "w") as f:
            json.dump(r, f, indent=1, sort_keys=True)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
