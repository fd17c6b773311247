"""NLDM characterisation of one cell at one corner with ngspice.

    characterize(name, netlist, corner, workdir, slews=SLEWS, loads=LOADS) -> dict

Method
------
* Input groups: a dual-rail pair (A, A_N) is ONE stimulus: A and A_N ramp
  complementarily at the same time (A_N is never driven on its own).  A
  single-rail input is a group of one pin.
* Side states: for a switching group, every legal state of the other groups
  (pairs complementary) in which toggling the group changes an output
  ("sensitising" states, found from the registry function) is simulated.
* Every (group, side state, input slew, output load) point is an independent
  copy of the cell with its own supply source, input sources and loads (the
  same load on both rails of an output pair), all in ONE ngspice deck with
  the trimmed model include: ONE process per cell and corner.  Each copy sees
  the true pin rise at T1 and fall at T1 + H (ramp 0-100 % = slew / 0.6, so the
  20-80 % input transition equals the index value).  Extra static copies, one
  per legal input vector, give the leakage.
* Measured (thresholds as in the kit: delay 50 %-50 %, transition 20-80 %):
  delay from the switching pair's 50 % crossing (both rails cross 50 % at the
  same instant) to each output rail's 50 % crossing, the output transition,
  the supply energy of the event, the charge into each input rail, and the
  output levels before each edge and at the end (an output that did not settle
  to the level of the registry function is an error; H is doubled and the run
  repeated up to H_MAX).
* Arcs: each rail is a function of independent pins, so the unateness of
  output o in pin p is read from the function over ALL assignments (DCVSL
  rails: positive_unate in every pin; a static inverter: negative_unate).  An
  event "A rises, A_N falls, Y rises" is a sample of arc A->Y (rise) when Y is
  positive-unate in A, and of A_N->Y (rise) when negative-unate in A_N.  For
  each arc and output transition the side state with the largest mean delay
  over the grid is kept (recorded in the arc's 'comment' and 'side_state').
* Power: switching_power_split_model convention of the kit: the internal
  energy of an output transition is the supply energy minus 1/2 C V^2 for each
  rail that switched (the tool adds 1/2 C V^2 per net toggle).  For an output
  pair (both rails switch in one event) the event's internal energy is split
  half to each rail's table.
* Resolve time: per event, from the input pair's 50 % crossing until all
  output rails have crossed 50 % (max of the rail delays).  The cell value
  'resolve_time' is the worst over groups, edges and side states at the
  reference point RESOLVE_REF (middle slew, middle load); full tables are in
  result['resolve'].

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
HP_PROBE = 40.0     # ns, half period of the probe run (longest settle time accepted)
TSTEP_PROBE = 0.05  # ns, .tran step of the probe
MARGIN = 1.3        # half period = ramp/2 + MARGIN * probe settle time (after the ramp midpoint)
TSTEP = 0.05        # ns, .tran step = largest time step (quiet tails)
BP_FINE = 0.01      # ns, breakpoint spacing during the input ramps and just after them
BP_RAMP_POINTS = 80 # at most this many breakpoints along a slow ramp
BP_GROW = 1.08      # after the ramp the spacing grows by this factor per point up to TSTEP
SETTLE = 0.05       # fraction of VDD an output may be off its rail at the end of a half period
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
    """'positive_unate' | 'negative_unate' | 'non_unate' | None (no dependence),
    over all assignments of the cell's pins taken as independent."""
    fn = c["functions"][out]
    others = [p for p in c["inputs"] if p != pin]
    up = down = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        f0 = _eval(fn, dict(env, **{pin: 0}))
        f1 = _eval(fn, dict(env, **{pin: 1}))
        up |= f1 > f0
        down |= f1 < f0
    if up and down:
        return "non_unate"
    if up:
        return "positive_unate"
    if down:
        return "negative_unate"
    return None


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


def _pwl(t0, ramp, v0, v1, t2=None):
    pts = [(0.0, v0), (t0, v0), (t0 + ramp, v1)]
    if t2 is not None:
        pts += [(t2, v1), (t2 + ramp, v0)]
    return " ".join(f"{_f(t)}n {_f(v)}" for t, v in pts)


