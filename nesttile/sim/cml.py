"""Current-mode (CML) cells on their R+C netlists: stated minimum swing, function at the
differential crossing, tail current; the bias cell's output and supply current.

    check(name, corner, workdir)            -> dict(ok, problems, figures)
    python -m nesttile.sim.cml CELL CORNER [--plant-half-tail]

One ngspice run per cell and corner, everything extracted (Magic R+C, build/pex):
  * the bias cell nt_dcv__cmlbias_1 drives BIAS (the row's bias track);
  * every input pair of the cell under test is driven by a CML buffer (R+C) whose own inputs
    are full-swing complementary ramps, i.e. DCVSL-level rails straight into a CML input (the
    driver's outputs are checked like the cell's: that is the "DCVSL drives CML" proof);
  * every CML output pair carries the stated load: FANOUT CML-buffer inputs (R+C) and
    C_WIRE on each rail; the converter's full-swing rails carry C_FULL each;
  * the input pairs step through a Gray sequence of the legal vectors (one pair switches per
    step, every pair both ways), HOLD ns per step.
At the end of every step the differential output V(Y) - V(Y_N) must have the sign of the
registry function and at least the stated minimum swing for the corner (STATED); in every
step whose expected output changes the pair must cross exactly once (none when it does not):
the function read at the crossing, no false crossing.  The delay is from the driving pair's
crossing to the output pair's crossing.  The converter (cml2d) must instead put both rails
within LEVEL x VDD of the function's rails.  The cell's own supply (a separate source) gives
its static (tail) current at every step end.
Corners come from nesttile.char.models.CORNERS: a corner added there (ff, sf, fs) plugs in,
provided STATED has its figures (else a clear error, never a silent pass).
"""
import itertools
import json
import os
import re
import subprocess
import sys

from nesttile import library

BIAS_CELL = f"{library.LIB}__cmlbias_1"
DRIVER = f"{library.LIB}__cmlbuf_1"
FANOUT = 4            # CML-buffer inputs on every CML output pair
C_WIRE = 0.005        # pF of wire on every CML output rail
C_FULL = 0.005        # pF on every full-swing (converter) output rail
HOLD = 2.0            # ns per vector step
EDGE = 0.05           # ns full-swing input ramps
LEVEL = 0.1           # converter rails within 10 % of VDD
ROW_TAILS = 24        # tails on the bias track in the bias cell's own check (one row of CML cells)

# Stated per cell and corner: minimum |V(Y) - V(Y_N)| at every step end, volts, with the load
# above (CML cells); the bias cell's BIAS window, volts.  These are the datasheet figures.
STATED = {
    "nt_dcv__cmlbuf_1": dict(swing={"tt": 0.75, "ss": 0.50, "ff": 0.85, "sf": 0.90, "fs": 0.50}),
    "nt_dcv__cmlxor2_1": dict(swing={"tt": 0.60, "ss": 0.40, "ff": 0.70, "sf": 0.75, "fs": 0.40}),
    "nt_dcv__cml2d_1": dict(),
    "nt_dcv__cmlbias_1": dict(vbias={"tt": (0.90, 1.15), "ss": (0.85, 1.15), "ff": (0.90, 1.15),
                                     "sf": (0.75, 1.00), "fs": (1.00, 1.30)}),
}
SPICE_TIMEOUT = 600


class CmlCheckError(RuntimeError):
    """The CML check cannot run (missing netlist, corner without stated figures, ngspice failure)."""


# ---------------------------------------------------------------- inputs

def corner_params(corner):
    from nesttile.char.models import CORNERS, ModelError, model_include
    if corner not in CORNERS:
        raise CmlCheckError(f"unknown corner '{corner}' (nesttile.char.models.CORNERS has {', '.join(CORNERS)})")
    _, vdd, temp, _ = CORNERS[corner]
    try:
        inc = model_include(corner)
    except ModelError as e:
        raise CmlCheckError(str(e)) from None
    return vdd, temp, inc


