"""Tile-boundary (inter-tile) connections in the macro's own flat R+C extraction,
and the lumped R/C inserted at each of them (issue 6, the paper's via-stack Rvs/Cvs).

An inter-tile connection of the adder is a carry rail: the output of bit k's
maj3 (driver tile) into the C/C_N inputs of bit k+1's xor3 and maj3 (receiver
tile).  In the flat netlist it is found by structure, not by name:
  * carry nets: the outputs of static inverters (a pfet from VPWR and an nfet
    from VGND with the same gate and drain: the output stage of a buffered carry
    cell, nt_dcv__adder8f) that are not a macro port; in a macro without such
    stages (nt_dcv__adder8d), the nets that a pfet_01v8_hvt load drives (a DCVSL
    output: a load drain/source that is also some transistor's gate; the inner
    node of a series-stacked load touches no gate) and that are not a macro port
    (S[i], S_N[i], CO, CO_N are);
  * driver terminals: every drain/source on the net and every pfet gate (the
    cross-coupled load of the same maj3); receiver terminals: every nfet gate;
  * the cut: a resistor of the net's extracted R network whose removal
    separates every driver terminal from every receiver terminal (the met2 wire
    crossing the boundary); of several, the one nearest the receivers.
The cut resistor a-b (a on the driver side) becomes a - x (same R), then Rvs
x - b, with Cvs/2 at x and Cvs/2 at b (a pi section, as for the buffers).
"""
import math
import re


class BoundaryError(RuntimeError):
    pass


PORT = re.compile(r"^(S|S_N)\[\d+\]$|^(CO|CO_N|CI|CI_N)$")


def base(node):
    m = re.match(r"^(.*)\.[tn]\d+$", node)
    return m.group(1) if m else node