class _Plan:
    """Copies of the cell in the run and the measurement names."""

    def __init__(self, c, slews, loads):
        self.c = c
        self.slews, self.loads = slews, loads
        self.groups = input_groups(c)
        self.inst = []     # dict(k, group, si, side, o0, o1, i, j)
        self.probe = []    # the same for the probe (largest slew and load)
        for g in self.groups:
            states = side_states(c, g)
            if not states:
                raise CharError(f"{c['name']}: no side state makes the outputs depend on input {g[0]}"
                                " (function does not use it?)")
            for si, (side, o0, o1) in enumerate(states):
                for i in range(len(slews)):
                    for j in range(len(loads)):
                        self.inst.append(dict(k=len(self.inst), group=g, si=si, side=side,
                                              o0=o0, o1=o1, i=i, j=j))
                self.probe.append(dict(k=f"p{len(self.probe)}", group=g, si=si, side=side,
                                       o0=o0, o1=o1, i=len(slews) - 1, j=len(loads) - 1))
        self.leak = list(library.legal_vectors(c["name"]))
        self.lines = {}    # section -> [control lines]
        self.keys = {}     # name -> key tuple
        self.rev = {}      # key tuple -> name

    def m(self, key, text):
        name = f"m{len(self.keys)}"
        self.keys[name] = key
        self.rev[key] = name
        return f"meas tran {name} {text}"


def _sec(t_ns):
    return f"{t_ns:.6g}e-9"


def _bp_offsets(ramp):
    """Breakpoint times (ns after an edge starts) for an input ramp of `ramp` ns."""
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


def _circuit(P, title, sub, ports, netlist, include, corner, copies, leak, hp, bp_ramp=None):
    """Netlist text of one circuit: `copies` switching copies (PWL edges at T1
    and T1 + hp, hp a .param so that alterparam can move the second edge)
    and, if `leak`, one static copy per legal input vector."""
    c = P.c
    _, vdd, temp, _ = CORNERS[corner]
    L = [f"* {title}",
         f".param hp={_f(hp)}",
         f'.include "{include}"',
         f'.include "{os.path.abspath(netlist)}"',
         f".temp {temp:g}",
         f".option num_threads=1 {SPICE_OPTIONS}",
         f"Vhi vhi 0 {vdd:g}"]
    upmap = {p.upper(): p for p in c["inputs"] + c["outputs"]}

    def inst_line(tag, node):
        conn = [POWER_NODE[p.upper()].format(k=tag) if p.upper() in POWER_NODE else node(upmap[p.upper()])
                for p in ports]
        return f"X{tag} {' '.join(conn)} {sub}"

    def pwl(ramp, v0, v1):
        pts = [("0", v0), (_sec(T1), v0), (_sec(T1 + ramp), v1),
               (f"{{({_f(T1)}+hp)*1e-9}}", v1), (f"{{({_f(T1 + ramp)}+hp)*1e-9}}", v0)]
        return " ".join(f"{t} {v:g}" for t, v in pts)

    if bp_ramp is not None:
        # a free-standing PWL source whose corners are breakpoints: they force
        # steps <= BP_FINE while inputs and fast outputs move, and let the step
        # grow to TSTEP in the slow tails (accuracy of a 0.01 ns max step at
        # a fraction of the time points)
        offs = _bp_offsets(bp_ramp)
        pts = ["0 0"]
        for w in ("0", "hp"):
            for n, t in enumerate(offs):
                pts.append(f"{{({_f(T1 + t)}+{w})*1e-9}} {n % 2}")
        L.append(f"Vbp ntbp 0 PWL({' '.join(pts)})")
    for d in copies:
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
    if leak:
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
    L.append(".end")
    return "\n".join(L) + "\n"


def _switching(c, d):
    """[(edge, t0 variable, before, after, input trigger)] of a copy."""
    return [("r", d["o0"], d["o1"], "RISE"), ("f", d["o1"], d["o0"], "FALL")]


