"""Characterisation of a dual-rail flip-flop (cls SEQ) at one corner with ngspice
on its extracted R+C netlist.

    characterize_seq(name, netlist, corner, workdir) -> dict

Method (every figure from our own ngspice runs, thresholds as in the kit:
delay 50 %-50 %, transition 20-80 %; the data pair D/D_N always switches
together, complementary, with a 20-80 % transition of DATA_SLEW; the clock
with the table's transition):
* clock-to-output: per CLK transition (the 5 slews of nesttile.char.char) and
  load (its 5 loads, on both output rails) one copy of the cell; the edge
  after D rose (Q rises, Q_N falls) and the edge after D fell give cell_rise /
  cell_fall and the transitions of BOTH rails (timing_type rising_edge,
  related pin CLK).  Data settle a quarter period before the edge.
* setup: the data pair flips to the new value ts before the CLK 50 % point;
  the edge passes when the output takes the new value with clock-to-output
  no more than PUSHOUT (10 %) above its value with the data long settled.
  setup = the smallest passing ts, found on a coarse sweep (one copy per ts)
  refined by a fine sweep (STEP_FINE); D rising (rise_constraint) and D falling
  (fall_constraint) apart.  The same figures are the D_N arcs with the
  edges swapped (D_N falls when D rises).
* hold: the old value is set a long time before the edge and the pair flips
  th after the CLK 50 % point; passes when the output takes the OLD value
  within the same pushout; hold = the smallest passing th (may be negative).
* minimum pulse width: a CLK high pulse of width w (50 %-50 %) after D changed
  must still write the new value (high), and a CLK low pulse of width w between
  two high phases must let the master take the new value (low); smallest
  passing w, coarse then fine sweep.
* constraints and pulse widths are characterised at the reference point: CLK
  transition REF_SLEW, data transition DATA_SLEW, load REF_LOAD, and written
  as scalar Liberty constraints (stated in the cell's comment).
* leakage: static supply current with the flop holding 0 and holding 1, CLK
  low; input capacitance: charge into each input source over its ramp / VDD.
"""
import os
import re
import subprocess
import time

from nesttile import library
from nesttile.char.char import SLEWS, LOADS, RAMP
from nesttile.char.models import CORNERS, ModelError, model_include
from nesttile.sim.func import read_subckts

DATA_SLEW = 0.04        # ns (20-80 %) of the data pair
REF_SLEW = 0.15         # ns CLK transition for constraints and pulse widths (the middle slew)
REF_LOAD = 0.005        # pF (the middle load)
PUSHOUT = 0.10          # clock-to-output degradation accepted by setup / hold
T = 6.0                 # ns, clock period of the clock-to-output bench (half period > the largest ramp)
TC = 4.0                # ns, clock period of the constraint benches (reference slew only)
STEP_FINE = 0.01        # ns, resolution of the constraint and pulse-width searches
SPICE_TIMEOUT = 900


class SeqCharError(RuntimeError):
    pass


def _ramp(s):
    return s / RAMP