def _lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def parse(text, sub):
    """(lines, start, end, devices [(idx, tok)], resistors [(idx, name, a, b, ohm)]) of `.subckt sub`."""
    lines = _lines(text)
    s = [i for i, l in enumerate(lines) if l.split()[:2] and l.split()[0].lower() == ".subckt"
         and l.split()[1] == sub]
    if len(s) != 1:
        raise BoundaryError(f"netlist has {len(s)} '.subckt {sub}' definitions (need exactly one)")
    s = s[0]
    e = next((i for i in range(s + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if e is None:
        raise BoundaryError(f".subckt {sub} has no .ends")
    devs, res = [], []
    for i in range(s + 1, e):
        t = lines[i].split()
        if not t:
            continue
        if t[0][0] in "Xx" and len(t) >= 6:
            devs.append((i, t))
        elif t[0][0] in "Rr" and len(t) >= 4:
            try:
                ohm = float(t[3])
            except ValueError:
                raise BoundaryError(f"resistor {t[0]}: value {t[3]!r} is not a number") from None
            res.append((i, t[0], t[1], t[2], ohm))
    return lines, s, e, devs, res


def connections(text, sub):
    """[dict(net, drivers, receivers, cut=(idx, name, a, b, ohm), a_side)] for every carry net."""
    lines, s, e, devs, res = parse(text, sub)
    loads = [t for _, t in devs if "pfet" in t[5]]
    if not loads:
        raise BoundaryError(f".subckt {sub} has no pfet loads: not a DCVSL macro netlist")
    gates = {base(t[2]) for _, t in devs}
    static = sorted(n for n in inverter_outputs(devs) if not PORT.match(n))
    nets = sorted(({base(n) for t in loads for n in (t[1], t[3])} & gates) - {"VPWR"})
    carry = static or [n for n in nets if not PORT.match(n)]
    if not carry:
        raise BoundaryError(f".subckt {sub}: no internal DCVSL output nets (no inter-tile connections)")
    out = []
    for n in carry:
        drv, rcv = set(), set()
        for _, t in devs:
            d, g, sr = t[1], t[2], t[3]
            for x in (d, sr):
                if base(x) == n:
                    drv.add(x)
            if base(g) == n:
                (drv if "pfet" in t[5] else rcv).add(g)
        if not rcv:
            raise BoundaryError(f"net {n}: driven by a load but no nfet gate receives it")
        if drv & rcv:
            raise BoundaryError(f"net {n}: driver and receiver share node {sorted(drv & rcv)[0]}: no R to cut")
        edges = [r for r in res if base(r[2]) == n and base(r[3]) == n]
        cut = _cut(n, edges, drv, rcv)
        out.append(dict(net=n, drivers=sorted(drv), receivers=sorted(rcv), cut=cut[0], a_side=cut[1]))
    return out


_UNIT = {"f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6, "": 1e15}


def net_capacitance(text, sub, nets):
    """{net: fF} extracted capacitance touching each net (every node of it; a coupling
    capacitor between two of the nets counts for both), from `.subckt sub`."""
    lines, s, e, _, _ = parse(text, sub)
    want = set(nets)
    out = {n: 0.0 for n in nets}
    for i in range(s + 1, e):
        t = lines[i].split()
        if len(t) < 4 or t[0][0] not in "Cc":
            continue
        m = re.match(r"^([0-9.eE+-]+)([fpan]?)F?$", t[3])
        if not m:
            raise BoundaryError(f"capacitor {t[0]}: value {t[3]!r} is not a number")
        c = float(m.group(1)) * _UNIT[m.group(2)]
        for n in {base(t[1]), base(t[2])} & want:
            out[n] += c
    return out


def inverter_outputs(devs):
    """Nets driven by a static inverter: a pfet with one end on VPWR and an nfet with
    one end on VGND, the same gate net, the other ends on the net."""
    def ends(t):
        return [base(t[1]), base(t[3])]
    up, down = {}, {}
    for _, t in devs:
        d, g = ends(t), base(t[2])
        for rail, book in (("VPWR", up), ("VGND", down)):
            if rail in d and ("pfet" in t[5]) == (rail == "VPWR"):
                other = d[1] if d[0] == rail else d[0]
                if other != rail:
                    book.setdefault(other, set()).add(g)
    return {n for n in up if n in down and up[n] & down[n]}


def _reach(start, edges, skip):
    adj = {}
    for k, (_, _, a, b, _) in enumerate(edges):
        if k == skip:
            continue
        adj.setdefault(a, []).append(b)
        adj.setdefault(b, []).append(a)
    seen, todo = set(start), list(start)
    while todo:
        x = todo.pop()
        for y in adj.get(x, ()):
            if y not in seen:
                seen.add(y)
                todo.append(y)
    return seen


def _cut(net, edges, drv, rcv):
    """The resistor whose removal separates drv from rcv, nearest the receivers."""
    best = None
    for k, r in enumerate(edges):
        side = _reach(drv, edges, k)
        if side & rcv:
            continue
        if not ({r[2], r[3]} & side) or {r[2], r[3]} <= side:
            continue
        if best is None or len(side) > len(best[1]):
            best = (r, side)
    if best is None:
        raise BoundaryError(f"net {net}: no single resistor separates its driver from its receivers")
    r, side = best
    return r, (r[2] if r[2] in side else r[3])


def insert(text, sub, r_ohm, c_ff):
    """`text` with the lumped R/C at every inter-tile connection of `.subckt sub`.
    Returns (new text, connections)."""
    if r_ohm < 0 or c_ff < 0 or not (math.isfinite(r_ohm) and math.isfinite(c_ff)):
        raise BoundaryError(f"inserted R and C must be finite and >= 0, got {r_ohm} ohm, {c_ff} fF")
    conns = connections(text, sub)
    lines, s, e, _, _ = parse(text, sub)
    added = []
    for k, c in enumerate(conns):
        i, name, a, b, ohm = c["cut"]
        near, far = (a, b) if c["a_side"] == a else (b, a)
        x = f"{c['net']}__vs"
        lines[i] = f"{name} {near} {x} {ohm:g}"
        added += [f"Rvs{k} {x} {far} {r_ohm:.6g}", f"Cvs{k}a {x} 0 {c_ff / 2:.6g}f", f"Cvs{k}b {far} 0 {c_ff / 2:.6g}f"]
    lines[e:e] = [f"* {len(conns)} inter-tile connections: lumped R {r_ohm:.6g} ohm, C {c_ff:.6g} fF "
                  "(pi: C/2 at each end) at the cut resistor of each carry rail"] + added
    return "\n".join(lines) + "\n", conns