def build_run(c, sub, ports, netlist, corner, slews, loads, include, workdir, margin):
    """Write the probe and per-slew circuits and the control deck that runs
    them all in one ngspice process.  Returns (deck path, plan).

    1. probe: every (group, side state) copy at the largest slew and load,
       half period HP_PROBE, coarse step; measures when each switching output
       gets within 5 % of its final rail after each edge.
    2. half period per slew i, computed inside ngspice:
       H_i = ramp_i / 2 + margin * (worst probe settle time - ramp_max / 2) + 0.05 ns,
       at least ramp_i + 0.1 ns.
    3. per slew: source the circuit, alterparam hp = H_i, reset, tran with
       step TSTEP, measure, free the circuit."""
    _, vdd, temp, _ = CORNERS[corner]
    P = _Plan(c, slews, loads)
    vh = vdd / 2
    tag = f"char_{corner}"
    files = {}
    files[f"{tag}_probe.cir"] = _circuit(P, f"{c['name']} {corner} probe", sub, ports, netlist, include,
                                         corner, P.probe, False, HP_PROBE)
    for i in range(len(slews)):
        copies = [d for d in P.inst if d["i"] == i]
        files[f"{tag}_s{i}.cir"] = _circuit(P, f"{c['name']} {corner} slew {slews[i]} ns", sub, ports,
                                            netlist, include, corner, copies, i == 0, HP_PROBE,
                                            bp_ramp=slews[i] / RAMP)
    C = [f"* nest-tile characterisation: {c['name']} corner {corner} (VDD {vdd} V, {temp} C): "
         f"{len(P.inst)} switching copies over {len(slews)} slew runs + {len(P.leak)} static copies",
         ".control",
         "set noaskquit",
         f"source {tag}_probe.cir",
         f"tran {_f(TSTEP_PROBE)}n {_f(T1 + 2 * HP_PROBE)}n"]
    settle = []
    for d in P.probe:
        k = d["k"]
        for e, before, after, _ in _switching(c, d):
            t0 = T1 if e == "r" else T1 + HP_PROBE
            for o in c["outputs"]:
                if before[o] == after[o]:
                    continue
                n = f"s{len(settle)}"
                lvl = (0.95 if after[o] else 0.05) * vdd
                C.append(f"let {n} = {_sec(HP_PROBE)}")
                C.append(f"meas tran {n} WHEN v(n{k}_{o.lower()})={_f(lvl)} "
                         f"{'RISE' if after[o] else 'FALL'}=1 TD={_sec(t0)}")
                C.append(f"let {n} = {n} - {_sec(t0)}")
                settle.append(n)
    C.append(f"let tail = {settle[0]}")
    for n in settle[1:]:
        C += [f"if {n} > tail", f"let tail = {n}", "end"]
    C.append(f"let tail = tail * 1e9 - {_f(slews[-1] / RAMP / 2)}")
    C.append(f"echo NT_PROBE_SETTLE $&tail")
    for i in range(len(slews)):
        ramp = slews[i] / RAMP
        C += [f"let h{i} = {_f(ramp / 2)} + {_f(margin)} * tail + 0.05",
              f"if h{i} < {_f(ramp + 0.1)}", f"let h{i} = {_f(ramp + 0.1)}", "end",
              f"let t2_{i} = ({_f(T1)} + h{i}) * 1e-9",
              f"let t2m_{i} = ({_f(T1 - 0.001)} + h{i}) * 1e-9",
              f"let t3_{i} = ({_f(T1)} + 2 * h{i}) * 1e-9",
              f"let t3m_{i} = ({_f(T1 - 0.001)} + 2 * h{i}) * 1e-9",
              f"set h{i}v = $&h{i}", f"set t2_{i}v = $&t2_{i}", f"set t2m_{i}v = $&t2m_{i}",
              f"set t3_{i}v = $&t3_{i}", f"set t3m_{i}v = $&t3m_{i}",
              f"echo NT_HALF {i} $h{i}v"]
    C += ["remcirc", "destroy all"]
    for i in range(len(slews)):
        C += [f"source {tag}_s{i}.cir", f"alterparam hp = $h{i}v", "reset",
              f"tran {_f(TSTEP)}n $t3_{i}v"]
        t2, t2m, t3, t3m = f"$t2_{i}v", f"$t2m_{i}v", f"$t3_{i}v", f"$t3m_{i}v"
        for d in (d for d in P.inst if d["i"] == i):
            k, (p, pn) = d["k"], d["group"]
            vin = f"v(n{k}_{p.lower()})"
            for e, before, after, trig in _switching(c, d):
                w0, w1, w1m = (_sec(T1), t2, t2m) if e == "r" else (t2, t3, t3m)
                C.append(P.m((k, "en", e), f"INTEG i(Vp{k}) FROM={w0} TO={w1}"))
                for q in (p, pn):
                    if q:
                        C.append(P.m((k, "q", e, q), f"INTEG i(Vi{k}_{q.lower()}) FROM={w0} TO={w1}"))
                for o in c["outputs"]:
                    vo = f"v(n{k}_{o.lower()})"
                    C.append(P.m((k, "lv", e, o), f"FIND {vo} AT={w1m}"))
                    if before[o] == after[o]:
                        continue
                    oe = "RISE" if after[o] else "FALL"
                    C.append(P.m((k, "d", e, o), f"TRIG {vin} VAL={_f(vh)} {trig}=1 TD={w0} "
                                                 f"TARG {vo} VAL={_f(vh)} {oe}=1 TD={w0}"))
                    lo, hi = 0.2 * vdd, 0.8 * vdd
                    a, b = (lo, hi) if after[o] else (hi, lo)
                    C.append(P.m((k, "t", e, o), f"TRIG {vo} VAL={_f(a)} {oe}=1 TD={w0} "
                                                 f"TARG {vo} VAL={_f(b)} {oe}=1 TD={w0}"))
            for o in c["outputs"]:
                C.append(P.m((k, "lv", "0", o), f"FIND v(n{k}_{o.lower()}) AT={_sec(T1 - 0.001)}"))
        if i == 0:
            for v in range(len(P.leak)):
                C.append(P.m((f"l{v}", "leak"), f"AVG i(Vpl{v}) FROM={_sec(T1)} TO={t3}"))
        C += ["remcirc", "destroy all"]
    C += ["echo NT_DONE", "quit", ".endc", ".end"]
    files[f"{tag}.sp"] = "\n".join(C) + "\n"
    for name, text in files.items():
        with open(os.path.join(workdir, name), "w") as f:
            f.write(text)
    return os.path.join(workdir, f"{tag}.sp"), P