class Bench:
    """Copies of the cell in one ngspice deck, each with its own sources and loads."""

    def __init__(self, c, sub, ports, netlist, corner):
        self.c, self.sub, self.ports, self.netlist, self.corner = c, sub, ports, netlist, corner
        self.vdd = CORNERS[corner][1]
        self.lines, self.meas, self.n, self.tstop = [], [], 0, 1.0
        s = c["seq"]
        self.clk, self.d, self.q, self.qn = s["clock"], s["next_state"], s["q"], s["qn"]
        self.dn = dict(c["pairs"])[self.d]

    def _pwl(self, pts):
        return " ".join(f"{t:.5f}n {v:g}" for t, v in pts)

    def wave(self, t0, v0, changes):
        """PWL points from level v0 (0/1) with changes [(t_mid, new level, ramp)] where t_mid is
        the 50 % point of the ramp."""
        pts = [(0.0, v0 * self.vdd)]
        cur = v0
        for tm, v, r in sorted(changes):
            if v == cur:
                continue
            pts += [(tm - r / 2, cur * self.vdd), (tm + r / 2, v * self.vdd)]
            cur = v
        return pts

    def copy(self, clk_pts, d_pts, load, own_supply=False):
        k = self.n
        self.n += 1
        vdd = f"vs{k}" if own_supply else "vdd"
        if own_supply:
            self.lines.append(f"VS{k} vs{k} 0 {self.vdd:g}")
        node = {self.clk: f"c{k}", self.d: f"d{k}", self.dn: f"dn{k}", self.q: f"q{k}", self.qn: f"qn{k}",
                "VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0"}
        dn_pts = [(t, self.vdd - v) for t, v in d_pts]
        self.lines.append(f"VC{k} c{k} 0 PWL({self._pwl(clk_pts)})")
        self.lines.append(f"VD{k} d{k} 0 PWL({self._pwl(d_pts)})")
        self.lines.append(f"VDN{k} dn{k} 0 PWL({self._pwl(dn_pts)})")
        self.lines.append(f"X{k} {' '.join(node[p.upper()] for p in self.ports)} {self.sub}")
        self.lines.append(f"CQ{k} q{k} 0 {load * 1e3:g}f")
        self.lines.append(f"CQN{k} qn{k} 0 {load * 1e3:g}f")
        self.tstop = max(self.tstop, clk_pts[-1][0], d_pts[-1][0])
        return k

    def m(self, text):
        name = f"m{len(self.meas)}"
        self.meas.append(f".meas tran {name} {text}")
        return name

    def run(self, workdir, tag, tstop, tstep=0.01):
        os.makedirs(workdir, exist_ok=True)
        try:
            models = model_include(self.corner)
        except ModelError as e:
            raise SeqCharError(str(e)) from None
        _, vdd, temp, _ = CORNERS[self.corner]
        deck = [f"* nest-tile flip-flop characterisation {self.c['name']} {self.corner} {tag}",
                f'.include "{models}"', f'.include "{os.path.abspath(self.netlist)}"',
                f".temp {temp:g}", ".option num_threads=1 method=gear reltol=1e-3", f"Vvdd vdd 0 {vdd:g}"]
        deck += self.lines + [f".tran {tstep:g}n {tstop:g}n"] + self.meas + [".end"]
        path = os.path.join(workdir, f"{tag}.spice")
        with open(path, "w") as f:
            f.write("\n".join(deck) + "\n")
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        try:
            r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                               text=True, timeout=SPICE_TIMEOUT, env=dict(os.environ, OMP_WAIT_POLICY="PASSIVE"))
        except FileNotFoundError:
            raise SeqCharError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise SeqCharError(f"ngspice {tag} timed out after {SPICE_TIMEOUT} s") from None
        with open(os.path.join(workdir, f"{tag}.log"), "w") as f:
            f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
        vals = {}
        for mm in re.finditer(r"^\s*(m\d+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
            vals[mm.group(1)] = float(mm.group(2))
        if r.returncode != 0:
            raise SeqCharError(f"ngspice {tag} exit {r.returncode}; see {workdir}/{tag}.log")
        return vals


def _resolve(c, netlist):
    subs = read_subckts(netlist)
    match = [s for s in subs if s.lower() == c["name"].lower()]
    if not match:
        raise SeqCharError(f"{netlist}: no .subckt {c['name']}")
    return match[0], subs[match[0]]


# ------------------------------------------------------------------ benches
def clk_q_bench(B, slew, load, t0=1.0, period=T):
    """Edges at t0, t0+period, t0+2*period (50 % points); D: 0, then 1 before edge 1, 0 before
    edge 2.  Returns the measurement names {(out, dir): (delay, trans)} for edges 1 and 2."""
    r = _ramp(slew)
    edges = [t0 + i * period for i in range(3)]
    ch = []
    for e in edges:
        ch += [(e, 1, r), (e + period / 2, 0, r)]
    clk = B.wave(0, 0, ch)
    dr = _ramp(DATA_SLEW)
    d = B.wave(0, 0, [(edges[0] + 0.75 * period, 1, dr), (edges[1] + 0.75 * period, 0, dr)])
    k = B.copy(clk, d, load)
    out = {}
    vdd = B.vdd
    for e, qdir in ((edges[1], "rise"), (edges[2], "fall")):
        for o, odir in ((B.q, qdir), (B.qn, "fall" if qdir == "rise" else "rise")):
            node = f"q{k}" if o == B.q else f"qn{k}"
            RF = "RISE" if odir == "rise" else "FALL"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if odir == "rise" else (0.8 * vdd, 0.2 * vdd)
            md = B.m(f"WHEN v({node})={vdd / 2:g} TD={e - r / 2:g}n {RF}=1")
            mt = B.m(f"TRIG v({node}) VAL={lo:g} TD={e - r / 2:g}n {RF}=1 TARG v({node}) VAL={hi:g} TD={e - r / 2:g}n {RF}=1")
            out[(o, odir)] = (md, mt, e)
    return k, out, edges[-1] + period


def capture_bench(B, new, t_data, t_edge, hold_old=None, clk_hi=None, clk_lo_at=None, load=REF_LOAD):
    """One copy: edge 0 at 1 ns stores `1-new`; the data pair goes to `new` with its 50 % point at
    t_data; the judged edge has its 50 % point at t_edge (high for clk_hi ns, default T/2); with
    hold_old the data pair returns to 1-new at hold_old (hold test).  clk_lo_at: the clock falls
    (50 %) at clk_lo_at before t_edge (low-pulse test; otherwise it falls at 1 + T/2).
    Returns (copy, measure names)."""
    r, dr = _ramp(REF_SLEW), _ramp(DATA_SLEW)
    hi = TC / 2 if clk_hi is None else clk_hi
    ch = [(1.0, 1, r)]
    if clk_lo_at is None:
        ch += [(1.0 + TC / 2, 0, r)]
        ch += [(t_edge, 1, r), (t_edge + hi, 0, r)]
    else:
        # clock high from 1 ns until clk_lo_at, then the low pulse, then high again
        ch += [(clk_lo_at, 0, r), (t_edge, 1, r), (t_edge + TC / 2, 0, r)]
    clk = B.wave(0, 0, ch)
    dch = [(t_data, new, dr)]
    if hold_old is not None:
        dch.append((hold_old, 1 - new, dr))
    d = B.wave(0, 1 - new, dch)
    k = B.copy(clk, d, load)
    node = f"q{k}"
    RF = "RISE" if new else "FALL"
    md = B.m(f"WHEN v({node})={B.vdd / 2:g} TD={t_edge - r / 2:g}n {RF}=1")
    mv = B.m(f"FIND v({node}) AT={t_edge + TC / 2 - 0.2:g}n")
    mvn = B.m(f"FIND v(qn{k}) AT={t_edge + TC / 2 - 0.2:g}n")
    return k, (md, mv, mvn)


def _passes(vals, names, new, t_edge, limit, vdd):
    md, mv, mvn = names
    v, vn = vals.get(mv), vals.get(mvn)
    if v is None or vn is None:
        return False
    ok_level = (v > 0.8 * vdd and vn < 0.2 * vdd) if new else (v < 0.2 * vdd and vn > 0.8 * vdd)
    if not ok_level:
        return False
    t = vals.get(md)
    if limit is None:
        return True
    return t is not None and (t * 1e9 - t_edge) <= limit


def _trial(c, sub, ports, netlist, corner, workdir, tag, kind, xs, limit):
    """One small deck: the test at xs[new] for new = 1 and new = 0 (two copies).
    Returns {new: passes}."""
    B = Bench(c, sub, ports, netlist, corner)
    t_edge = 1.0 + TC
    jobs = []
    for new in (1, 0):
        x = xs[new]
        if kind == "setup":
            k, nm = capture_bench(B, new, t_edge - x, t_edge)
            judged = new
        elif kind == "hold":
            # the data pair goes to `new` x after the edge; the OLD value 1 - new must be stored
            k, nm = capture_bench(B, 1 - new, 1.0 + 0.75 * TC, t_edge, hold_old=t_edge + x)
            judged = 1 - new
        elif kind == "width_hi":
            k, nm = capture_bench(B, new, 1.0 + 0.75 * TC, t_edge, clk_hi=x)
            judged = new
        else:   # width_lo: clock high from 1 ns, data changes while high, low pulse of x ns
            k, nm = capture_bench(B, new, 1.0 + 0.5 * TC, t_edge, clk_lo_at=t_edge - x)
            judged = new
        jobs.append((new, nm, judged))
    vals = B.run(workdir, tag, t_edge + TC / 2, tstep=0.02)
    return {new: _passes(vals, nm, judged, t_edge, None if limit is None else limit[judged], B.vdd)
            for new, nm, judged in jobs}


def _search(c, sub, ports, netlist, corner, workdir, kind, lo, hi, limit, lo_is_floor=False):
    """Bisection per sense between lo (must fail) and hi (must pass) down to STEP_FINE;
    both senses (each at its own midpoint) share each deck.  Returns {new: smallest passing x}.
    lo_is_floor: lo is the smallest stimulus the bench can draw (a pulse of two ramps); a pass
    there returns lo itself, a conservative bound (the cell may work with less)."""
    r = _trial(c, sub, ports, netlist, corner, workdir, f"{kind}_hi", kind, {1: hi, 0: hi}, limit)
    if not all(r.values()):
        raise SeqCharError(f"{c['name']} {corner} {kind}: fails even at {hi} ns ({r})")
    r = _trial(c, sub, ports, netlist, corner, workdir, f"{kind}_lo", kind, {1: lo, 0: lo}, limit)
    if any(r.values()):
        if lo_is_floor and all(r.values()):
            return {1: lo, 0: lo}
        raise SeqCharError(f"{c['name']} {corner} {kind}: passes already at {lo} ns ({r}): widen the search")
    a, b = {1: lo, 0: lo}, {1: hi, 0: hi}
    n = 0
    while max(b[v] - a[v] for v in (1, 0)) > STEP_FINE:
        mids = {v: round((a[v] + b[v]) / 2, 4) for v in (1, 0)}
        res = _trial(c, sub, ports, netlist, corner, workdir, f"{kind}_{n}", kind, mids, limit)
        for v in (1, 0):
            if b[v] - a[v] > STEP_FINE:
                if res[v]:
                    b[v] = mids[v]
                else:
                    a[v] = mids[v]
        n += 1
    return {v: round(b[v], 4) for v in (1, 0)}


def characterize_seq(name, netlist, corner, workdir, slews=SLEWS, loads=LOADS, constraints=True):
    c = library.cell(name)
    if c["cls"] != "SEQ":
        raise SeqCharError(f"{c['name']} is not a sequential cell")
    if corner not in CORNERS:
        raise SeqCharError(f"unknown corner {corner!r}")
    sub, ports = _resolve(c, netlist)
    t_start = time.time()
    # ------------------------------------------------ clock-to-output grid + caps + leakage
    grid, vals = {}, {}
    for i, s in enumerate(slews):
        Bs = Bench(c, sub, ports, netlist, corner)
        names = {}
        for j, ld in enumerate(loads):
            k, nm, te = clk_q_bench(Bs, s, ld)
            names[j] = nm
        v = Bs.run(workdir, f"clk_q_{i}", te + 0.1)
        for j in names:
            grid[(i, j)] = ({key: (f"s{i}{md}", f"s{i}{mt}", e) for key, (md, mt, e) in names[j].items()}, _ramp(s))
        vals.update({f"s{i}{key}": x for key, x in v.items()})
    B = Bench(c, sub, ports, netlist, corner)
    k0, _, tend = clk_q_bench(B, slews[len(slews) // 2], loads[len(loads) // 2])
    # leakage: copies on their own supplies holding 1 / 0 (CLK low after the last edge)
    leak = {}
    for v in (1, 0):
        r = _ramp(REF_SLEW)
        clk = B.wave(0, 0, [(1.0, 1, r), (1.0 + T / 2, 0, r)])
        d = B.wave(0, v, [])
        k = B.copy(clk, d + [(tend, v * B.vdd)], REF_LOAD, own_supply=True)
        leak[v] = B.m(f"AVG i(VS{k}) FROM={tend - 2:g}n TO={tend:g}n")
    # input capacitance: charge into the sources of the reference copy over the ramps
    ref_i, ref_j = slews.index(REF_SLEW) if REF_SLEW in slews else len(slews) // 2, len(loads) // 2
    kref = k0
    e1 = 1.0 + T
    r = _ramp(slews[ref_i])
    dr = _ramp(DATA_SLEW)
    qm = {
        ("CLK", "rise"): B.m(f"INTEG i(VC{kref}) FROM={e1 - r / 2:g}n TO={e1 + r / 2 + 0.5:g}n"),
        ("CLK", "fall"): B.m(f"INTEG i(VC{kref}) FROM={e1 + T / 2 - r / 2:g}n TO={e1 + T / 2 + r / 2 + 0.5:g}n"),
        ("D", "rise"): B.m(f"INTEG i(VD{kref}) FROM={1 + 0.75 * T - dr / 2:g}n TO={1 + 0.75 * T + dr / 2 + 0.3:g}n"),
        ("D", "fall"): B.m(f"INTEG i(VD{kref}) FROM={e1 + 0.75 * T - dr / 2:g}n TO={e1 + 0.75 * T + dr / 2 + 0.3:g}n"),
        ("D_N", "fall"): B.m(f"INTEG i(VDN{kref}) FROM={1 + 0.75 * T - dr / 2:g}n TO={1 + 0.75 * T + dr / 2 + 0.3:g}n"),
        ("D_N", "rise"): B.m(f"INTEG i(VDN{kref}) FROM={e1 + 0.75 * T - dr / 2:g}n TO={e1 + 0.75 * T + dr / 2 + 0.3:g}n"),
    }
    vals.update(B.run(workdir, "caps_leak", tend + 0.1))
    vdd = B.vdd
    out = {}
    for o in (B.q, B.qn):
        tabs = {t: [[None] * len(loads) for _ in slews] for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for (i, j), (names, rr) in grid.items():
            for odir in ("rise", "fall"):
                md, mt, e = names[(o, odir)]
                if md not in vals or mt not in vals:
                    raise SeqCharError(f"{c['name']} {corner}: {o} does not {odir} at slew {slews[i]} load {loads[j]} "
                                       f"(see {workdir}/clk_q.log)")
                tabs[f"cell_{odir}"][i][j] = round(vals[md] * 1e9 - e, 6)
                tabs[f"{odir}_transition"][i][j] = round(vals[mt] * 1e9, 6)
        out[o] = tabs
    pins = {}
    for p in (B.clk, B.d, B.dn):
        key = "CLK" if p == B.clk else ("D" if p == B.d else "D_N")
        cr = abs(vals[qm[(key, "rise")]]) / vdd * 1e12          # C / V -> pF
        cf = abs(vals[qm[(key, "fall")]]) / vdd * 1e12
        pins[p] = dict(rise_capacitance=round(cr, 7), fall_capacitance=round(cf, 7),
                       capacitance=round((cr + cf) / 2, 7))
    leakage = [dict(when=f"!{B.clk}&{'' if v else '!'}{B.q}", power=round(abs(vals[leak[v]]) * vdd * 1e9, 6))
               for v in (1, 0)]
    res = dict(corner=corner, slews=list(slews), loads=list(loads), outputs=out, pins=pins, leakage=leakage,
               ref=dict(clk_slew=slews[ref_i], data_slew=DATA_SLEW, load=loads[ref_j]), method=__doc__.split("\n\n")[1])
    if constraints:
        # clock-to-Q at the reference point, the base of the pushout criterion (new value 1: Q rises)
        base = {1: out[B.q]["cell_rise"][ref_i][ref_j], 0: out[B.q]["cell_fall"][ref_i][ref_j]}
        limit = {v: base[v] * (1 + PUSHOUT) + 0.0 for v in (1, 0)}
        # limit measured from the CLK 50 % point
        su = _search(c, sub, ports, netlist, corner, workdir, "setup", -0.3, 1.3, limit)
        ho = _search(c, sub, ports, netlist, corner, workdir, "hold", -0.8, 0.8, limit)
        w0 = round(_ramp(REF_SLEW) + STEP_FINE, 3)       # the narrowest pulse two ramps can draw
        wh = _search(c, sub, ports, netlist, corner, workdir, "width_hi", w0, w0 + 1.28, None, lo_is_floor=True)
        wl = _search(c, sub, ports, netlist, corner, workdir, "width_lo", w0, w0 + 1.28, None, lo_is_floor=True)
        res["setup"] = dict(rise=su[1], fall=su[0])          # D rising / falling
        # hold sweep: new=1 means the data pair went to 1 after the edge, the old value 0 judged
        res["hold"] = dict(rise=ho[1], fall=ho[0])
        res["min_pulse_width"] = dict(high=max(wh.values()), low=max(wl.values()))
        res["clk_q_ref"] = base
    res["seconds"] = round(time.time() - t_start, 1)
    return res
