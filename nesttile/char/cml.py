"""NLDM characterisation of a CML cell at the differential crossing (phase 2).

    characterize(name, corner, workdir) -> result dict in the shape of nesttile.char.char
    (so nesttile.views.liberty writes it), for lib/nt_dcv_cml_<corner>.lib

Method (one ngspice run per cell and corner, all R+C netlists, one bias cell for every copy):
* every input pair is one stimulus: the true rail ramps from VDD - Sd to VDD while its
  complement ramps the other way (CML levels: Sd = the CML buffer's stated minimum swing at
  the corner, the smallest swing a CML input is promised; with the swing a buffer actually
  drives, nesttile.sim.cml.driver_swing, the converter's tables came out 15 % faster than a
  real driver's waveform gives, with the stated minimum 10 %); the index value is the
  20-80 % time of that ramp; side inputs sit at the CML levels of every sensitising state;
* delay: from the input pair's crossing (V(p) = V(p_N)) to the output pair's crossing
  (V(Y) = V(Y_N)), for full-swing outputs (the converter) to the rail's 50 % crossing;
  the same number is both rails' arc (they cross together);
* transition: the time the output pair takes from -0.6 Smin to +0.6 Smin of differential
  voltage (Smin: the cell's stated minimum swing), i.e. the 20-80 % span of a pair swinging
  exactly Smin; full-swing rails: 20-80 % of VDD;
* static power: a CML cell draws its tail current whatever it does: VDD x the cell's supply
  current before the edge is the leakage_power of that state (nW); the internal energy of an
  event is the supply energy of its window less that static part;
* input capacitance: |charge| into the input rail during its edge / Sd;
* every kept arc is the worst (largest mean delay) sensitising side state.
"""
import os

from nesttile import library
from nesttile.char import char as _char
from nesttile.sim import cml as _cml

SLEWS = _char.SLEWS
LOADS = _char.LOADS
T1 = 0.2            # ns, first edge
HALF = 3.0          # ns, half period (rise at T1, fall at T1 + HALF)
RAMP = _char.RAMP


class _Deck:
    def __init__(self, text):
        self._t = text

    def text(self):
        return self._t


def _full(name):
    return name.split("__")[1].startswith("cml2d")