# ---------------------------------------------------------------- run

_MEAS = re.compile(r"^\s*(m\d+)\s*=\s*([-+0-9.eE]+)", re.M)
_HALF = re.compile(r"^NT_HALF (\d+) ([-+0-9.eE]+)\s*$", re.M)


def run_deck(path, workdir):
    """Run the control deck; return (exit code, {meas name: value}, {slew index: H ns}, stdout, log path)."""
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
    vals = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(r.stdout)}
    halves = {int(m.group(1)): float(m.group(2)) for m in _HALF.finditer(r.stdout)}
    return r.returncode, vals, halves, r.stdout + r.stderr, log


def _tail(text, n=6):
    return " | ".join([l for l in text.splitlines() if l.strip()][-n:])


def _check_levels(c, P, vals, vdd):
    """Output levels before the first edge ('0') and at the end of each half
    period ('r', 'f').  Returns [(copy, edge, output, volts, expected logic)]."""
    bad = []
    for d in P.inst:
        k = d["k"]
        for e, exp in (("0", d["o0"]), ("r", d["o1"]), ("f", d["o0"])):
            for o in c["outputs"]:
                v = vals.get(P.rev.get((k, "lv", e, o)))
                if v is None or abs(v - exp[o] * vdd) > SETTLE * vdd:
                    bad.append((k, e, o, v, exp[o]))
    return bad


# ---------------------------------------------------------------- assemble