def pex_netlist(name):
    """The Magic R+C netlist of a cell (build/res/pex/<cell>.json from `flow pex`)."""
    from nesttile import flow
    r = flow.load("pex", name)
    if not r or not os.path.isfile(r.get("spice", "")):
        raise CmlCheckError(f"{name}: no extracted R+C netlist; run `python -m nesttile.flow pex {name}` first")
    return r["spice"]


def ports(netlist, name):
    from nesttile.sim.func import read_subckts, FuncCheckError
    try:
        subs = read_subckts(netlist)
    except FuncCheckError as e:
        raise CmlCheckError(str(e)) from None
    for s, p in subs.items():
        if s.lower() == name.lower():
            return s, p
    raise CmlCheckError(f"{netlist}: no .subckt {name}")


def plant_half_tail(src, dst):
    """A damaged copy of an R+C netlist with the tail half as wide: every second device whose
    gate is on BIAS (the tail fingers, all W 0.42) is left out, halving the tail's total width
    (a 0.21 um finger has no kit model bin, so the fingers are halved in number, not in W)."""
    out, tails = [], 0
    for line in open(src):
        t = line.split()
        if t and t[0][0] in "Xx" and len(t) > 5 and t[2].upper().split(".")[0] == "BIAS":
            tails += 1
            if tails % 2 == 0:
                line = "* planted fault (tail half as wide): " + line
        out.append(line)
    if tails < 2 or tails % 2:
        raise CmlCheckError(f"{src}: {tails} tail devices on BIAS; the planted fault needs an even number")
    with open(dst, "w") as f:
        f.writelines(out)
    return dst, tails // 2


def gray_steps(c):
    """Vector sequence: a Gray walk over the input pairs, then back, so every pair switches
    both ways and exactly one pair per step."""
    groups = [a for a, b in c["pairs"] if a in c["inputs"]]
    n = len(groups)
    walk = [k ^ (k >> 1) for k in range(2 ** n)]
    seq = walk + walk[::-1][1:] + walk[1:2]
    vecs = []
    for code in seq:
        v = {}
        for i, g in enumerate(groups):
            bit = (code >> (n - 1 - i)) & 1
            v[g] = bit
            v[dict((a, b) for a, b in c["pairs"])[g]] = 1 - bit
        vecs.append(v)
    return groups, vecs


# ---------------------------------------------------------------- deck

def _inst(tag, sub, ports_, conn, model_name):
    up = {k.upper(): v for k, v in conn.items()}
    missing = [p for p in ports_ if p.upper() not in up]
    if missing:
        raise CmlCheckError(f"{model_name}: ports {', '.join(missing)} not connected in the bench")
    return f"X{tag} {' '.join(up[p.upper()] for p in ports_)} {sub}"


