"""Local-mismatch Monte Carlo of the DCVSL leaf cells on their Magic-extracted
R+C netlists.

    python -m nesttile.mc.run CELL [CELL ...] [--n 1000] [--corner tt|ss|all]
                              [--seed 1] [--jobs J] [--report reports/mc_1000.md]
    python -m nesttile.mc.run all --n 50                    (every DCVSL leaf)

Why: a DCVSL gate is ratioed -- the nfet tree must overpower the
cross-coupled pfet load before the load flips -- so random Vth mismatch
between the devices is its main failure mode.

Method (one cell, one corner)
-----------------------------
1. Probe (one ngspice run, no mismatch): every sensitising single-pair input
   transition of the cell (all input pairs, all side states that make the
   output switch, both directions) on the R+C netlist, at the
   characterisation reference point (input slew SLEW 20-80 %, LOAD_FF on
   every output).  The slowest event with the true rail rising and the
   slowest with it falling are kept: the cell's worst-case transitions (in
   every cell they are the ones through the deepest series stack).
2. Monte Carlo (ONE ngspice session): the two kept events in sequence.  The
   session first runs them once with MC_MM_SWITCH=0 (the nominal resolve
   times), then `setseed SEED`, `reset` and N runs, each with fresh AGAUSS
   draws (the kit's `*_mm` mismatch terms, switched on by MC_MM_SWITCH=1 in a
   copy of the trimmed model header) -- `reset` re-parses the deck and draws
   again; the delvto of every device is printed in every run as proof.
3. Per run and event: resolve time = from the input pair's 50 % crossing
   until BOTH output rails have crossed 50 % in their new direction (within
   the step); at the end of every step both rails must be at full logic
   levels, complementary and equal to the registry function (HI/LO of
   nesttile.sim.func).  A run passes when the function holds and every
   event resolves within FRACTION x its nominal resolve time.
   The cell passes when every run passes.

Buffered cells (a static output stage per rail, issue 14): the cross-coupled
rails are internal nets; each event is then judged twice, at the output pins
and at the internal rails (both past 50 %), each against its own nominal
resolve time, and the internal rails must be full and correct at every
sample too.  The 2x-load fault shows more strongly at the internal rails.

DCVSL leaves: every cell whose inputs are all complementary pairs and whose
outputs are a complementary pair (xor2, xor3, maj3, and2, ao21, mux2), plus
the restoring stage of d2s_1 (inputs A/A_N, its internal cross-coupled rails
located in the netlist; its output X is checked at every sample too).

Bad input (unknown cell/corner, no extracted netlist, a netlist without the
DCVSL structure, missing tools) raises MCError; a cell that fails is a result
with ok=False, never an exception.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

from nesttile import library
from nesttile.char import char as _char
from nesttile.char.models import CORNERS, ModelError, model_include
from nesttile.mc import netlist as _nl
from nesttile.mc.png import histogram_png
from nesttile.sim.func import HI, LO

BUILD = os.path.join(library.ROOT, "build", "mc")
SLEW = 0.15            # ns 20-80 % input transition (the characterisation reference point)
RAMP = SLEW / 0.6      # ns 0-100 % linear ramp
LOAD_FF = 5.0          # fF on every output port (characterisation reference load)
T0 = 0.3               # ns before the first step (initial state settles)
H_PROBE = 8.0          # ns per step in the probe (> 3x the slowest resolve, xor3 at ss 2.1 ns)
H_FACTOR = 3.0         # MC step = H_FACTOR x slowest nominal resolve (at least H_MIN)
H_MIN = 1.5            # ns
TSTEP = 0.005          # ns, .tran step = largest step (2 ps gives the same resolve times within 0.3 ps)
SPICE_OPTIONS = "method=gear reltol=1e-3 noinit"
# Stated resolve criterion, the same for every DCVSL leaf and corner: every
# run must resolve within FRACTION x the nominal (no-mismatch) resolve time of
# the same event.  Why 1.5 (numbers in reports/mc_1000.md, recomputed there):
# * it is the largest value in 0.1 steps that still rejects the planted ratio
#   fault -- any one cross-coupled load 2x wide, in any leaf -- WITHOUT
#   mismatch at one corner at least (CI runs both): the smallest such
#   slowdown is 1.57 x (and2_1, the load on its single-device side, at ss);
# * at 1.5 x the leaves with a near-Gaussian spread (sigma 6-11 % of nominal:
#   every leaf at tt except xor3, and xor2/ao21/mux2/d2s at ss) have >= 4
#   sigma of margin (<= 3e-5 of runs expected over it).
# What still fails at 1.5 x is a heavy tail (ratio fights), not a wide Gaussian.
FRACTION = 1.5
DEFAULT_SEED = 1
SPICE_TIMEOUT_PER_RUN = 10.0   # s of wall time allowed per MC run (plus a fixed 120 s)
POWER_NODE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class MCError(RuntimeError):
    """The Monte Carlo cannot run: bad arguments, missing netlist or tool, a
    netlist without the DCVSL structure."""


# ---------------------------------------------------------------- cells

def _kind(c):
    ins = set(c["inputs"])
    in_pairs = [(a, b) for a, b in c["pairs"] if a in ins and b in ins]
    paired = {x for p in in_pairs for x in p}
    out_pairs = [(a, b) for a, b in c["pairs"] if a in c["outputs"] and b in c["outputs"]]
    if c["cls"] != "CORE" or not in_pairs or paired != ins:
        return None
    if out_pairs and len(c["outputs"]) == 2:
        return "pair"
    if not out_pairs and len(c["outputs"]) == 1:
        return "restoring"
    return None


def leaves():
    """The DCVSL leaf cells (full names), registry order."""
    return [n for n in library.names("CORE") if _kind(library.cell(n))]


def _cell(name):
    try:
        c = library.cell(name)
    except library.UnknownCell as e:
        raise MCError(str(e).strip("'\"")) from None
    if _kind(c) is None:
        raise MCError(f"{c['name']} is not a DCVSL leaf (DCVSL leaves: {', '.join(leaves())})")
    return c


def pex_netlist(name):
    """The extracted R+C netlist of the cell (build/res/pex/<cell>.json 'spice')."""
    c = _cell(name)
    res = os.path.join(library.ROOT, "build", "res", "pex", f"{c['name']}.json")
    try:
        with open(res) as f:
            d = json.load(f)
    except OSError:
        raise MCError(f"{c['name']}: no extraction result {res}; run `make` (step pex) first") from None
    except ValueError as e:
        raise MCError(f"{res}: not JSON: {e}") from None
    if not d.get("ok") or not d.get("spice") or not os.path.isfile(d["spice"]):
        raise MCError(f"{res}: extraction not ok or its netlist {d.get('spice')} is missing")
    return d["spice"]


class Structure:
    """What the deck needs from a cell + netlist: port order, the rail nodes
    (true, complement) to probe, and the functions they must follow."""

    def __init__(self, c, net):
        self.c, self.net = c, net
        self.kind = _kind(c)
        want = {p.upper() for p in c["inputs"] + c["outputs"] + library.POWER_PINS}
        have = {p.upper() for p in net.ports}
        if want != have:
            raise MCError(f"{net.path}: subckt ports {sorted(have)} differ from the cell's pins {sorted(want)}")
        try:
            pa, pb = net.cross_coupled()
        except _nl.NetlistError as e:
            raise MCError(str(e)) from None
        self.loads = (pa.name, pb.name)
        vp = net.port("VPWR")
        drains = {pa.other(vp)[1]: pa.other(vp)[0], pb.other(vp)[1]: pb.other(vp)[0]}
        self.checks = []           # (probe node, output port) extra outputs checked at samples
        self.nodes = None          # buffered: (true, complement) internal cross-coupled rails
        if self.kind == "pair":
            t, cn = [(a, b) for a, b in c["pairs"] if a in c["outputs"]][0]
            got = {x.upper() for x in drains}
            self.rails = (_node(t), _node(cn))
            self.rail_names = (t, cn)
            self.tree_rails = (t, cn)     # the nets the pull-down trees drive
            self.true_fn = c["functions"][t]
            if got != {t.upper(), cn.upper()}:
                # buffered: each output pin is driven by a static stage whose one gate
                # net is one of the cross-coupled rails (Y = ~rail_n, Y_N = ~rail)
                gate_of = {}
                for o in (t, cn):
                    on = net.port(o)
                    gs = {d.net("g") for d in net.devices if on in (d.net("d"), d.net("s"))}
                    rail = [n for n in drains if n in gs]
                    if len(gs) != 1 or len(rail) != 1:
                        raise MCError(f"{net.path}: the cross-coupled loads drive {sorted(got)}, not the "
                                      f"output pair {t}/{cn}, and {o} is not driven by a stage gated by "
                                      f"one of them (gates at {o}: {sorted(gs)})")
                    gate_of[o] = rail[0]
                qt, qc = gate_of[cn], gate_of[t]
                if qt == qc:
                    raise MCError(f"{net.path}: both outputs are driven from the same rail {qt}")
                self.nodes = (f"xdut.{drains[qt]}".lower(), f"xdut.{drains[qc]}".lower())
                self.tree_rails = (qt, qc)
                self.checks += [(self.nodes[0], t), (self.nodes[1], cn)]
        else:
            out = c["outputs"][0]
            on = net.port(out)
            # the rail that gates the output stage is the complement of the output
            gating = {d.net("g") for d in net.devices if _nl.base(d.d) == on or _nl.base(d.s) == on}
            comp = [n for n in drains if n in gating]
            if len(comp) != 1:
                raise MCError(f"{net.path}: cannot tell which cross-coupled rail drives {out} "
                              f"(rails {sorted(drains)}, gates at {out}: {sorted(gating)})")
            true = [n for n in drains if n != comp[0]][0]
            self.rails = (f"xdut.{drains[true]}".lower(), f"xdut.{drains[comp[0]]}".lower())
            self.rail_names = (true, comp[0])
            self.true_fn = c["functions"][out]
            self.checks.append((_node(out), out))
            self.tree_rails = self.rail_names
        # where resolve times are measured: the rails, and the internal rails of a buffered cell
        self.senses = [self.rails] + ([self.nodes] if self.nodes else [])

    def expect(self, vec):
        return _char._eval(self.true_fn, vec)


def _node(pin):
    return "p_" + pin.lower()


# ---------------------------------------------------------------- events

class Event:
    def __init__(self, group, side, up, c):
        p, pn = group
        self.group, self.side, self.up = group, dict(side), up
        lo = dict(side, **{p: 0})
        hi = dict(side, **{p: 1})
        if pn:
            lo[pn], hi[pn] = 1, 0
        self.pre, self.post = (lo, hi) if up else (hi, lo)
        sides = ",".join(f"{k}={v}" for k, v in sorted(side.items()) if not k.endswith("_N"))
        self.label = f"{p} {'rise' if up else 'fall'} [{sides}]"

    def as_dict(self):
        return dict(label=self.label, group=list(self.group), side=self.side, up=self.up)

    @classmethod
    def from_dict(cls, d, c):
        return cls(tuple(d["group"]), d["side"], d["up"], c)


def all_events(c, st):
    ev = []
    for g in _char.input_groups(c):
        for side, _, _ in _char.side_states(c, g):
            for up in (True, False):
                e = Event(g, side, up, c)
                if st.expect(e.pre) != st.expect(e.post):
                    ev.append(e)
    if not ev:
        raise MCError(f"{c['name']}: no input transition switches the rails")
    return ev


def _steps(events):
    """[(vector, event or None)]: setup steps inserted where needed."""
    cur = events[0].pre
    steps = []
    for e in events:
        if e.pre != cur:
            steps.append((e.pre, None))
        steps.append((e.post, e))
        cur = e.post
    return events[0].pre, steps


# ---------------------------------------------------------------- deck

def _pwl(values, times, vdd):
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pts.append((times[k], values[k - 1] * vdd))
            pts.append((times[k] + RAMP, values[k] * vdd))
    return " ".join(f"{t:.5g}n {v:g}" for t, v in pts)


def mm_header(corner):
    """Copy of the trimmed model header with MC_MM_SWITCH=1 (build/mc/models)."""
    try:
        hdr = model_include(corner)
    except ModelError as e:
        raise MCError(str(e)) from None
    with open(hdr) as f:
        text = f.read()
    if text.count("MC_MM_SWITCH=0") != 1:
        raise MCError(f"{hdr}: expected one 'MC_MM_SWITCH=0' to switch mismatch on")
    d = os.path.join(BUILD, "models")
    os.makedirs(d, exist_ok=True)
    out = os.path.join(d, f"{corner}_mm.spice")
    new = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    if not os.path.isfile(out) or open(out).read() != new:
        tmp = f"{out}.{os.getpid()}.tmp"
        with open(tmp, "w") as f:
            f.write(new)
        os.replace(tmp, out)
    return out


def deck(st, corner, events, H, n, seed):
    """ngspice deck: nominal run, then n mismatch runs (n=0: nominal only)."""
    c, net = st.c, st.net
    _, vdd, temp, _ = CORNERS[corner]
    v0, steps = _steps(events)
    vecs = [v0] + [v for v, _ in steps]
    times = [0.0] + [T0 + i * H for i in range(len(steps))]
    tstop = T0 + len(steps) * H
    conn = [POWER_NODE.get(p.upper(), _node(p)) for p in net.ports]
    L = [f"* nest-tile mismatch MC: {c['name']} corner {corner} n={n} seed={seed}",
         f'.include "{mm_header(corner)}"',
         f'.include "{os.path.abspath(net.path)}"',
         f".temp {temp:g}",
         f".option {SPICE_OPTIONS}",
         f"VVDD vdd 0 {vdd:g}"]
    for p in c["inputs"]:
        L.append(f"V_{p.lower()} {_node(p)} 0 PWL({_pwl([v[p] for v in vecs], times, vdd)})")
    L.append(f"XDUT {' '.join(conn)} {net.subckt}")
    for o in c["outputs"]:
        L.append(f"C_{o.lower()} {_node(o)} 0 {LOAD_FF:g}f")
    L.append(f".tran {TSTEP:g}n {tstop + 0.05:g}n")
    rt, rc = st.rails
    half = vdd / 2
    for k in range(len(vecs)):
        ts = T0 + k * H       # end of vector k (the next ramp starts here)
        L.append(f".meas tran s{k}t FIND v({rt}) AT={ts:g}n")
        L.append(f".meas tran s{k}c FIND v({rc}) AT={ts:g}n")
        for j, (node, _) in enumerate(st.checks):
            L.append(f".meas tran s{k}x{j} FIND v({node}) AT={ts:g}n")
    for k, (v, e) in enumerate(steps):
        if e is None:
            continue
        t_start = times[k + 1]
        up = st.expect(v) == 1
        for j, (nt, nc) in enumerate(st.senses):
            sfx = "" if j == 0 else str(j)
            L.append(f".meas tran e{k}t{sfx} WHEN v({nt})={half:g} {'RISE' if up else 'FALL'}=1 TD={t_start:g}n")
            L.append(f".meas tran e{k}c{sfx} WHEN v({nc})={half:g} {'FALL' if up else 'RISE'}=1 TD={t_start:g}n")
    dv = " ".join(f"@m.xdut.{d.name.lower()}.m{d.model.lower()}[delvto]" for d in net.devices)
    L += [".control",
          "alterparam MC_MM_SWITCH=0", "reset",
          "echo NTMC NOM", "run", f"print {dv}", "destroy all"]
    if n:
        L += ["alterparam MC_MM_SWITCH=1", f"setseed {int(seed)}", "reset",
              "let ntk = 0", f"while ntk < {int(n)}",
              "echo NTMC RUN $&ntk", "run", f"print {dv}", "destroy all", "reset",
              "let ntk = ntk + 1", "end"]
    L += ["echo NTMC END", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs, steps, times


_MEAS = re.compile(r"^\s*([se]\d+[tcx]\d*)\s*=\s*([-+0-9.eE]+)", re.M)
_DV = re.compile(r"^@m\.xdut\.(\w+)\.m\S+\[delvto\]\s*=\s*([-+0-9.eE]+)", re.M)


def _blocks(out):
    parts = re.split(r"^NTMC (NOM|RUN \d+|END)\s*$", out, flags=re.M)
    blocks = []
    for i in range(1, len(parts) - 1, 2):
        tag = parts[i]
        if tag == "END":
            break
        body = parts[i + 1]
        blocks.append(dict(tag=tag, meas={m.group(1): float(m.group(2)) for m in _MEAS.finditer(body)},
                           delvto={m.group(1): float(m.group(2)) for m in _DV.finditer(body)}))
    return blocks, "NTMC END" in out


def simulate(st, corner, events, H, n, seed, workdir, tag):
    """Run one ngspice session; returns (list of evaluated runs [nominal first],
    seconds, log path)."""
    if shutil.which("ngspice") is None:
        raise MCError("ngspice not found on PATH")
    os.makedirs(workdir, exist_ok=True)
    text, vecs, steps, times = deck(st, corner, events, H, n, seed)
    path = os.path.join(workdir, f"{tag}.spice")
    if os.path.abspath(path) == os.path.abspath(st.net.path):
        raise MCError(f"the deck {path} would overwrite the netlist it includes; use another workdir or tag")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    timeout = 120 + SPICE_TIMEOUT_PER_RUN * (n + 1)
    try:
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout, env=env)
        out, err, rc = r.stdout, r.stderr, r.returncode
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode() if isinstance(e.stdout, bytes) else (e.stdout or "")
        err, rc = f"timed out after {timeout:.0f} s", -1
    secs = time.monotonic() - t0
    log = os.path.join(workdir, f"{tag}.log")
    with open(log, "w") as f:
        f.write(out + "\n--- stderr ---\n" + err)
    blocks, ended = _blocks(out)
    problems = []
    if rc != 0 or not ended or len(blocks) != n + 1:
        problems.append(f"ngspice exit {rc}, {len(blocks)} of {n + 1} runs reported"
                        f"{'' if ended else ', no end marker'}; log {log}")
    vdd = CORNERS[corner][1]
    runs = [evaluate(st, b, vecs, steps, times, H, vdd) for b in blocks]
    return runs, secs, log, problems


def _level(v, vdd):
    if v is None:
        return "?"
    return 1 if v > HI * vdd else 0 if v < LO * vdd else "X"


def evaluate(st, block, vecs, steps, times, H, vdd):
    """One run: function problems and the resolve time (ns) of every event step."""
    m = block["meas"]
    bad = []
    for k, v in enumerate(vecs):
        want = st.expect(v)
        lt, lc = _level(m.get(f"s{k}t"), vdd), _level(m.get(f"s{k}c"), vdd)
        if (lt, lc) != (want, 1 - want):
            bad.append(f"step {k}: rails {st.rail_names[0]}={lt} {st.rail_names[1]}={lc}, "
                       f"expected {want}/{1 - want}")
        for j, (_, out) in enumerate(st.checks):
            lx = _level(m.get(f"s{k}x{j}"), vdd)
            exp = library.evaluate(st.c["name"], v)[out]
            if lx != exp:
                bad.append(f"step {k}: {out}={lx}, expected {exp}")
    resolve = []          # per event, per sense (pins first): flattened
    for k, (v, e) in enumerate(steps):
        if e is None:
            continue
        t_in = times[k + 1] + RAMP / 2
        end = (times[k + 1] + H) * 1e-9
        for j in range(len(st.senses)):
            sfx = "" if j == 0 else str(j)
            a, b = m.get(f"e{k}t{sfx}"), m.get(f"e{k}c{sfx}")
            if a is None or b is None or a > end or b > end:
                resolve.append(math.inf)
            else:
                resolve.append(max(a, b) * 1e9 - t_in)
    return dict(tag=block["tag"], func=bad, resolve=resolve, delvto=block["delvto"])


# ---------------------------------------------------------------- flow

def probe(name, corner, netlist=None, workdir=None):
    """Nominal run over every sensitising transition; returns dict with the
    kept worst events (one with the true rail rising, one falling), their
    nominal resolve times (ns) and the MC step H."""
    c = _cell(name)
    if corner not in CORNERS:
        raise MCError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    netlist = netlist or pex_netlist(name)
    st = _structure(c, netlist)
    ev = all_events(c, st)
    workdir = workdir or os.path.join(BUILD, c["name"], corner)
    runs, secs, log, problems = simulate(st, corner, ev, H_PROBE, 0, 0, workdir, "probe")
    if not runs:
        raise MCError(f"{c['name']} {corner}: the nominal probe produced no result ({'; '.join(problems)})")
    nom = runs[0]
    if nom["func"] or not all(math.isfinite(x) for x in nom["resolve"]):
        problems.append(f"nominal probe fails: {nom['func'][:4]} resolve {nom['resolve']}")
    S = len(st.senses)
    per_ev = [nom["resolve"][i * S:(i + 1) * S] for i in range(len(ev))]     # [pins, (internal)]
    table = [dict(e.as_dict(), resolve_ns=r[0], **({"internal_ns": r[1]} if S > 1 else {}))
             for e, r in zip(ev, per_ev)]
    keep = []
    for up_true in (1, 0):     # picked by the resolve at the pins
        cand = [(r[0], i) for i, (e, r) in enumerate(zip(ev, per_ev)) if st.expect(e.post) == up_true]
        keep.append(max(cand, key=lambda x: x[0])[1])
    worst = max(r for r in nom["resolve"])
    H = max(H_MIN, math.ceil(H_FACTOR * worst * 10) / 10) if math.isfinite(worst) else H_PROBE
    return dict(cell=c["name"], corner=corner, events=[ev[i].as_dict() for i in keep],
                senses=S, nominal_ns=[x for i in keep for x in per_ev[i]],
                H=H, table=table, problems=problems, seconds=round(secs, 2), log=log)


def _structure(c, netlist):
    try:
        net = _nl.read(netlist)
    except _nl.NetlistError as e:
        raise MCError(str(e)) from None
    if net.subckt.lower() != c["name"].lower():
        raise MCError(f"{netlist}: .subckt {net.subckt} is not {c['name']}")
    return Structure(c, net)


def _stats(xs):
    fin = [x for x in xs if math.isfinite(x)]
    if not fin:
        return dict(mean=None, sigma=None, min=None, max=None)
    mu = sum(fin) / len(fin)
    sd = math.sqrt(sum((x - mu) ** 2 for x in fin) / (len(fin) - 1)) if len(fin) > 1 else 0.0
    return dict(mean=mu, sigma=sd, min=min(fin), max=max(xs))


def run_mc(name, corner, n=50, seed=DEFAULT_SEED, netlist=None, reference=None, workdir=None,
           fraction=None, png=True, tag=None):
    """Monte Carlo of one cell at one corner in ONE ngspice session.

    netlist: SPICE file (default: the cell's extracted R+C netlist).
    reference: a probe() result whose events, nominal resolve times and step
      are used (default: probe this netlist).  A damaged copy is judged
      against the real cell's reference.
    Returns a result dict (ok, per event statistics, per run ratios, ...)."""
    c = _cell(name)
    if corner not in CORNERS:
        raise MCError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    if not isinstance(n, int) or n < 1:
        raise MCError(f"number of runs must be a positive integer, got {n!r}")
    if not isinstance(seed, int) or not 0 < seed < 2 ** 31:
        raise MCError(f"seed must be an integer in 1..2^31-1, got {seed!r}")
    fraction = FRACTION if fraction is None else fraction
    netlist = netlist or pex_netlist(name)
    tag = tag or f"{c['name']}_{corner}_n{n}_s{seed}"
    workdir = workdir or os.path.join(BUILD, c["name"], corner)
    t0 = time.monotonic()
    ref = reference or probe(name, corner, netlist, workdir)
    st = _structure(c, netlist)
    events = [Event.from_dict(d, c) for d in ref["events"]]
    runs, secs, log, problems = simulate(st, corner, events, ref["H"], n, seed, workdir, "mc_" + tag)
    problems = list(ref["problems"]) + problems if reference is None else problems
    if not runs or runs[0]["tag"] != "NOM":
        raise MCError(f"{c['name']} {corner}: the MC session produced no nominal run ({'; '.join(problems)})")
    nom, mc = runs[0], runs[1:]
    limits = [fraction * r for r in ref["nominal_ns"]]
    S = len(st.senses)
    if len(limits) != S * len(events):
        raise MCError(f"{c['name']} {corner}: the reference has {len(limits)} nominal times for "
                      f"{len(events)} events sensed at {S} places")
    ev_out = []
    for j, (e, sense) in enumerate((e, k) for e in events for k in range(S)):
        xs = [r["resolve"][j] for r in mc]
        s = _stats(xs)
        worst_run = max(range(len(xs)), key=lambda i: xs[i]) if xs else None
        ev_out.append(dict(label=e.label + (" @ internal rails" if sense else ""),
                           sensed="internal" if sense else "rails", true_rail_rises=st.expect(e.post) == 1,
                           nominal_ns=nom["resolve"][j], reference_ns=ref["nominal_ns"][j],
                           limit_ns=limits[j], worst_run=worst_run,
                           over_limit=sum(1 for x in xs if not x <= limits[j]),
                           unresolved=sum(1 for x in xs if not math.isfinite(x)), **s))
    ratios, fails, ffails = [], [], 0
    for i, r in enumerate(mc):
        ratio = max(x / ref_ns for x, ref_ns in zip(r["resolve"], ref["nominal_ns"]))
        ratios.append(ratio)
        if r["func"]:
            ffails += 1
        if r["func"] or not ratio <= fraction:
            fails.append(i)
    # proof that the runs differ: per device, sigma of delvto over the runs
    dv = {}
    for d in st.net.devices:
        vals = [r["delvto"].get(d.name.lower()) for r in mc]
        vals = [v for v in vals if v is not None]
        dv[d.name] = dict(kind=d.kind, w=d.params.get("w"), nominal_mV=1e3 * nom["delvto"].get(d.name.lower(), math.nan),
                          sigma_mV=1e3 * (_stats(vals)["sigma"] or 0.0), distinct=len(set(vals)), n=len(vals))
    if len(mc) != n:
        problems.append(f"{len(mc)} of {n} MC runs reported")
    if nom["func"]:
        problems.append(f"nominal run function fails: {'; '.join(nom['func'][:3])}")
    res = dict(cell=c["name"], corner=corner, n=n, seed=seed, fraction=fraction, netlist=netlist,
               slew_ns=SLEW, load_fF=LOAD_FF, step_ns=ref["H"], events=ev_out,
               nominal_func=nom["func"], ratios=ratios, failures=len(fails), failed_runs=fails[:50],
               function_failures=ffails, first_function_problem=next((r["func"][0] for r in mc if r["func"]), None),
               worst_ratio=max(ratios) if ratios else None, ratio_stats=_stats(ratios), delvto=dv,
               runs_resolve_ns=[r["resolve"] for r in mc], runs_function_ok=[not r["func"] for r in mc],
               problems=problems, session_seconds=round(secs, 2),
               reference={k: ref[k] for k in ("events", "nominal_ns", "H", "problems", "senses") if k in ref},
               seconds=round(time.monotonic() - t0, 2), log=log, probe_table=ref.get("table"))
    res["ok"] = not fails and not problems and len(mc) == n
    if png:
        os.makedirs(BUILD, exist_ok=True)
        res["png"] = histogram_png(
            os.path.join(BUILD, f"{tag}.png"), ratios,
            [(1.0, (0, 0, 200), "NOMINAL"), (fraction, (200, 0, 0), f"LIMIT {fraction:g}")],
            title=f"{c['name']} {corner} N={n} SEED={seed} FAIL={len(fails)}",
            xlabel="RESOLVE / NOMINAL (WORSE OF RISE, FALL)")
    return res


def _clean(x):
    """JSON-safe copy: non-finite floats become the string 'inf' / 'nan'."""
    if isinstance(x, float) and not math.isfinite(x):
        return "nan" if x != x else ("inf" if x > 0 else "-inf")
    if isinstance(x, dict):
        return {k: _clean(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_clean(v) for v in x]
    return x


def save(res, path=None):
    path = path or os.path.join(BUILD, f"{res['cell']}_{res['corner']}_n{res['n']}_s{res['seed']}.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        json.dump(_clean(res), f, indent=1)
    return path


# ---------------------------------------------------------------- report

def _ps(x):
    return "-" if x is None or not math.isfinite(x) else f"{1e3 * x:.1f}"


def table_rows(results):
    rows = ["| cell | corner | event (worst case) | nominal ps | mean ps | sigma ps | worst ps (run) | "
            "worst / nominal | (limit - mean) / sigma | runs over limit | not resolved in step | "
            "runs with function fail | cell |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        for j, e in enumerate(r["events"]):
            marg = ((e["limit_ns"] - e["mean"]) / e["sigma"]) if e["sigma"] else math.inf
            wr = e["max"] / e["reference_ns"] if e["max"] is not None else math.inf
            rows.append(f"| {r['cell'].split('__')[1]} | {r['corner']} | {e['label']} | {_ps(e['nominal_ns'])} | "
                        f"{_ps(e['mean'])} | {_ps(e['sigma'])} | {_ps(e['max'])} ({e['worst_run']}) | "
                        f"{wr:.3f} | {marg:.1f} | {e['over_limit']} | {e['unresolved']} | "
                        f"{r['function_failures'] if j == 0 else ''} | "
                        f"{('PASS' if r['ok'] else 'FAIL (%d/%d runs)' % (r['failures'], r['n'])) if j == 0 else ''} |")
    return rows


def wide_load_ratio(name, corner, reference, workdir=None):
    """Planted ratio fault without mismatch: each cross-coupled load in turn 2x
    wide (copy of the extracted netlist under build/mc); returns
    {load: worst nominal resolve / reference nominal} (inf = does not resolve)."""
    c = _cell(name)
    workdir = workdir or os.path.join(BUILD, c["name"], corner, "wide")
    os.makedirs(workdir, exist_ok=True)
    net = _nl.read(pex_netlist(name))
    out = {}
    for d in net.cross_coupled():
        p = os.path.join(workdir, f"netlist_wide_{d.name}.spice")
        with open(p, "w") as f:
            f.write(_nl.widen(net, d.name, 2.0))
        st = _structure(c, p)
        events = [Event.from_dict(x, c) for x in reference["events"]]
        runs, _, _, _ = simulate(st, corner, events, reference["H"], 0, 1, workdir, f"wide_{d.name}")
        rs = runs[0]["resolve"] if runs else [math.inf]
        bad = bool(runs and runs[0]["func"])
        out[d.name] = math.inf if bad else max(x / y for x, y in zip(rs, reference["nominal_ns"]))
    return out


def write_report(path, results, argv, wall, jobs, wide):
    n = {r["n"] for r in results}
    allruns = sum(r["n"] for r in results)
    margins = []
    for r in results:
        for e in r["events"]:
            if e["sigma"]:
                margins.append(((e["limit_ns"] - e["mean"]) / e["sigma"], e["sigma"] / e["nominal_ns"],
                                r["cell"].split("__")[1], r["corner"], e["label"]))
    per_load = {}
    for (cell, cn), d in wide.items():
        for load, v in d.items():
            per_load[(cell, load)] = max(v, per_load.get((cell, load), 0.0))
    umin = min((v, k) for k, v in per_load.items())
    per = {}
    for m, rel, c, cn, lab in margins:
        if (c, cn) not in per or m < per[(c, cn)][0]:
            per[(c, cn)] = (m, rel)
    cellm = sorted(((m, rel, c, cn) for (c, cn), (m, rel) in per.items()), reverse=True)
    ok_cells = [f"{r['cell'].split('__')[1]} {r['corner']}" for r in results if r["ok"]]
    bad_cells = [f"{r['cell'].split('__')[1]} {r['corner']} ({r['failures']})" for r in results if not r["ok"]]
    L = ["# Mismatch Monte Carlo of the DCVSL leaves",
         "",
         "Generated by `nesttile.mc.run` (do not edit; rerun the command below).",
         "",
         f"Command: `python -m nesttile.mc.run {' '.join(argv)}`  ",
         f"Wall time: {wall:.0f} s with {jobs} parallel ngspice sessions (one session per cell and corner; "
         f"sum of the session times {sum(r['seconds'] for r in results):.0f} s, slowest "
         f"{max(r['seconds'] for r in results):.0f} s).  ",
         f"Runs per cell and corner: {', '.join(map(str, sorted(n)))}; seed {results[0]['seed']}; "
         f"{allruns} runs in all.",
         "",
         "Setup: the Magic-extracted R+C netlist of each cell (build/res/pex/<cell>.json), the trimmed kit "
         "models with MC_MM_SWITCH=1 (the kit's local-mismatch AGAUSS Vth terms, drawn per device and run; "
         "nominal run with MC_MM_SWITCH=0 in the same session), input pair ramps "
         f"{SLEW * 1e3:.0f} ps (20-80 %), {LOAD_FF:g} fF on every output; tt = 1.80 V 25 C, ss = 1.60 V 100 C. "
         "Per run the cell's two worst-case transitions (the slowest nominal event with the true rail rising "
         "and the slowest with it falling, picked by a nominal probe of every sensitising single-pair "
         "transition) are applied; resolve time = input pair 50 % crossing to both rails past 50 %; at the "
         "end of every step both rails must be full, complementary and correct.  Buffered cells (a static "
         "output stage per rail) are judged twice per event, at the output pins and at the internal "
         "cross-coupled rails ('@ internal rails' rows), each against its own nominal; their internal rails "
         "must be full and correct at every sample too.  A step lasts "
         f"{H_FACTOR:g} x the slowest nominal resolve time (>= {H_MIN:g} ns): a rail that has not crossed by "
         "then counts as not resolved.",
         "",
         f"## Criterion: every run resolves within {FRACTION:g} x nominal, same for every leaf and corner",
         "",
         f"* Upper bound (must catch a broken ratio): with one cross-coupled load 2x wide and NO mismatch "
         "(table below), take for each leaf and load the slower of the two corners (CI runs both); the "
         f"smallest of these is **{umin[0]:.2f} x** ({umin[1][0].split('__')[1]}, load {umin[1][1]}).  "
         f"{FRACTION:g} is the largest value in 0.1 steps under it, so a 2x ratio error in any load of any "
         "leaf fails the CI even before mismatch.  (At a single corner a 2x load can cost less: "
         f"{min((v, k) for k, d in wide.items() for v in d.values())[0]:.2f} x at "
         f"{' '.join(min((v, k) for k, d in wide.items() for v in d.values())[1]).replace('nt_dcv__', '')}.)",
         "* Lower bound (must not flag a healthy spread): at 4 sigma a Gaussian tail leaves < 3.2e-5 of runs "
         f"over the limit (0.03 expected in 1000 runs).  Margin (limit - mean) / sigma at {FRACTION:g} x, "
         "the smaller of the two events, per cell and corner: "
         + ", ".join(f"{c} {cn} {m:.1f} (sigma {100 * rel:.1f} %)" for m, rel, c, cn in cellm) + ".",
         f"* >= 4 sigma at {FRACTION:g} x: {', '.join(f'{c} {cn}' for m, _, c, cn in cellm if m >= 4) or 'none'}.  "
         f"< 4 sigma: {', '.join(f'{c} {cn}' for m, _, c, cn in cellm if m < 4) or 'none'}.",
         "* Failing cells and corners (failing runs / worst run): "
         + (", ".join(f"{r['cell'].split('__')[1]} {r['corner']} ({r['failures']} / "
                      f"{'not resolved' if not math.isfinite(r['worst_ratio']) else '%.2f x' % r['worst_ratio']}"
                      f"{'' if r['worst_ratio'] > umin[0] else ', COULD PASS with a limit under the bound'})"
                      for r in results if not r["ok"])
            + f".  A limit that passed them would have to exceed {umin[0]:.2f} x (where marked otherwise, "
              "it would not) and then a 2x load would no longer fail everywhere.  Their excess is a heavy tail, "
              "not a wider Gaussian: runs where the pull-down fights the load with a rail hanging near "
              "mid-level for nanoseconds (the ratio failure mode; at ss some do not resolve at all within "
              f"{H_FACTOR:g} x nominal).  The fix is sizing these trees, not the limit."
            if any(not r["ok"] for r in results) else "none."),
         "" if FRACTION < umin[0] else
         f"* WARNING: {FRACTION:g} is not below the smallest 2x-load slowdown {umin[0]:.2f}: the "
         "limit no longer catches a 2x ratio error in every leaf.",
         "",
         f"Result: PASS {', '.join(ok_cells) or 'none'}; FAIL (failing runs) {', '.join(bad_cells) or 'none'}.",
         "",
         "## Per cell and corner",
         ""] + table_rows(results) + [
         "",
         "Histograms (resolve / nominal per run, worse of the two events; blue = nominal, red = limit, "
         "NR = not resolved) are written at build time to `build/mc/<cell>_<corner>_n<N>_s<seed>.png`.",
         "",
         "## Planted ratio fault, no mismatch: one load 2x wide, worst resolve / nominal",
         "",
         "| cell | corner | " + " | ".join(["first load", "second load"]) + " |", "|---|---|---|---|"]
    for (cell, cn), d in sorted(wide.items()):
        v = list(d.items())
        L.append(f"| {cell.split('__')[1]} | {cn} | " + " | ".join(
            f"{k}: {'not resolved' if not math.isfinite(x) else f'{x:.2f}'}" for k, x in v) + " |")
    L += ["", "## Sampled delvto (proof that every run re-samples every device)", "",
          "| device | w um | corner | sigma(delvto) mV, mean over devices | devices | distinct values per device |",
          "|---|---|---|---|---|---|"]
    agg = {}
    for r in results:
        for d in r["delvto"].values():
            key = (d["kind"], d["w"], r["corner"])
            agg.setdefault(key, []).append((d["sigma_mV"], d["distinct"]))
    for (k, w, cn), v in sorted(agg.items()):
        L.append(f"| {'nfet_01v8' if k == 'n' else 'pfet_01v8_hvt'} | {w} | {cn} | "
                 f"{sum(x for x, _ in v) / len(v):.1f} | {len(v)} | {min(y for _, y in v)} |")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path


# ---------------------------------------------------------------- CLI

def _job(args):
    name, corner, n, seed = args
    try:
        r = run_mc(name, corner, n, seed)
        save(r)
        return r
    except MCError as e:
        return dict(error=str(e), cell=name, corner=corner)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m nesttile.mc.run", description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+", help="cell names (short or full) or 'all' for every DCVSL leaf")
    ap.add_argument("--n", type=int, default=50, help="mismatch runs per cell and corner (default 50)")
    ap.add_argument("--corner", default="tt", help="tt, ss or all (default tt)")
    ap.add_argument("--seed", type=int, default=DEFAULT_SEED)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="parallel ngspice sessions (default: usable cores)")
    ap.add_argument("--report", help="write the markdown report here")
    a = ap.parse_args(argv)
    try:
        cells = leaves() if a.cells == ["all"] else [_cell(x)["name"] for x in a.cells]
        corners = list(CORNERS) if a.corner == "all" else [a.corner]
        for cn in corners:
            if cn not in CORNERS:
                raise MCError(f"unknown corner '{cn}' (known: {', '.join(CORNERS)}, all)")
        if a.n < 1 or a.jobs < 1:
            raise MCError("--n and --jobs must be >= 1")
    except MCError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    jobs = [(c, cn, a.n, a.seed) for c in cells for cn in corners]
    t0 = time.monotonic()
    if a.jobs > 1 and len(jobs) > 1:
        from multiprocessing import Pool
        with Pool(min(a.jobs, len(jobs))) as p:
            results = p.map(_job, jobs, chunksize=1)
    else:
        results = [_job(j) for j in jobs]
    wall = time.monotonic() - t0
    errors = [r for r in results if "error" in r]
    for r in errors:
        print(f"error: {r['cell']} {r['corner']}: {r['error']}", file=sys.stderr)
    good = [r for r in results if "error" not in r]
    for line in table_rows(good):
        print(line)
    for r in good:
        print(f"{r['cell']} {r['corner']}: {'PASS' if r['ok'] else 'FAIL'} failures {r['failures']}/{r['n']} "
              f"worst {r['worst_ratio']:.3f}x  {r['seconds']:.1f} s  {r['png']}"
              + (f"  problems: {r['problems']}" if r["problems"] else ""))
    print(f"wall {wall:.1f} s")
    if a.report and good:
        wide = {(r["cell"], r["corner"]): wide_load_ratio(r["cell"], r["corner"], r["reference"]) for r in good}
        write_report(a.report, good, argv, wall, min(a.jobs, len(jobs)), wide)
        print(f"report: {a.report}")
    if errors:
        return 2
    return 0 if all(r["ok"] for r in good) else 1


if __name__ == "__main__":
    sys.exit(main())