def characterize(name, corner, workdir, slews=SLEWS, loads=LOADS, progress=True):
    c = library.cell(name)
    if c["cls"] != "CML":
        raise _char.CharError(f"{name} is not a CML cell")
    vdd, temp, inc = _cml.corner_params(corner)
    sd = _cml.STATED[_cml.DRIVER]["swing"].get(corner)
    if sd is None:
        raise _char.CharError(f"no stated CML swing for corner {corner}")
    full = _full(name)
    smin = None if full else _cml.STATED[name]["swing"][corner]
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    dut_nl = _cml.pex_netlist(c["name"])
    bias_nl = _cml.pex_netlist(_cml.BIAS_CELL)
    sx, px = _cml.ports(dut_nl, c["name"])
    sb, pb = _cml.ports(bias_nl, _cml.BIAS_CELL)
    groups = _char.input_groups(c)
    states = {g: _char.side_states(c, g) for g in groups}
    lo, hi = vdd - sd, vdd
    opair = [(a, b) for a, b in c["pairs"] if a in c["outputs"]][0]
    copies = [dict(k=f"{gi}_{si}_{i}_{j}", g=g, si=si, i=i, j=j)
              for gi, g in enumerate(groups) for si in range(len(states[g]))
              for i in range(len(slews)) for j in range(len(loads))]
    head = [f'.include "{inc}"', f'.include "{bias_nl}"']
    if dut_nl != bias_nl:
        head.append(f'.include "{dut_nl}"')
    head += [f".temp {temp:g}", ".option num_threads=1 method=gear reltol=1e-3", f"Vdd vdd 0 {vdd:g}",
             f"Vhs vhi_s 0 {hi:g}", f"Vls vlo_s 0 {lo:g}",
             _cml._inst("bias", sb, pb, dict(VPWR="vdd", VPB="vdd", VGND="0", VNB="0", BIAS="bias"), _cml.BIAS_CELL)]
    T2, T3 = T1 + HALF, T1 + 2 * HALF
    names = {}
    runs = []
    for i_s in range(len(slews)):           # one circuit per slew, run one after the other
        L = [f"* CML characterisation {c['name']} {corner} slew {slews[i_s]} ns"] + head
        meas = []
        for d in (d for d in copies if d["i"] == i_s):
            k, (p, pn) = d["k"], d["g"]
            side, o0, o1 = states[d["g"]][d["si"]]
            ramp = slews[d["i"]] / RAMP

            def pwl(a, b):
                return " ".join(f"{t:g}n {v:g}" for t, v in ((0, a), (T1, a), (T1 + ramp, b), (T2, b), (T2 + ramp, a)))
            L += [f"Vp{k} vp{k} 0 {vdd:g}",
                  f"Vi{k}_p n{k}_p 0 PWL({pwl(lo, hi)})", f"Vi{k}_n n{k}_n 0 PWL({pwl(hi, lo)})"]
            conn = dict(VPWR=f"vp{k}", VPB=f"vp{k}", VGND="0", VNB="0", BIAS="bias")
            conn[p], conn[pn] = f"n{k}_p", f"n{k}_n"
            for q, v in side.items():
                conn[q] = "vhi_s" if v else "vlo_s"
            for o in c["outputs"]:
                conn[o] = f"n{k}_{o.lower()}"
                L.append(f"C{k}_{o.lower()} n{k}_{o.lower()} 0 {loads[d['j']]:g}p")
            L.append(_cml._inst(f"c{k}", sx, px, conn, c["name"]))
            ya, yb = (f"n{k}_{opair[0].lower()}", f"n{k}_{opair[1].lower()}")
            # differential voltages as nodes (.meas takes single nodes)
            L += [f"Bdi{k} di{k} 0 V=v(n{k}_p)-v(n{k}_n)", f"Bdo{k} do{k} 0 V=v({ya})-v({yb})"]
            vo = f"v({ya})" if full else f"v(do{k})"
            thr = vdd / 2 if full else 0.0
            for e, trig, w0, w1, after in (("r", "RISE", T1, T2, o1), ("f", "FALL", T2, T3, o0)):
                oe = "RISE" if after[opair[0]] else "FALL"
                meas.append((f"d_{k}_{e}", f"TRIG v(di{k}) VAL=0 {trig}=1 TD={w0 - 0.05:g}n "
                                           f"TARG {vo} VAL={thr:g} {oe}=1 TD={w0 - 0.05:g}n"))
                if full:
                    a_, b_ = (0.2 * vdd, 0.8 * vdd) if oe == "RISE" else (0.8 * vdd, 0.2 * vdd)
                else:
                    a_, b_ = (-0.6 * smin, 0.6 * smin) if oe == "RISE" else (0.6 * smin, -0.6 * smin)
                meas.append((f"t_{k}_{e}", f"TRIG {vo} VAL={a_:g} {oe}=1 TD={w0 - 0.05:g}n "
                                           f"TARG {vo} VAL={b_:g} {oe}=1 TD={w0 - 0.05:g}n"))
                meas.append((f"e_{k}_{e}", f"INTEG i(Vp{k}) FROM={w0:g}n TO={w1:g}n"))
                meas.append((f"q_{k}_{e}_p", f"INTEG i(Vi{k}_p) FROM={w0:g}n TO={w0 + ramp + 0.5:g}n"))
                meas.append((f"q_{k}_{e}_n", f"INTEG i(Vi{k}_n) FROM={w0:g}n TO={w0 + ramp + 0.5:g}n"))
            meas.append((f"s_{k}_0", f"AVG i(Vp{k}) FROM={max(0.0, T1 - 0.15):g}n TO={T1 - 0.01:g}n"))
            meas.append((f"s_{k}_1", f"AVG i(Vp{k}) FROM={T2 - 0.3:g}n TO={T2 - 0.01:g}n"))
        for key, txt in meas:
            names[key] = f"m{len(names)}"
            L.append(f".meas tran {names[key]} {txt}")
        L += [f".tran 0.005n {T3 + 0.2:g}n", ".end"]
        runs.append(_Deck("\n".join(L) + "\n"))
    vals, log = _char.run_spice(runs, workdir, f"cml_{corner}")

    def get(key):
        v = vals.get(names[key])
        if v is None:
            raise _char.CharError(f"{c['name']} ({corner}): measurement {key} missing (log {log})")
        return v

    res = dict(cell=c["name"], corner=corner, vdd=vdd, temp=temp, slews=list(slews), loads=list(loads), input_swing=sd,
               pins={}, outputs={}, leakage=[], resolve={}, resolve_time=None,
               comment="CML: delays at the differential crossing (nesttile.char.cml)")
    ev = {}
    for d in copies:
        k = d["k"]
        side, o0, o1 = states[d["g"]][d["si"]]
        p_static = -vdd * (get(f"s_{k}_0") + get(f"s_{k}_1")) / 2          # W
        for e in ("r", "f"):
            dl = get(f"d_{k}_{e}") * 1e9
            tr = get(f"t_{k}_{e}") * 1e9
            if dl <= 0 or tr <= 0:
                raise _char.CharError(f"{c['name']} ({corner}): non-positive delay/transition on copy {k} {e}")
            e_sup = -vdd * get(f"e_{k}_{e}")                                  # J
            e_int = (e_sup - p_static * HALF * 1e-9) * 1e12                   # pJ
            qp, qn = abs(get(f"q_{k}_{e}_p")), abs(get(f"q_{k}_{e}_n"))
            ev[(k, e)] = dict(delay=dl, trans=tr, energy=e_int, qp=qp, qn=qn,
                              after=o1 if e == "r" else o0, static=p_static)
    # input capacitance (per rail, charge over the CML input swing)
    for g in groups:
        for q, key in ((g[0], "qp"), (g[1], "qn")):
            qs = [ev[(d["k"], e)][key] for d in copies if d["g"] == g for e in ("r", "f")]
            cap = sum(qs) / len(qs) / sd * 1e12
            res["pins"][q] = dict(direction="input", rise_capacitance=cap, fall_capacitance=cap,
                                  capacitance=cap, complement=g[1] if q == g[0] else g[0])
    # arcs
    at = {(d["g"], d["si"], d["i"], d["j"]): d["k"] for d in copies}
    ocomp = {opair[0]: opair[1], opair[1]: opair[0]}
    for o in c["outputs"]:
        arcs = {}
        for g in groups:
            for q in g:
                sense = _char.unateness(c, o, q)
                if sense is None:
                    continue
                arc = dict(timing_sense=sense)
                for od in ("rise", "fall"):
                    cands = []
                    for si in range(len(states[g])):
                        for e in ("r", "f"):
                            after = ev[(at[(g, si, 0, 0)], e)]["after"]
                            before = states[g][si][1] if e == "r" else states[g][si][2]
                            if before[o] == after[o] or ("rise" if after[o] else "fall") != od:
                                continue
                            q_dir = "rise" if (e == "r") == (q == g[0]) else "fall"
                            if sense == "non_unate" or (sense == "positive_unate") == (q_dir == od):
                                cands.append((si, e))
                    if not cands:
                        raise _char.CharError(f"{c['name']}: arc {q}->{o} ({od}) not sensitised")

                    def mean(se):
                        return sum(ev[(at[(g, se[0], i, j)], se[1])]["delay"]
                                   for i in range(len(slews)) for j in range(len(loads)))
                    si, e = max(sorted(cands), key=mean)
                    grid = lambda what: [[ev[(at[(g, si, i, j)], e)][what] for j in range(len(loads))]
                                         for i in range(len(slews))]
                    arc[f"cell_{od}"] = grid("delay")
                    arc[f"{od}_transition"] = grid("trans")
                    arc[f"{od}_power"] = [[x / 2 for x in row] for row in grid("energy")]
                    side = states[g][si][0]
                    arc[f"{od}_side_state"] = dict(side)
                    arc[f"{od}_comment"] = (f"{od}: side inputs {_char.when_string(side, sorted(side)) or '(none)'}; "
                                            "delay input-pair crossing -> output-pair crossing")
                arcs[q] = arc
        res["outputs"][o] = dict(function=c["functions"][o], complement=ocomp.get(o), arcs=arcs)
    ri, rj = len(slews) // 2, len(loads) // 2
    res["resolve_time"] = max(ev[(at[(g, si, ri, rj)], e)]["delay"] for g in groups
                              for si in range(len(states[g])) for e in ("r", "f"))
    res["resolve_ref"] = dict(slew=slews[ri], load=loads[rj])
    # static (tail) power per legal state, from the copies that sit in it before an edge
    seen = {}
    for d in copies:
        side, o0, o1 = states[d["g"]][d["si"]]
        vec = dict(side)
        vec[d["g"][0]], vec[d["g"][1]] = 0, 1
        key = _char.when_string(vec, c["inputs"])
        seen.setdefault(key, []).append(ev[(d["k"], "r")]["static"])
    for when, ps in sorted(seen.items()):
        res["leakage"].append(dict(when=when, power=sum(ps) / len(ps) * 1e9))
    res["cell_leakage_power"] = sum(lk["power"] for lk in res["leakage"]) / len(res["leakage"])
    res["static_current_ua"] = res["cell_leakage_power"] / vdd / 1e3
    if progress:
        print(f"[char-cml] {c['name']} {corner}: {len(copies)} copies, resolve {res['resolve_time'] * 1000:.1f} ps",
              flush=True)
    return res