def deck(name, corner, workdir, dut_netlist=None, full_rail_inputs=False, hold=None, c_wire=None):
    HOLD = hold or globals()["HOLD"]
    C_WIRE = globals()["C_WIRE"] if c_wire is None else c_wire
    c = library.cell(name)
    vdd, temp, inc = corner_params(corner)
    nets = {BIAS_CELL: pex_netlist(BIAS_CELL), DRIVER: pex_netlist(DRIVER)}
    dut_nl = os.path.abspath(dut_netlist or pex_netlist(name))
    pw = dict(VPWR="vdd", VPB="vdd", VGND="0", VNB="0")
    L = [f"* nest-tile CML check: {name} {corner} (VDD {vdd} V, {temp} C)",
         f'.include "{inc}"']
    for n in sorted(set(nets.values())):
        L.append(f'.include "{n}"')
    # the cell under test under its own subckt name (it may be the driver's own cell, or a
    # planted copy of it)
    sx0, px = ports(dut_nl, name)
    dut_copy = os.path.join(workdir, "dut.spice")
    with open(dut_nl) as f:
        txt = f.read()
    txt, n = re.subn(rf"(?im)^(\.subckt\s+){re.escape(sx0)}(\s)", rf"\g<1>{sx0}_dut\g<2>", txt)
    if n != 1:
        raise CmlCheckError(f"{dut_nl}: cannot rename .subckt {sx0}")
    with open(dut_copy, "w") as f:
        f.write(txt)
    sx = f"{sx0}_dut"
    L += [f'.include "{dut_copy}"', f".temp {temp:g}", ".option num_threads=1 method=gear",
          f"Vdd vdd 0 {vdd:g}", f"Vdut vdut 0 {vdd:g}"]
    sb, pb = ports(nets[BIAS_CELL], BIAS_CELL)
    sd, pd = ports(nets[DRIVER], DRIVER)
    L.append(_inst("bias", sb, pb, dict(pw, BIAS="bias"), BIAS_CELL))
    groups, vecs = gray_steps(c)
    comp = dict((a, b) for a, b in c["pairs"])
    save = []
    for g in groups:
        gn = comp[g]
        pts_t, pts_c = ["0 0" if not vecs[0][g] else f"0 {vdd:g}"], []
        lvl = vecs[0][g]
        pts_t, pts_c = [(0.0, lvl)], [(0.0, 1 - lvl)]
        for k, v in enumerate(vecs[1:], 1):
            if v[g] != lvl:
                t0 = k * HOLD
                pts_t += [(t0, lvl), (t0 + EDGE, v[g])]
                pts_c += [(t0, 1 - lvl), (t0 + EDGE, 1 - v[g])]
                lvl = v[g]
        for src, pts in ((g, pts_t), (gn, pts_c)):
            L.append(f"Vs_{src.lower()} s_{src.lower()} 0 PWL(" +
                     " ".join(f"{t:g}n {b * vdd:g}" for t, b in pts) + ")")
        if full_rail_inputs:
            L += [f"Rf_{g.lower()} s_{g.lower()} i_{g.lower()} 1", f"Rf_{gn.lower()} s_{gn.lower()} i_{gn.lower()} 1"]
        else:
            L.append(_inst(f"drv_{g.lower()}", sd, pd,
                           dict(pw, A=f"s_{g.lower()}", A_N=f"s_{gn.lower()}", Y=f"i_{g.lower()}",
                                Y_N=f"i_{gn.lower()}", BIAS="bias"), DRIVER))
            for q in (g, gn):
                L.append(f"Cw_i_{q.lower()} i_{q.lower()} 0 {C_WIRE:g}p")
        save += [f"i_{g.lower()}", f"i_{gn.lower()}"]
    conn = dict(VPWR="vdut", VPB="vdut", VGND="0", VNB="0", BIAS="bias")
    for q in c["inputs"]:
        conn[q] = f"i_{q.lower()}"
    for o in c["outputs"]:
        conn[o] = f"o_{o.lower()}"
    L.append(_inst("dut", sx, px, conn, name))
    opairs = [(a, b) for a, b in c["pairs"] if a in c["outputs"]]
    for a, b in opairs:
        if c["cls"] == "CML":
            full = name.split("__")[1].startswith("cml2d")
            if full:
                for q in (a, b):
                    L.append(f"Cl_{q.lower()} o_{q.lower()} 0 {C_FULL:g}p")
            else:
                for k in range(FANOUT):
                    L.append(_inst(f"fo{k}_{a.lower()}", sd, pd,
                                   dict(pw, A=f"o_{a.lower()}", A_N=f"o_{b.lower()}", Y=f"f{k}_{a.lower()}",
                                        Y_N=f"f{k}_{b.lower()}", BIAS="bias"), DRIVER))
                    L += [f"Cf{k}_{a.lower()} f{k}_{a.lower()} 0 {C_WIRE:g}p",
                          f"Cf{k}_{b.lower()} f{k}_{b.lower()} 0 {C_WIRE:g}p"]
                for q in (a, b):
                    L.append(f"Cw_o_{q.lower()} o_{q.lower()} 0 {C_WIRE:g}p")
        save += [f"o_{a.lower()}", f"o_{b.lower()}"]
    tstop = len(vecs) * HOLD
    out = os.path.join(workdir, f"cml_{corner}.txt")
    L += [f".tran 0.005n {tstop:g}n", ".control", "run",
          f"wrdata {out} " + " ".join(f"v({n})" for n in save) + " i(Vdut) i(Vdd) v(bias)",
          "echo NT_DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", out, save, vecs, groups, opairs, vdd


def run(name, corner, workdir, dut_netlist=None, full_rail_inputs=False, hold=None, c_wire=None):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    text, out, save, vecs, groups, opairs, vdd = deck(name, corner, workdir, dut_netlist, full_rail_inputs,
                                                      hold, c_wire)
    path = os.path.join(workdir, f"cml_{corner}.sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                           text=True, timeout=SPICE_TIMEOUT, env=dict(os.environ, OMP_WAIT_POLICY="PASSIVE"))
    except FileNotFoundError:
        raise CmlCheckError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise CmlCheckError(f"ngspice timed out after {SPICE_TIMEOUT} s on {path}") from None
    with open(os.path.join(workdir, f"cml_{corner}.log"), "w") as f:
        f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
    if r.returncode != 0 or "NT_DONE" not in r.stdout or not os.path.isfile(out):
        raise CmlCheckError(f"ngspice failed on {path} (exit {r.returncode}): "
                            + " | ".join(r.stderr.strip().splitlines()[-4:]))
    from nesttile.macro.sim import read_wrdata
    ts, cols = read_wrdata(out, len(save) + 3)
    if not ts:
        raise CmlCheckError(f"{out}: no waveform data")
    wave = dict(zip(save + ["i_dut", "i_dd", "bias"], cols))
    return ts, wave, vecs, groups, opairs, vdd


def _at(ts, ys, t):
    import bisect
    k = min(max(bisect.bisect_left(ts, t), 1), len(ts) - 1)
    t0, t1 = ts[k - 1], ts[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else ys[k]


def _crossings(ts, d, t0, t1, level=0.0):
    """Times in [t0, t1) where d - level changes sign."""
    out = []
    for k in range(1, len(ts)):
        if ts[k] < t0 or ts[k - 1] >= t1:
            continue
        a, b = d[k - 1] - level, d[k] - level
        if (a < 0) != (b < 0):
            out.append(ts[k - 1] + (ts[k] - ts[k - 1]) * a / (a - b) if a != b else ts[k])
    return out


# ---------------------------------------------------------------- checks

def check(name, corner, workdir, dut_netlist=None):
    c = library.cell(name)
    if c["cls"] == "CMLBIAS":
        return check_bias(name, corner, workdir, dut_netlist)
    if c["cls"] != "CML":
        raise CmlCheckError(f"{name} is not a CML cell (cls {c['cls']})")
    full = name.split("__")[1].startswith("cml2d")
    st = STATED.get(name)
    if st is None or (not full and corner not in st.get("swing", {})):
        raise CmlCheckError(f"{name}: no stated minimum swing for corner '{corner}' (nesttile.sim.cml.STATED)")
    ts, w, vecs, groups, opairs, vdd = run(name, corner, workdir, dut_netlist)
    comp = dict((a, b) for a, b in c["pairs"])
    problems, swings, delays, idd = [], [], [], []
    drv_sw = []
    for k, v in enumerate(vecs):
        t_end = ((k + 1) * HOLD - 0.01) * 1e-9
        exp = library.evaluate(name, v)
        idd.append(-_at(ts, w["i_dut"], t_end))
        for g in groups:       # the driver pairs: full-swing rails into CML, CML out
            dd = _at(ts, w[f"i_{g.lower()}"], t_end) - _at(ts, w[f"i_{comp[g].lower()}"], t_end)
            drv_sw.append(abs(dd))
            if (dd > 0) != bool(v[g]):
                problems.append(f"{corner} step {k}: driver pair {g} reads {dd:+.3f} V, expected {g}={v[g]}")
        for a, b in opairs:
            va, vb = _at(ts, w[f"o_{a.lower()}"], t_end), _at(ts, w[f"o_{b.lower()}"], t_end)
            if full:
                for o, vo in ((a, va), (b, vb)):
                    if abs(vo - exp[o] * vdd) > LEVEL * vdd:
                        problems.append(f"{corner} step {k} {library.evaluate.__name__} {v}: {o} = {vo:.3f} V, "
                                        f"expected logic {exp[o]} within {LEVEL:.0%} of the rail")
                continue
            d = va - vb
            swings.append(abs(d))
            if (d > 0) != bool(exp[a]):
                problems.append(f"{corner} step {k} {v}: {a}-{b} = {d:+.3f} V, expected {a}={exp[a]}")
            elif abs(d) < st["swing"][corner]:
                problems.append(f"{corner} step {k} {v}: |{a}-{b}| = {abs(d):.3f} V below the stated "
                                f"minimum swing {st['swing'][corner]:.2f} V")
        if k == 0:
            continue
        prev = library.evaluate(name, vecs[k - 1])
        sw = [g for g in groups if v[g] != vecs[k - 1][g]][0]
        t0, t1 = k * HOLD * 1e-9, (k + 1) * HOLD * 1e-9
        din = [x - y for x, y in zip(w[f"i_{sw.lower()}"], w[f"i_{comp[sw].lower()}"])]
        tin = _crossings(ts, din, t0, t1)
        for a, b in opairs:
            if full:
                dout, lvl = w[f"o_{a.lower()}"], vdd / 2
            else:
                dout, lvl = [x - y for x, y in zip(w[f"o_{a.lower()}"], w[f"o_{b.lower()}"])], 0.0
            tout = _crossings(ts, dout, t0, t1, lvl)
            want = 1 if exp[a] != prev[a] else 0
            if len(tout) != want:
                problems.append(f"{corner} step {k}: output pair {a} crossed {len(tout)} times, expected {want} "
                                f"({sw} switched)")
            elif want and len(tin) == 1:
                delays.append((tout[0] - tin[0]) * 1e9)
    fig = dict(corner=corner, vdd=vdd, steps=len(vecs), fanout=0 if full else FANOUT,
               c_wire_pf=C_FULL if full else C_WIRE,
               min_swing=round(min(swings), 4) if swings else None,
               stated_swing=None if full else st["swing"][corner],
               driver_min_swing=round(min(drv_sw), 4) if drv_sw else None,
               max_delay_ns=round(max(delays), 4) if delays else None,
               min_delay_ns=round(min(delays), 4) if delays else None,
               static_current_ua=round(sum(idd) / len(idd) * 1e6, 2),
               static_current_max_ua=round(max(idd) * 1e6, 2),
               vbias=round(_at(ts, w["bias"], (HOLD - 0.01) * 1e-9), 4))
    if not delays:
        problems.append(f"{corner}: no output crossing measured")
    return dict(ok=not problems, problems=problems[:20], figures=fig)


def check_bias(name, corner, workdir, netlist=None):
    """The bias cell alone on a row of ROW_TAILS tails (the cmlbuf tail device, from the
    buffer's own CDL size): V(BIAS) inside the stated window, and its supply current."""
    st = STATED[name].get("vbias", {})
    if corner not in st:
        raise CmlCheckError(f"{name}: no stated BIAS window for corner '{corner}' (nesttile.sim.cml.STATED)")
    vdd, temp, inc = corner_params(corner)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    nl = netlist or pex_netlist(name)
    sb, pb = ports(nl, name)
    L = [f"* {name} {corner}", f'.include "{inc}"', f'.include "{nl}"', f".temp {temp:g}",
         f"Vdd vdd 0 {vdd:g}", f"Vt vt 0 {vdd / 2:g}",
         _inst("b", sb, pb, dict(VPWR="vdd", VPB="vdd", VGND="0", VNB="0", BIAS="bias"), name)]
    for k in range(ROW_TAILS):
        L.append(f"XT{k} vt bias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    L += [".control", "op", "print v(bias) i(Vdd)", "quit", ".endc", ".end"]
    path = os.path.join(workdir, f"bias_{corner}.sp")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=120)
    vals = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)", r.stdout, re.M))
    if "v(bias)" not in vals or "i(vdd)" not in vals:
        raise CmlCheckError(f"ngspice gave no operating point on {path}: " + r.stderr.strip()[-300:])
    vb, i = float(vals["v(bias)"]), -float(vals["i(vdd)"])
    lo, hi = st[corner]
    probs = [] if lo <= vb <= hi else [f"{corner}: V(BIAS) = {vb:.3f} V outside the stated {lo:.2f}-{hi:.2f} V"]
    return dict(ok=not probs, problems=probs,
                figures=dict(corner=corner, vdd=vdd, vbias=round(vb, 4), supply_ua=round(i * 1e6, 2),
                             row_tails=ROW_TAILS, stated=[lo, hi]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    plant = "--plant-half-tail" in argv
    args = [a for a in argv if not a.startswith("--")]
    if len(args) != 2:
        print("usage: python -m nesttile.sim.cml CELL CORNER [--plant-half-tail]", file=sys.stderr)
        return 2
    try:
        name = library.cell(args[0])["name"]
        wd = os.path.join(library.ROOT, "build", "cml", name + ("_planted" if plant else ""), args[1])
        nl = None
        if plant:
            os.makedirs(wd, exist_ok=True)
            nl, _ = plant_half_tail(pex_netlist(name), os.path.join(wd, "planted.spice"))
        r = check(name, args[1], wd, nl)
    except (library.UnknownCell, CmlCheckError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(json.dumps(r, indent=1))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())


def swing_at_speed(name, corner, workdir, loads, hold):
    """Smallest |V(Y) - V(Y_N)| at the step ends of the Gray walk toggled every `hold` ns,
    per wire load (pF on each output rail, besides the FANOUT buffer inputs): the datasheet's
    swing-vs-load curve at a given toggle rate."""
    out = []
    for cw in loads:
        ts, w, vecs, groups, opairs, vdd = run(name, corner, os.path.join(workdir, f"c{cw:g}"),
                                               hold=hold, c_wire=cw)
        a, b = opairs[0]
        sw = min(abs(_at(ts, w[f"o_{a.lower()}"], ((k + 1) * hold - 0.005) * 1e-9)
                     - _at(ts, w[f"o_{b.lower()}"], ((k + 1) * hold - 0.005) * 1e-9)) for k in range(1, len(vecs)))
        out.append((cw, sw))
    return out


DCVSL = f"{library.LIB}__xor2_1"


def mixed_chain(corner, workdir, hold=4.0):
    """DCVSL -> CML -> DCVSL on R+C netlists: nt_dcv__xor2_1 (B = 0, A toggling full swing) drives
    a CML buffer's input pair directly, the buffer drives the converter, the converter drives a
    second nt_dcv__xor2_1 (B = 0), each step held `hold` ns (the two DCVSL xor2s and the converter
    in series take 2.5 ns at ss).  At every step end: the CML pair at the CML buffer's stated
    swing or more with the right sign, the last xor2's rails within LEVEL x VDD of A / A_N."""
    vdd, temp, inc = corner_params(corner)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    conv = f"{library.LIB}__cml2d_1"
    nets = {n: pex_netlist(n) for n in (BIAS_CELL, DRIVER, conv, DCVSL)}
    subs = {n: ports(p, n) for n, p in nets.items()}
    pw = dict(VPWR="vdd", VPB="vdd", VGND="0", VNB="0")
    L = [f"* DCVSL -> CML -> DCVSL {corner}", f'.include "{inc}"'] + [f'.include "{p}"' for p in sorted(set(nets.values()))]
    L += [f".temp {temp:g}", ".option num_threads=1 method=gear", f"Vdd vdd 0 {vdd:g}"]
    n = 6
    pts_a = [(0.0, 0)]
    for k in range(1, n):
        pts_a += [(k * hold, (k - 1) % 2), (k * hold + EDGE, k % 2)]
    L.append("Va a 0 PWL(" + " ".join(f"{t:g}n {b * vdd:g}" for t, b in pts_a) + ")")
    L.append("Van an 0 PWL(" + " ".join(f"{t:g}n {(1 - b) * vdd:g}" for t, b in pts_a) + ")")

    def inst(tag, cell, **conn):
        sx, px = subs[cell]
        return _inst(tag, sx, px, dict(pw, **conn), cell)
    L += [inst("bias", BIAS_CELL, BIAS="bias"),
          inst("x1", DCVSL, A="a", A_N="an", B="0", B_N="vdd", Y="d", Y_N="dn"),
          inst("c1", DRIVER, A="d", A_N="dn", Y="c", Y_N="cn", BIAS="bias"),
          inst("v1", conv, A="c", A_N="cn", Y="e", Y_N="en", BIAS="bias"),
          inst("x2", DCVSL, A="e", A_N="en", B="0", B_N="vdd", Y="y", Y_N="yn"),
          f"Cy y 0 {C_FULL:g}p", f"Cyn yn 0 {C_FULL:g}p"]
    out = os.path.join(workdir, "mixed.txt")
    save = ["d", "dn", "c", "cn", "e", "en", "y", "yn"]
    L += [f".tran 0.005n {n * hold:g}n", ".control", "run",
          f"wrdata {out} " + " ".join(f"v({x})" for x in save), "echo NT_DONE", "quit", ".endc", ".end"]
    path = os.path.join(workdir, f"mixed_{corner}.sp")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True, text=True,
                       timeout=SPICE_TIMEOUT, env=dict(os.environ, OMP_WAIT_POLICY="PASSIVE"))
    if r.returncode != 0 or "NT_DONE" not in r.stdout:
        raise CmlCheckError(f"ngspice failed on {path}: " + " | ".join(r.stderr.strip().splitlines()[-3:]))
    from nesttile.macro.sim import read_wrdata
    ts, cols = read_wrdata(out, len(save))
    w = dict(zip(save, cols))
    probs, sw = [], []
    smin = STATED[DRIVER]["swing"][corner]
    for k in range(n):
        a = k % 2 if k else 0
        t = ((k + 1) * hold - 0.01) * 1e-9
        dc = _at(ts, w["c"], t) - _at(ts, w["cn"], t)
        sw.append(abs(dc))
        if (dc > 0) != bool(a) or abs(dc) < smin:
            probs.append(f"{corner} step {k} (A={a}): CML pair {dc:+.3f} V (stated minimum {smin:.2f} V)")
        for node, want in (("y", a), ("yn", 1 - a), ("e", a), ("en", 1 - a)):
            v = _at(ts, w[node], t)
            if abs(v - want * vdd) > LEVEL * vdd:
                probs.append(f"{corner} step {k} (A={a}): {node} = {v:.3f} V, expected logic {want}")
    return dict(ok=not probs, problems=probs, figures=dict(cml_min_swing=round(min(sw), 4), steps=n))


ARC_TOL = 0.10


def arc_recheck(name, corner, workdir, lib_text):
    """One arc re-simulated without the characteriser's choices: the check bench (a CML buffer
    as driver, FANOUT CML-buffer inputs + C_WIRE as load, the Gray walk) gives the delay of the
    first input pair's first switching steps; the Liberty table of that arc is read at the
    driver's measured 20-80 % transition and at the load FANOUT x the buffer's input
    capacitance (from the same Liberty) + C_WIRE.  Returns (ok, details)."""
    from nesttile.reports.libtable import _interp, _templates
    from nesttile.views.liberty import parse_liberty
    c = library.cell(name)
    ts, w, vecs, groups, opairs, vdd = run(name, corner, workdir)
    g = groups[0]
    gn = dict(c["pairs"])[g]
    o = opairs[0][0]
    lib = parse_liberty(lib_text)
    tmpl = _templates(lib)

    def cellg(n):
        for x in lib.groups:
            if x.name == "cell" and x.args and x.args[0] == n:
                return x
        raise CmlCheckError(f"{n}: not in the CML Liberty")
    drv = cellg(DRIVER)
    cin = [float(p.attrs["capacitance"]) for p in drv.groups if p.name == "pin" and p.args[0] == "A"][0]
    full = name.split("__")[1].startswith("cml2d")
    load = C_FULL if full else FANOUT * cin + C_WIRE
    det, ok = {}, True
    for k in range(1, len(vecs)):
        if vecs[k][g] == vecs[k - 1][g]:
            continue
        t0, t1 = k * HOLD * 1e-9, (k + 1) * HOLD * 1e-9
        rise_in = bool(vecs[k][g])
        vin = w[f"i_{g.lower()}"]
        lo = _at(ts, vin, t0 - 0.02e-9) if rise_in else _at(ts, vin, t1 - 0.02e-9)
        hi = _at(ts, vin, t1 - 0.02e-9) if rise_in else _at(ts, vin, t0 - 0.02e-9)
        a, b = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
        ta = _crossings(ts, vin, t0, t1, a)
        tb = _crossings(ts, vin, t0, t1, b)
        din = [x - y for x, y in zip(vin, w[f"i_{gn.lower()}"])]
        tin = _crossings(ts, din, t0, t1)
        dout = (w[f"o_{o.lower()}"] if full else
                [x - y for x, y in zip(w[f"o_{o.lower()}"], w[f"o_{opairs[0][1].lower()}"])])
        tout = _crossings(ts, dout, t0, t1, vdd / 2 if full else 0.0)
        if not (ta and tb and tin and tout):
            raise CmlCheckError(f"{name} {corner}: step {k} gives no crossing to measure")
        slew = abs(tb[0] - ta[0]) * 1e9
        sim = (tout[0] - tin[0]) * 1e9
        after = library.evaluate(name, vecs[k])[o]
        table = "cell_rise" if after else "cell_fall"
        cg = cellg(name)
        pin = [p for p in cg.groups if p.name == "pin" and p.args[0] == o][0]
        tim = [t for t in pin.groups if t.name == "timing" and t.attrs.get("related_pin", "").strip('"') == g][0]
        tab = [t for t in tim.groups if t.name == table][0]
        libv = _interp(tab, tmpl, (slew, load))
        rel = abs(sim - libv) / libv
        det[f"step{k}_{table}"] = dict(simulated=round(sim, 4), liberty=round(libv, 4), slew=round(slew, 4),
                                       load=round(load, 5), rel=round(rel, 4))
        ok = ok and rel <= ARC_TOL
        if len(det) == 2:
            break
    return ok, dict(arc=f"{g}->{o}", tolerance=ARC_TOL, **det)


def driver_swing(corner, workdir):
    """|V(Y) - V(Y_N)| a CML buffer (R+C) drives on the bias cell's BIAS with full-swing inputs and
    no load: the CML input level the characterisation applies (rounded to the mV)."""
    vdd, temp, inc = corner_params(corner)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    nb, nd = pex_netlist(BIAS_CELL), pex_netlist(DRIVER)
    sb, pb = ports(nb, BIAS_CELL)
    sd, pd = ports(nd, DRIVER)
    pw = dict(VPWR="vdd", VPB="vdd", VGND="0", VNB="0")
    L = [f"* CML level {corner}", f'.include "{inc}"', f'.include "{nb}"', f'.include "{nd}"', f".temp {temp:g}",
         f"Vdd vdd 0 {vdd:g}", _inst("b", sb, pb, dict(pw, BIAS="bias"), BIAS_CELL),
         _inst("d", sd, pd, dict(pw, A="vdd", A_N="0", Y="y", Y_N="yn", BIAS="bias"), DRIVER),
         ".control", "op", "print v(y) v(yn)", "quit", ".endc", ".end"]
    path = os.path.join(workdir, f"level_{corner}.sp")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=120)
    vals = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)", r.stdout, re.M))
    if "v(y)" not in vals or "v(yn)" not in vals:
        raise CmlCheckError(f"no operating point from {path}: " + r.stderr.strip()[-300:])
    return round(abs(float(vals["v(y)"]) - float(vals["v(yn)"])), 3)