def _grid(P, fn):
    """5x5 list [i][j] from fn(i, j)."""
    return [[fn(i, j) for j in range(len(P.loads))] for i in range(len(P.slews))]


def characterize(name, netlist, corner, workdir, slews=SLEWS, loads=LOADS):
    """Characterise cell `name` from `netlist` (a SPICE file with `.subckt <cell> ...`;
    the port order is read from that line) at `corner` ('tt' or 'ss').
    Scratch files go to `workdir`.  Returns the result dict (see module doc)."""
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

    t0 = time.monotonic()
    margin = MARGIN
    for attempt in (1, 2):
        deck, P = build_run(c, sub, ports, netlist, corner, slews, loads, include, workdir, margin)
        rc, vals, halves, out, log = run_deck(deck, workdir)
        if rc != 0 or "NT_DONE" not in out or not vals or len(halves) != len(slews):
            raise CharError(f"ngspice failed on {c['name']} ({corner}), exit {rc}; log {log}: {_tail(out)}")
        bad = _check_levels(c, P, vals, vdd)
        wrong0 = [b for b in bad if b[1] == "0"]
        unsettled = [b for b in bad if b[1] != "0"]
        if wrong0:
            k, _, o, v, want = wrong0[0]
            d = P.inst[k]
            raise CharError(f"{c['name']} ({corner}): output {o} is {v} V before the first edge, expected "
                            f"logic {want} (input {d['group'][0]}=0, side {d['side']}); {len(wrong0)} such "
                            f"failures: the netlist {netlist} does not implement the registry function?")
        if not unsettled:
            break
        if attempt == 2 or max(halves.values()) >= HP_PROBE:
            k, e, o, v, want = unsettled[0]
            d = P.inst[k]
            raise CharError(f"{c['name']} ({corner}): output {o} did not settle to logic {want} within "
                            f"{halves[d['i']]:.3g} ns after the {'rising' if e == 'r' else 'falling'} edge of "
                            f"{d['group'][0]} (side {d['side']}, slew {slews[d['i']]} ns, load "
                            f"{loads[d['j']]} pF): {v} V; {len(unsettled)} such failures; log {log}")
        margin *= 3
    res["sim_seconds"] = round(time.monotonic() - t0, 2)
    res["half_periods"] = [halves[i] for i in range(len(slews))]
    res["instances"] = len(P.inst) + len(P.leak)

    def get(key):
        n = P.rev.get(key)
        if n is None or n not in vals:
            raise CharError(f"{c['name']} ({corner}): measurement {key} missing from ngspice output ({log})")
        v = vals[n]
        if not math.isfinite(v):
            raise CharError(f"{c['name']} ({corner}): measurement {key} is not finite: {v}")
        return v

    # per instance: delays, transitions, energies, charges
    ns, pj = 1e9, 1e12
    meas = {}
    for d in P.inst:
        k = d["k"]
        for e, before, after in (("r", d["o0"], d["o1"]), ("f", d["o1"], d["o0"])):
            sw = [o for o in c["outputs"] if before[o] != after[o]]
            load = loads[d["j"]]
            energy = -vdd * get((k, "en", e)) * pj - 0.5 * load * vdd * vdd * len(sw)
            delays = {o: get((k, "d", e, o)) * ns for o in sw}
            trans = {o: get((k, "t", e, o)) * ns for o in sw}
            for o in sw:
                if trans[o] <= 0:
                    raise CharError(f"{c['name']} ({corner}): non-positive transition on {o} (instance {k})")
            charge = {q: get((k, "q", e, q)) for q in d["group"] if q}
            meas[(k, e)] = dict(delays=delays, trans=trans, energy=energy, charge=charge,
                                after=after, sw=sw)

    # input capacitance per rail: mean |Q| / VDD over all switching copies
    for g in P.groups:
        for q in g:
            if not q:
                continue
            rise, fall = [], []
            for d in P.inst:
                if d["group"] != g:
                    continue
                for e in ("r", "f"):
                    q_rises = (e == "r") == (q == g[0])
                    cap = abs(meas[(d["k"], e)]["charge"][q]) / vdd * 1e12
                    (rise if q_rises else fall).append(cap)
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
                    # candidate (state, edge) whose event makes o go od through q
                    cands = {}
                    for d in P.inst:
                        if d["group"] != g:
                            continue
                        for e in ("r", "f"):
                            mm = meas[(d["k"], e)]
                            if o not in mm["sw"]:
                                continue
                            o_dir = "rise" if mm["after"][o] else "fall"
                            q_dir = "rise" if (e == "r") == (q == g[0]) else "fall"
                            if o_dir != od:
                                continue
                            ok = (sense == "non_unate" or (sense == "positive_unate") == (q_dir == o_dir))
                            if ok:
                                cands.setdefault((d["si"], e), []).append(d)
                    if not cands:
                        raise CharError(f"{c['name']}: arc {q}->{o} ({od}) has no sensitising event "
                                        f"although {o} depends on {q} ({sense})")
                    means = {}
                    for key, ds in cands.items():
                        means[key] = sum(meas[(d['k'], key[1])]["delays"][o] for d in ds) / len(ds)
                    worst = max(sorted(means), key=lambda kk: means[kk])
                    ds = {(d["i"], d["j"]): d for d in cands[worst]}
                    e = worst[1]
                    side = ds[(0, 0)]["side"]
                    share = 0.5 if len(meas[(ds[(0, 0)]["k"], e)]["sw"]) > 1 else 1.0
                    arc[f"cell_{od}"] = _grid(P, lambda i, j: meas[(ds[(i, j)]["k"], e)]["delays"][o])
                    arc[f"{od}_transition"] = _grid(P, lambda i, j: meas[(ds[(i, j)]["k"], e)]["trans"][o])
                    arc[f"{od}_power"] = _grid(P, lambda i, j: share * meas[(ds[(i, j)]["k"], e)]["energy"])
                    arc[f"{od}_side_state"] = dict(side)
                    others = sorted(k2 for k2 in means if k2 != worst)
                    arc[f"{od}_comment"] = (
                        f"{od}: side inputs {when_string(side, sorted(side)) or '(none)'} "
                        f"(worst of {len(means)} sensitising states, mean delay {means[worst]:.4f} ns"
                        + (f"; others {', '.join(f'{means[k2]:.4f}' for k2 in others)} ns" if others else "")
                        + ")")
                arcs[q] = arc
        res["outputs"][o] = dict(function=c["functions"][o], complement=ocomp.get(o), arcs=arcs)

    # resolve time per group/edge (worst side state), and the cell value at RESOLVE_REF
    ri, rj = len(slews) // 2, len(loads) // 2
    worst_ref = 0.0
    for g in P.groups:
        for e, ename in (("r", "rise"), ("f", "fall")):
            per_state = {}
            for d in P.inst:
                if d["group"] == g:
                    mm = meas[(d["k"], e)]
                    per_state.setdefault(d["si"], {})[(d["i"], d["j"])] = max(mm["delays"].values())
            wsi = max(sorted(per_state), key=lambda s: per_state[s][(ri, rj)])
            tab = per_state[wsi]
            res["resolve"].setdefault(g[0], {})[ename] = _grid(P, lambda i, j: tab[(i, j)])
            worst_ref = max(worst_ref, tab[(ri, rj)])
    res["resolve_time"] = worst_ref
    res["resolve_ref"] = dict(slew=slews[ri], load=loads[rj])

    # leakage
    tot = 0.0
    for v, vec in enumerate(P.leak):
        p_nw = -vdd * get((f"l{v}", "leak")) * 1e9
        res["leakage"].append(dict(when=when_string(vec, c["inputs"]), state=dict(vec), power=p_nw))
        tot += p_nw
    res["cell_leakage_power"] = tot / len(P.leak)
    res["comment"] = (f"{len(P.inst)} switching copies + {len(P.leak)} static in one ngspice run, "
                      f"half periods {', '.join(f'{h:.3g}' for h in res['half_periods'])} ns; resolve_time at slew {slews[ri]} ns, load {loads[rj]} pF")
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
