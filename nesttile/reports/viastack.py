"""Tile-boundary parasitics after the reference paper's via-stack study
(Lee, Morrow, Lim, ICCAD 2012, Sec. IV-B, Fig. 10, Table IV).

1. R and C of one inter-cell connection from OUR extraction: a test layout
   tap | buf_1 | buf_1 | tap (build/viastack/pair) where the first buffer's
   output pin X is wired to the second's input pin A the way a router does it
   (on each pin, at an hd track point: mcon + met1 pad + via1 + met2 pad; a
   short met2 run between them).  It must be DRC clean (Magic drc(full) and
   the kit KLayout deck).  Magic R+C extraction (nesttile.signoff.magic.
   extract_rc) of the pair and of the lone cells; the connection adds
       R = R_pair(driver channel terminals -> receiver gate terminals)
           - R_driver(channel terminals -> port X) - R_receiver(port A -> gates)
       C = total C on the joined net - C on net X of the lone driver
           - C on net A of the lone receiver
   (effective resistance between terminal sets, each set shorted, by nodal
   analysis of the extracted resistor network; C = every capacitor with one
   end on the net).  The paper's values (Rvs 20 ohm, Cvs 0.123 fF) are run as
   a second set.

2. Buffer cells buf_1/2/4 and d2s_1 on their extracted R+C netlists at tt
   (trimmed models, nesttile.char.models.model_include('tt')), loads 0.4 ...
   25.6 fF, input 20-80 % slew SLEW ns, without and with the lumped R and C at
   the output (R in series, C split C/2 at each end: a pi section).  Delay:
   input 50 % to output 50 % at the load, mean of the rising and the falling
   output.  Internal energy per output transition: supply energy of one full
   cycle minus C_load * VDD^2 (the switching energy of the external load),
   halved; the inserted C counts as internal, as in the paper, where Cvs sits
   inside the characterised netlist.

3. The adder: the same lumped R and C at every inter-tile connection of the
   macro's own flat R+C extraction (nesttile.macro.boundary: each carry rail
   cut at the resistor between its driver tile and its receiver tile), carry
   ripple simulated without and with the R/C; when the macro has not been
   extracted the adder part is reported pending and a hand-made two-cell
   chain xor3u_1 -> maj3u_1 (insert_tile_rc(): instance output -> instance
   input of a netlist of cell instances) is simulated instead (--chain: always).

    python -m nesttile.reports.viastack reports/viastack.md [--png PATH] [--json PATH]
"""
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db

from nesttile import library
from nesttile.build import BuildError, build
from nesttile.char.char import CharError, run_spice
from nesttile.char.models import CORNERS, ModelError, model_include
from nesttile.rules import R as RULE
from nesttile.signoff import kdrc, magic
from nesttile.signoff.tools import SignoffError, kit_file

ROOT = library.ROOT
WORK = os.path.join(ROOT, "build", "viastack")
LOADS_FF = (0.4, 0.8, 1.6, 3.2, 6.4, 12.8, 25.6)      # the paper's Table IV loads
PAPER = dict(r_ohm=20.0, c_ff=0.123)                   # Sec. IV-B: Rvs, Cvs
BUFFERS = ("buf_1", "buf_2", "buf_4", "d2s_1")
CHAIN = ("xor3u_1", "maj3u_1")
SLEW = 0.15          # ns, 20-80 % input transition (the middle of the characterisation grid)
RAMP = 0.6           # 20-80 % of a linear ramp is 0.6 of its 0-100 % time
T1 = 0.2             # ns, first input edge
HALF = 3.0           # ns, half period of the buffer runs (every output settles inside it; checked)
HALF_CHAIN = 8.0     # ns, the same for the DCVSL chain (weak hvt loads: slow rising rail at 51 fF)
TMAX = 0.002         # ns, largest time step (buffers)
TMAX_CHAIN = 0.005   # ns, the same for the chain (delays 0.7-1.6 ns)
TMAX_ADDER = 0.01    # ns, the same for the adder (delays ~4.5 ns; 0.005 gave the same to 0.5 ps)
SETTLE = 0.05        # output within this fraction of VDD of its rail at the end of a half period
OPTIONS = "method=gear reltol=1e-3"
CORNER = "tt"

# the connection stack (kit rules; rules.py holds no via1/met2 entries)
VIA1 = 150           # via.1a via1 size
VIA1_M1_ENC = (55, 85)   # via.4a / via.5a: met1 around via1, (all sides, one pair of sides)
VIA1_M2_ENC = (55, 85)   # m2.4 / m2.5: met2 around via1
M2_W = 140           # m2.1
LAYER = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20)}
LABELS = [(67, 5), (67, 16), (68, 5), (68, 16), (64, 5), (64, 59), (122, 16)]


class ViaStackError(RuntimeError):
    """The via-stack study cannot run or produced no usable result."""


# ================================================================ test layout

def _track_point(box):
    """First hd track point (x = 230 + 460 k, y = 170 + 340 m) whose 0.17 um
    window lies inside `box` (x0, y0, x1, y1) nm, searched from the box centre."""
    h = RULE("li", "width") // 2
    x0t, px = RULE("track", "x0"), RULE("row", "site")
    y0t, py = RULE("track", "y0"), RULE("track", "pitch_y")
    xs = [x0t + k * px for k in range(-2, 200) if box[0] <= x0t + k * px - h and x0t + k * px + h <= box[2]]
    ys = [y0t + m * py for m in range(-2, 20) if box[1] <= y0t + m * py - h and y0t + m * py + h <= box[3]]
    if not xs or not ys:
        return None
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    return min(((x, y) for x in xs for y in ys), key=lambda p: (abs(p[0] - cx) + abs(p[1] - cy), p))


def _pin_point(cell, pin):
    for name, layer, b in cell.pins:
        if name == pin and layer == "li1":
            p = _track_point((b.left, b.bottom, b.right, b.top))
            if p:
                return p
    raise ViaStackError(f"{cell.name}: no li1 shape of pin {pin} holds an hd track point")


def _copy_renamed(layout, src, tag, rename):
    """Copy src (a geom.Cell) into layout as a new cell with pin labels renamed
    (rename: old -> new, or None to drop the label)."""
    ci = layout.create_cell(f"{src.name}_{tag}")
    ci.copy_tree(src.top)
    for ld in LABELS:
        idx = layout.find_layer(*ld)
        if idx is None:
            continue
        shapes = ci.shapes(idx)
        for s in list(shapes.each()):
            if s.is_text() and s.text_string in rename:
                if rename[s.text_string] is None:
                    shapes.erase(s)
                else:
                    t = s.text
                    t.string = rename[s.text_string]
                    s.text = t
    return ci


def build_pair(path, driver="buf_1", out_pin="X", receiver="buf_1", in_pin="A", net="MID", taps=True):
    """Write the test layout: [tap |] driver | receiver [| tap], driver.out_pin
    wired to receiver.in_pin by mcon + via1 stacks on both pins and a met2 run.
    The taps (needed by DRC) short VPB to VPWR, on which Magic's extresist
    crashes, so the extraction uses taps=False.
    Returns (gds path, top name, dict of the geometry)."""
    try:
        d, r, tap = build(driver), build(receiver), build("tapvpwrvgnd_1")
    except (BuildError, library.UnknownCell) as e:
        raise ViaStackError(str(e)) from None
    L = db.Layout()
    L.dbu = 0.001
    top = L.create_cell("vs_pair")
    for ld in LABELS + list(LAYER.values()):
        L.layer(*ld)
    di = _copy_renamed(L, d, "drv", {p: ("IN" if p != out_pin else net) for p in
                                     library.cell(driver)["inputs"] + library.cell(driver)["outputs"]})
    rn = {p: (f"OUT_{p}" if p in library.cell(receiver)["outputs"] else f"RIN_{p}")
          for p in library.cell(receiver)["inputs"] + library.cell(receiver)["outputs"]}
    rn[in_pin] = None
    ri = _copy_renamed(L, r, "rcv", rn)
    ti = None
    if taps:
        ti = L.create_cell(tap.name)
        ti.copy_tree(tap.top)
    x = 0
    row = ((ti, tap.W), (di, d.W), (ri, r.W), (ti, tap.W)) if taps else ((di, d.W), (ri, r.W))
    for c, w in row:
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        x += w
    top.flatten(True)
    x0 = tap.W if taps else 0
    p1 = _pin_point(d, out_pin)
    p2 = _pin_point(r, in_pin)
    p1 = (p1[0] + x0, p1[1])
    p2 = (p2[0] + x0 + d.W, p2[1])

    def rect(layer, x0, y0, x1, y1):
        top.shapes(L.layer(*LAYER[layer])).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))
    hm, hv = RULE("mcon", "size") // 2, VIA1 // 2
    m1x = max(hm + RULE("m1", "mcon_enc"), hv + VIA1_M1_ENC[0])
    m1y = max(hm + RULE("m1", "mcon_enc_dir"), hv + VIA1_M1_ENC[1])
    m2x, m2y = hv + VIA1_M2_ENC[1], hv + VIA1_M2_ENC[0]
    for (x, y) in (p1, p2):
        rect("mcon", x - hm, y - hm, x + hm, y + hm)
        rect("met1", x - m1x, y - m1y, x + m1x, y + m1y)
        rect("via1", x - hv, y - hv, x + hv, y + hv)
        rect("met2", x - m2x, y - m2y, x + m2x, y + m2y)
    hw = M2_W // 2
    rect("met2", min(p1[0], p2[0]), p1[1] - hw, max(p1[0], p2[0]) + hw, p1[1] + hw)
    rect("met2", p2[0] - hw, min(p1[1], p2[1]), p2[0] + hw, max(p1[1], p2[1]))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    L.write(path)
    run_len = abs(p2[0] - p1[0]) + abs(p2[1] - p1[1])
    return path, top.name, dict(driver=driver, out_pin=out_pin, receiver=receiver, in_pin=in_pin, net=net,
                                p_drv=[v / 1000 for v in p1], p_rcv=[v / 1000 for v in p2],
                                met2_run_um=run_len / 1000, met1_pad_um=[2 * m1x / 1000, 2 * m1y / 1000],
                                met2_pad_um=[2 * m2x / 1000, 2 * m2y / 1000])


# ================================================================ netlist analysis

_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def spice_value(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", s.strip().lower())
    if not m:
        raise ViaStackError(f"cannot read the SPICE value {s!r}")
    return float(m.group(1)) * _UNIT[m.group(2) or ""]


def _lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def net_parasitics(spice, net):
    """{'res': [(a, b, ohm)], 'chan': set, 'gate': set, 'cap_f': total C on the
    net (F), 'nodes': set} for net `net` of an extracted netlist file."""
    try:
        text = open(spice).read()
    except OSError as e:
        raise ViaStackError(f"cannot read {spice}: {e.strerror}") from None

    def on(n):
        return n == net or n.startswith(net + ".")
    res, chan, gate, cap, nodes = [], set(), set(), 0.0, set()
    for line in _lines(text):
        tok = line.split()
        k = tok[0][0].upper()
        if k == "R" and len(tok) >= 4:
            a, b = tok[1], tok[2]
            if on(a) != on(b):
                raise ViaStackError(f"{spice}: resistor {tok[0]} joins {a} and {b} of different nets")
            if on(a):
                res.append((a, b, spice_value(tok[3])))
                nodes |= {a, b}
        elif k == "C" and len(tok) >= 4:
            a, b = tok[1], tok[2]
            if on(a) != on(b):
                cap += spice_value(tok[3])
        elif k == "X" and len(tok) >= 6:
            d, g, s = tok[1], tok[2], tok[3]
            for n in (d, s):
                if on(n):
                    chan.add(n)
                    nodes.add(n)
            if on(g):
                gate.add(g)
                nodes.add(g)
    if not nodes:
        raise ViaStackError(f"{spice}: no node of net {net}")
    return dict(res=res, chan=chan, gate=gate, cap_f=cap, nodes=nodes)


def effective_r(res, a_set, b_set):
    """Resistance (ohm) between node set a_set (shorted) and b_set (shorted) of
    the resistor list res [(n1, n2, ohm)], by nodal analysis."""
    a_set, b_set = set(a_set), set(b_set)
    if not a_set or not b_set:
        raise ViaStackError("effective_r: empty terminal set")
    if a_set & b_set:
        return 0.0

    def node(n):
        return "#A" if n in a_set else "#B" if n in b_set else n
    g = {}
    for n1, n2, ohm in res:
        u, v = node(n1), node(n2)
        if u == v:
            continue
        if ohm <= 0:
            raise ViaStackError(f"effective_r: non-positive resistor {ohm} between {n1} and {n2}")
        g.setdefault(u, {}).setdefault(v, 0.0)
        g.setdefault(v, {}).setdefault(u, 0.0)
        g[u][v] += 1 / ohm
        g[v][u] += 1 / ohm
    # nodes connected to #A
    seen, todo = {"#A"}, ["#A"]
    while todo:
        for v in g.get(todo.pop(), {}):
            if v not in seen:
                seen.add(v)
                todo.append(v)
    if "#B" not in seen:
        raise ViaStackError(f"effective_r: {sorted(a_set)} and {sorted(b_set)} are not connected by resistors")
    unknown = sorted(n for n in seen if n != "#B")       # #B is ground
    ix = {n: i for i, n in enumerate(unknown)}
    N = len(unknown)
    M = [[0.0] * (N + 1) for _ in range(N)]
    for u in unknown:
        for v, gv in g[u].items():
            M[ix[u]][ix[u]] += gv
            if v != "#B":
                M[ix[u]][ix[v]] -= gv
    M[ix["#A"]][N] = 1.0                 # 1 A into #A
    for c in range(N):                   # Gauss-Jordan with partial pivoting
        p = max(range(c, N), key=lambda r: abs(M[r][c]))
        if abs(M[p][c]) < 1e-30:
            raise ViaStackError("effective_r: singular network")
        M[c], M[p] = M[p], M[c]
        for r in range(N):
            if r != c and M[r][c]:
                f = M[r][c] / M[c][c]
                M[r] = [x - f * y for x, y in zip(M[r], M[c])]
    return M[ix["#A"]][N] / M[ix["#A"]][ix["#A"]]


def magic_tech_values():
    """mcon and via1 resistance per cut (ohm) and met2 sheet resistance
    (ohm/sq) of the default extract style of the kit's Magic tech file (the
    block whose `variants` line holds `()`), for a hand estimate only."""
    path = kit_file("libs.tech", "magic", "sky130A.tech")
    vals, section, active = {}, None, False
    with open(path) as f:
        for line in f:
            s = line.split()
            if not s or s[0].startswith("#"):
                continue
            if len(s) == 1 and not line[0].isspace():
                section = s[0]
                continue
            if section != "extract":
                continue
            if s[0] == "variants":
                active = "()" in s[1] or s[1] == "*"
            elif not active:
                continue
            elif s[:2] == ["contact", "mcon"]:
                vals.setdefault("mcon", float(s[2]) / 1000)
            elif s[:2] == ["contact", "m2c"]:
                vals.setdefault("via1", float(s[2]) / 1000)
            elif s[:2] == ["resist", "(allm2)/metal2"]:
                vals.setdefault("met2_sq", float(s[2]) / 1000)
    missing = {"mcon", "via1", "met2_sq"} - set(vals)
    if missing:
        raise ViaStackError(f"{path}: no value for {sorted(missing)} in the default extract style")
    return vals


def extract_connection(workdir=WORK, drc=True):
    """Build, check and extract the test connection; returns the R (ohm) and
    C (fF) it adds and how they were found."""
    t0 = time.monotonic()
    d = os.path.join(workdir, "pair")
    gds_t, top_t, _ = build_pair(os.path.join(d, "vs_pair_tapped.gds"))
    gds, top, geo = build_pair(os.path.join(d, "vs_pair.gds"), taps=False)
    out = dict(geometry=geo)
    try:
        if drc:
            m = magic.drc(gds_t, top_t, os.path.join(d, "drc"))
            k = kdrc.drc(gds_t, top_t, os.path.join(d, "kdrc"))
            out["drc"] = dict(magic=m["count"], klayout=k["count"], magic_rules=m["rules"], klayout_rules=k["rules"])
            if m["count"] or k["count"]:
                raise ViaStackError(f"the test connection layout {gds_t} is not DRC clean: Magic {m['rules']}, "
                                    f"KLayout {k['rules']}")
        sp = magic.extract_rc(gds, top, os.path.join(d, "pex"))
        refs = {}
        for n in {geo["driver"], geo["receiver"]}:
            rd = os.path.join(workdir, "ref", n)
            from nesttile.build import build_gds
            g, cell = build_gds(n, rd)
            refs[n] = magic.extract_rc(g, cell.name, rd)
    except (SignoffError, BuildError) as e:
        raise ViaStackError(f"test connection: {e}") from None
    pair = net_parasitics(sp, geo["net"])
    drv = net_parasitics(refs[geo["driver"]], geo["out_pin"])
    rcv = net_parasitics(refs[geo["receiver"]], geo["in_pin"])
    if not pair["chan"] or not pair["gate"]:
        raise ViaStackError(f"{sp}: net {geo['net']} lacks driver channel or receiver gate terminals")
    r_pair = effective_r(pair["res"], pair["chan"], pair["gate"])
    r_drv = effective_r(drv["res"], drv["chan"], {geo["out_pin"]})
    r_rcv = effective_r(rcv["res"], {geo["in_pin"]}, rcv["gate"])
    r_add = r_pair - r_drv - r_rcv
    c_add = (pair["cap_f"] - drv["cap_f"] - rcv["cap_f"]) * 1e15
    if not (r_add > 0 and c_add > 0):
        raise ViaStackError(f"extraction gives a connection R {r_add:.3f} ohm, C {c_add:.4f} fF: not positive; "
                            f"see {sp}")
    tv = magic_tech_values()
    sq = geo["met2_run_um"] / (M2_W / 1000)
    hand = 2 * (tv["mcon"] + tv["via1"]) + sq * tv["met2_sq"]
    out.update(r_ohm=r_add, c_ff=c_add, r_pair=r_pair, r_drv=r_drv, r_rcv=r_rcv,
               c_pair_ff=pair["cap_f"] * 1e15, c_drv_ff=drv["cap_f"] * 1e15, c_rcv_ff=rcv["cap_f"] * 1e15,
               tech=tv, hand_r_ohm=hand, met2_squares=sq, netlist=sp, refs=refs,
               seconds=round(time.monotonic() - t0, 2))
    return out


# ================================================================ insertion

def insert_rc_at_output(port_node, r_ohm, c_ff, tag):
    """SPICE lines of the lumped connection at a cell output: the cell drives
    `<port_node>_c`, R to `port_node`, C/2 at each end (pi section).
    Returns (node the cell must drive, lines)."""
    if r_ohm < 0 or c_ff < 0 or not (math.isfinite(r_ohm) and math.isfinite(c_ff)):
        raise ViaStackError(f"inserted R and C must be finite and >= 0, got {r_ohm} ohm, {c_ff} fF")
    inner = f"{port_node}_c"
    return inner, [f"Rvs{tag} {inner} {port_node} {r_ohm:.6g}",
                   f"Cvs{tag}a {inner} 0 {c_ff / 2:.6g}f",
                   f"Cvs{tag}b {port_node} 0 {c_ff / 2:.6g}f"]


def pin_directions(subckt):
    """{pin: 'input' | 'output' | 'power'} of one of our cells (registry)."""
    try:
        c = library.cell(subckt)
    except library.UnknownCell as e:
        raise ViaStackError(f"instance of {subckt}: {e.args[0]}") from None
    d = {p: "input" for p in c["inputs"]}
    d.update({p: "output" for p in c["outputs"]})
    d.update({p: "power" for p in library.POWER_PINS})
    return d


def insert_tile_rc(text, top, r_ohm, c_ff, ports, directions=pin_directions):
    """Insert one lumped connection (R in series at the receiver, C/2 at each
    end) at every inter-tile connection of `.subckt top` in `text`: every
    (instance output -> instance input) pair of a signal net.

    ports: {subckt name: [port order]} of the instantiated cells.  Returns
    (new text, [dict(net, driver, receiver, node)]).  Nets driven by a top-level
    port only (primary inputs) and nets that only leave through a top-level
    port are not inter-tile connections and stay as they are."""
    if r_ohm < 0 or c_ff < 0 or not (math.isfinite(r_ohm) and math.isfinite(c_ff)):
        raise ViaStackError(f"inserted R and C must be finite and >= 0, got {r_ohm} ohm, {c_ff} fF")
    lines = text.splitlines()
    start = [i for i, l in enumerate(lines) if l.split()[:2] and l.split()[0].lower() == ".subckt"
             and l.split()[1] == top]
    if len(start) != 1:
        raise ViaStackError(f"netlist has {len(start)} '.subckt {top}' definitions (need exactly one)")
    s = start[0]
    e = next((i for i in range(s + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if e is None:
        raise ViaStackError(f".subckt {top} has no .ends")
    if any(l.strip().startswith("+") for l in lines[s + 1:e]):
        raise ViaStackError(f".subckt {top}: continuation lines are not supported in the instance list")
    inst = []          # (line index, name, nodes, subckt)
    for i in range(s + 1, e):
        tok = lines[i].split()
        if not tok or tok[0].startswith("*") or tok[0][0].upper() != "X":
            continue
        sub = tok[-1]
        if sub not in ports:
            raise ViaStackError(f"instance {tok[0]}: no port list for subckt {sub}")
        nodes = tok[1:-1]
        if len(nodes) != len(ports[sub]):
            raise ViaStackError(f"instance {tok[0]} has {len(nodes)} nodes, {sub} has {len(ports[sub])} ports")
        inst.append((i, tok[0], nodes, sub))
    if not inst:
        raise ViaStackError(f".subckt {top} instantiates no cells: no tile boundaries to find")
    drivers, receivers = {}, {}
    for i, name, nodes, sub in inst:
        d = directions(sub)
        for k, (pin, n) in enumerate(zip(ports[sub], nodes)):
            kind = d.get(pin) or d.get(pin.upper())
            if kind is None:
                raise ViaStackError(f"instance {name}: port {pin} of {sub} has no direction")
            if kind == "output":
                if n in drivers:
                    raise ViaStackError(f"net {n} is driven by {drivers[n][0]} and {name}")
                drivers[n] = (name, pin)
            elif kind == "input":
                receivers.setdefault(n, []).append((i, name, k, pin))
    new = {i: lines[i].split() for i, *_ in inst}
    added, conns = [], []
    for n in sorted(receivers):
        if n not in drivers:
            continue
        for j, (i, name, k, pin) in enumerate(receivers[n]):
            node = f"{n}__vs{j}"
            new[i][1 + k] = node
            tag = f"_{len(conns)}"
            added += [f"Rvs{tag} {n} {node} {r_ohm:.6g}", f"Cvs{tag}a {n} 0 {c_ff / 2:.6g}f",
                      f"Cvs{tag}b {node} 0 {c_ff / 2:.6g}f"]
            conns.append(dict(net=n, driver=f"{drivers[n][0]}.{drivers[n][1]}", receiver=f"{name}.{pin}", node=node))
    out = []
    for i, l in enumerate(lines):
        if i == e:
            out += [f"* {len(conns)} inter-tile connections: lumped R {r_ohm:.6g} ohm, C {c_ff:.6g} fF "
                    "(pi: C/2 at each end)"] + added
        out.append(" ".join(new[i]) if i in new else l)
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), conns


# ================================================================ simulation

def pex_netlist(name, workdir=WORK):
    """The cell's R+C netlist, extracted here from its current layout with the
    flow's own Magic script (nesttile.signoff.magic.extract_rc) into
    workdir/pex/<cell> (0.4 s a cell; the flow's build/res/pex copy may be
    older than the layout)."""
    from nesttile.build import build_gds
    c = library.cell(name)
    d = os.path.join(workdir, "pex", c["name"])
    try:
        g, cell = build_gds(name, d)
        return magic.extract_rc(g, cell.name, d), "extracted from the current layout"
    except (SignoffError, BuildError) as e:
        raise ViaStackError(f"{c['name']}: no extracted netlist ({e})") from None


def subckt_ports(path, name):
    try:
        return magic.subckt_ports(path, name)
    except (SignoffError, OSError) as e:
        raise ViaStackError(str(e)) from None


class _Deck:
    """One ngspice circuit (passed to nesttile.char.char.run_spice)."""

    def __init__(self, title, body, meas, tstop, include, netlists, tmax=TMAX):
        self.title, self.body, self.meas, self.tstop, self.tmax = title, body, meas, tstop, tmax
        self.include, self.netlists = include, netlists

    def text(self):
        L = [f"* {self.title}", f'.include "{self.include}"']
        L += [f'.include "{os.path.abspath(n)}"' for n in self.netlists]
        _, vdd, temp, _ = CORNERS[CORNER]
        L += [f".temp {temp:g}", f".option num_threads=1 {OPTIONS}", f"Vhi vhi 0 {vdd:g}"]
        L += self.body + self.meas
        L += [f".tran 1p {self.tstop:.6g}n 0 {self.tmax:g}n", ".end"]
        return "\n".join(L) + "\n"


def _pwl(ramp, v0, v1, half):
    T2 = T1 + half
    pts = [(0.0, v0), (T1, v0), (T1 + ramp, v1), (T2, v1), (T2 + ramp, v0)]
    return " ".join(f"{t:.6g}n {v:g}" for t, v in pts)


def _variants(rc):
    """[(key, r_ohm, c_ff)]: without, and each named R/C set."""
    return [("none", None, None)] + [(k, v["r_ohm"], v["c_ff"]) for k, v in rc.items()]


def _copy_meas(reg, k, vin, vout, vdd, half, supply=None):
    """Measurement lines of one copy; reg maps (k, what) -> ngspice name m<n>
    (the names nesttile.char.char.run_spice reads back)."""
    vh = vdd / 2
    T2, T3 = T1 + half, T1 + 2 * half

    def m(what, spec):
        name = reg.setdefault((k, what), f"m{len(reg)}")
        return f".meas tran {name} {spec}"
    return [m("dr", f"TRIG v({vin}) VAL={vh:g} RISE=1 TD={T1:g}n TARG v({vout}) VAL={vh:g} CROSS=1 TD={T1:g}n"),
            m("df", f"TRIG v({vin}) VAL={vh:g} FALL=1 TD={T2:g}n TARG v({vout}) VAL={vh:g} CROSS=1 TD={T2:g}n"),
            m("e", f"INTEG i({supply or 'Vp' + k}) FROM={T1:g}n TO={T3:g}n"),
            m("l0", f"FIND v({vout}) AT={T1 - 0.001:g}n"),
            m("l1", f"FIND v({vout}) AT={T2 - 0.001:g}n"),
            m("l2", f"FIND v({vout}) AT={T3 - 0.001:g}n")]


def _run(decks, workdir, tag):
    os.makedirs(workdir, exist_ok=True)
    try:
        return run_spice(decks, workdir, tag)
    except CharError as e:
        raise ViaStackError(f"ngspice ({tag}): {e}") from None


def _result(vals, reg, k, load_ff, vdd, lo_first, log, half):
    """Delay (ps, mean of both edges, and each), internal energy per transition (fJ)."""
    def get(w):
        v = vals.get(reg[(k, w)])
        if v is None or not math.isfinite(v):
            raise ViaStackError(f"measurement {w} of copy {k} missing or not finite (log {log})")
        return v
    exp = (0, 1, 0) if lo_first else (1, 0, 1)
    for w, want in zip(("l0", "l1", "l2"), exp):
        v = get(w)
        if abs(v - want * vdd) > SETTLE * vdd:
            raise ViaStackError(f"copy {k}: output at {v:.3f} V at the end of a half period, expected "
                                f"{want * vdd:g} V: not settled within {half} ns or wrong function (log {log})")
    dr, df = get("dr") * 1e12, get("df") * 1e12
    if dr <= 0 or df <= 0:
        raise ViaStackError(f"copy {k}: non-positive delay {dr:.2f}/{df:.2f} ps (log {log})")
    e_cycle = -vdd * get("e") * 1e15                      # fJ over one full cycle
    # a rising output still short of VDD at the end of its half period needs
    # C_load * VDD * (VDD - v_end) more from the supply (as nesttile.char does)
    v_hi = get("l1") if lo_first else max(get("l0"), get("l2"))
    e_cycle += load_ff * vdd * max(0.0, vdd - v_hi)
    internal = (e_cycle - load_ff * vdd * vdd) / 2
    return dict(delay_ps=(dr + df) / 2, d_in_rise_ps=dr, d_in_fall_ps=df, energy_fj=internal,
                cycle_fj=e_cycle)


def simulate_cell(name, rc, loads=LOADS_FF, slew=SLEW, workdir=WORK):
    """The cell on its extracted netlist at every load, without and with each
    R/C set of rc ({key: dict(r_ohm, c_ff)}) at its output.  Returns
    {'rows': [{load, none: {...}, <key>: {...}}], ...}."""
    c = library.cell(name)
    if len(c["outputs"]) != 1:
        raise ViaStackError(f"{c['name']}: the buffer study needs a single output (has {c['outputs']})")
    groups = [(a, b) for a, b in c["pairs"] if a in c["inputs"]]
    sw = c["inputs"][0]
    comp = dict(groups).get(sw)
    out = c["outputs"][0]
    vec0 = {p: 0 for p in c["inputs"]}
    if comp:
        vec0[comp] = 1
    lo_first = library.evaluate(c["name"], vec0)[out] == 0
    v1 = dict(vec0, **{sw: 1})
    if comp:
        v1[comp] = 0
    if library.evaluate(c["name"], v1)[out] == library.evaluate(c["name"], vec0)[out]:
        raise ViaStackError(f"{c['name']}: toggling {sw} does not toggle {out}")
    sp, src = pex_netlist(name, workdir)
    ports = subckt_ports(sp, c["name"])
    try:
        include = model_include(CORNER)
    except ModelError as e:
        raise ViaStackError(str(e)) from None
    vdd = CORNERS[CORNER][1]
    ramp = slew / RAMP
    body, meas, keys, reg = [], [], [], {}
    for j, load in enumerate(loads):
        for key, r, cf in _variants(rc):
            k = f"{j}_{key}"
            keys.append((j, key, k))
            o = f"n{k}_o"
            drive = o
            if r is not None:
                drive, lines = insert_rc_at_output(o, r, cf, k)
            else:
                lines = []
            node = {"VPWR": f"vp{k}", "VPB": f"vp{k}", "VGND": "0", "VNB": "0", sw: f"n{k}_i", out: drive}
            if comp:
                node[comp] = f"n{k}_ib"
            for p in c["inputs"]:
                node.setdefault(p, "vhi" if vec0[p] else "0")
            body += [f"Vp{k} vp{k} 0 {vdd:g}", f"Vi{k} n{k}_i 0 PWL({_pwl(ramp, 0, vdd, HALF)})"]
            if comp:
                body.append(f"Vb{k} n{k}_ib 0 PWL({_pwl(ramp, vdd, 0, HALF)})")
            body.append(f"X{k} {' '.join(node[p] for p in ports)} {c['name']}")
            body += lines + [f"CL{k} {o} 0 {load:g}f"]
            meas += _copy_meas(reg, k, f"n{k}_i", o, vdd, HALF)
    t0 = time.monotonic()
    deck = _Deck(f"{c['name']} via-stack study", body, meas, T1 + 2 * HALF + 0.01, include, [sp])
    wd = os.path.join(workdir, "sim", c["name"])
    vals, log = _run([deck], wd, "sweep")
    rows = []
    for j, load in enumerate(loads):
        row = dict(load_ff=load)
        for jj, key, k in keys:
            if jj == j:
                row[key] = _result(vals, reg, k, load, vdd, lo_first, log, HALF)
        rows.append(row)
    return dict(cell=c["name"], netlist=sp, netlist_source=src, slew_ns=slew, rows=rows,
                seconds=round(time.monotonic() - t0, 2), log=log)


def chain_netlist(r_ohm=None, c_ff=None, cells=CHAIN):
    """The hand-made two-cell chain: xor3u_1 (sum rails S/S_N) -> maj3u_1 input
    A/A_N; returns (subckt text, top name, netlists, ports, connections)."""
    a, b = (library.cell(n)["name"] for n in cells)
    nets, ports = [], {}
    for n in (a, b):
        sp, _ = pex_netlist(n)
        nets.append(sp)
        ports[n] = subckt_ports(sp, n)
    m1 = {"A": "A", "A_N": "A_N", "B": "B", "B_N": "B_N", "C": "C", "C_N": "C_N", "Y": "S", "Y_N": "S_N",
          "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
    m2 = {"A": "S", "A_N": "S_N", "B": "MB", "B_N": "MB_N", "C": "MC", "C_N": "MC_N", "Y": "CO", "Y_N": "CO_N",
          "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
    top = "nt_chain_xor3_maj3"
    text = "\n".join([f".subckt {top} A A_N B B_N C C_N MB MB_N MC MC_N CO CO_N VPWR VGND VPB VNB",
                      f"X1 {' '.join(m1[p] for p in ports[a])} {a}",
                      f"X2 {' '.join(m2[p] for p in ports[b])} {b}",
                      ".ends"]) + "\n"
    conns = []
    if r_ohm is not None:
        text, conns = insert_tile_rc(text, top, r_ohm, c_ff, ports)
    return text, top, nets, ports, conns


def simulate_chain(rc, loads=LOADS_FF, slew=SLEW, workdir=WORK):
    """xor3u_1 -> maj3u_1 with B=1, C=0 on the xor (S = ~A) and MB=1, MC=0 on the
    majority gate (CO = S): A toggles, delay A -> CO at each load on CO and
    CO_N, without and with the R/C sets of rc at both inter-tile connections."""
    include = model_include(CORNER)
    vdd = CORNERS[CORNER][1]
    ramp = slew / RAMP
    wd = os.path.join(workdir, "sim", "chain")
    os.makedirs(wd, exist_ok=True)
    subs, inserted = [], {}
    nets = None
    for key, r, cf in _variants(rc):
        text, top, nets, ports, conns = chain_netlist(r, cf)
        text = text.replace(f".subckt {top} ", f".subckt {top}_{key} ", 1)
        subs.append(text)
        inserted[key] = conns
    path = os.path.join(wd, "chain_variants.spice")
    with open(path, "w") as f:
        f.write("* xor3u_1 -> maj3u_1 chain, without and with inserted R/C (nesttile.reports.viastack)\n"
                + "".join(subs))
    body, meas, keys, reg = [], [], [], {}
    for j, load in enumerate(loads):
        for key, _, _ in _variants(rc):
            k = f"{j}_{key}"
            keys.append((j, key, k))
            body += [f"Vp{k} vp{k} 0 {vdd:g}", f"Vi{k} n{k}_a 0 PWL({_pwl(ramp, 0, vdd, HALF_CHAIN)})",
                     f"Vb{k} n{k}_an 0 PWL({_pwl(ramp, vdd, 0, HALF_CHAIN)})",
                     f"X{k} n{k}_a n{k}_an vhi 0 0 vhi vhi 0 0 vhi n{k}_co n{k}_con vp{k} 0 vp{k} 0 "
                     f"nt_chain_xor3_maj3_{key}",
                     f"CL{k} n{k}_co 0 {load:g}f", f"CLb{k} n{k}_con 0 {load:g}f"]
            meas += _copy_meas(reg, k, f"n{k}_a", f"n{k}_co", vdd, HALF_CHAIN)
    t0 = time.monotonic()
    deck = _Deck("xor3u_1 -> maj3u_1 via-stack chain", body, meas, T1 + 2 * HALF_CHAIN + 0.01, include,
                 nets + [path], TMAX_CHAIN)
    vals, log = _run([deck], wd, "chain")
    rows = []
    for j, load in enumerate(loads):
        row = dict(load_ff=load)
        for jj, key, k in keys:
            if jj == j:
                # CO = ~A: high before the first edge
                row[key] = _result(vals, reg, k, 2 * load, vdd, False, log, HALF_CHAIN)
        rows.append(row)
    return dict(rows=rows, connections=inserted, netlist=path, seconds=round(time.monotonic() - t0, 2), log=log)


ADDER_LOAD_FF = 2.0   # fF on every output rail, as nesttile.macro.sim
HALF_ADDER = 8.0      # ns: the 8-bit carry ripple (about 4.5 ns) settles inside it (checked)


ADDER_VARIANT = "d"    # the dense adder (unbuffered leaves: every carry rail is a DCVSL output)


def simulate_adder_available():
    """None when the macro's flat extraction exists, else the reason it does not."""
    from nesttile.macro import flow, variant
    variant.use(ADDER_VARIANT)
    pex = flow.load("pex")
    return None if pex and os.path.isfile(pex.get("spice", "")) else "the macro's R+C extraction is missing (run `make adder`)"


def simulate_adder(rc, slew=SLEW, workdir=WORK, keys=None):
    """Carry ripple through all 8 bits of the macro's own flat R+C extraction
    (build/adder8, `make adder`): A = 0xff, B = 0, CI toggles (every bit
    propagates; every S rail and CO toggle).  Delay CI -> CO and CI -> S[7]
    (mean of both edges), internal energy per CI transition, without and with
    the R/C sets of rc at every inter-tile connection (nesttile.macro.boundary:
    the cut resistor of each carry rail).  keys: the variants to run ('none'
    and keys of rc; default all), one ngspice process per call.
    Returns (result, None), or (None, reason) when the macro has not been extracted."""
    from nesttile.macro import boundary, flow, sim as msim, variant
    MACRO = variant.use(ADDER_VARIANT).macro
    pex = flow.load("pex")
    if not pex or not os.path.isfile(pex.get("spice", "")):
        return None, "the macro's R+C extraction is missing (run `make adder`)"
    src = open(pex["spice"]).read()
    ports = msim.subckt_ports(pex["spice"], MACRO)
    include = model_include(CORNER)
    vdd = CORNERS[CORNER][1]
    ramp = slew / RAMP
    variants = [v for v in _variants(rc) if keys is None or v[0] in keys]
    if not variants:
        raise ViaStackError(f"simulate_adder: no variant among {keys}")
    tag = "_".join(v[0] for v in variants)
    wd = os.path.join(workdir, "sim", "adder", tag)
    os.makedirs(wd, exist_ok=True)
    subs, inserted = [], {}
    for key, r, cf in variants:
        if r is None:
            text, conns = "\n".join(boundary._lines(src)) + "\n", []
        else:
            try:
                text, conns = boundary.insert(src, MACRO, r, cf)
            except boundary.BoundaryError as e:
                raise ViaStackError(str(e)) from None
            conns = [dict(net=c["net"], cut=c["cut"][1], ohm=c["cut"][4], receivers=len(c["receivers"]))
                     for c in conns]
        subs.append(re.sub(rf"^\.subckt {re.escape(MACRO)} ", f".subckt {MACRO}_{key} ", text, count=1,
                           flags=re.M | re.I))
        inserted[key] = conns
    path = os.path.join(wd, "adder_variants.spice")
    with open(path, "w") as f:
        f.write(f"* {MACRO} flat R+C extraction without and with the lumped R/C at every inter-tile "
                "connection (nesttile.macro.boundary)\n" + "".join(subs))
    nb = msim.NBITS
    static = msim.rails(0xFF, 0x00, 0)
    body, meas, reg = [], [], {}
    for key, _, _ in variants:
        k = key
        conn = []
        for p_ in ports:
            if p_ == "VPWR":
                conn.append(f"vp{k}")
            elif p_ == "VGND":
                conn.append("0")
            elif p_ == "CI":
                conn.append(f"n{k}_ci")
            elif p_ == "CI_N":
                conn.append(f"n{k}_cin")
            elif p_ in msim.OUTS:
                conn.append(f"n{k}_{msim.node(p_)}")
            else:
                conn.append("vhi" if static[p_] else "0")
        body += [f"Vp{k} vp{k} 0 {vdd:g}", f"Vi{k} n{k}_ci 0 PWL({_pwl(ramp, 0, vdd, HALF_ADDER)})",
                 f"Vb{k} n{k}_cin 0 PWL({_pwl(ramp, vdd, 0, HALF_ADDER)})",
                 f"X{k} {' '.join(conn)} {MACRO}_{key}"]
        body += [f"CL{k}_{msim.node(o)} n{k}_{msim.node(o)} 0 {ADDER_LOAD_FF:g}f" for o in msim.OUTS]
        meas += _copy_meas(reg, k, f"n{k}_ci", f"n{k}_{msim.node('CO')}", vdd, HALF_ADDER)
        meas += _copy_meas(reg, k + "s", f"n{k}_ci", f"n{k}_{msim.node(f'S[{nb - 1}]')}", vdd, HALF_ADDER,
                           supply=f"Vp{k}")
    t0 = time.monotonic()
    deck = _Deck("8-bit adder carry ripple (macro flat R+C), via-stack study", body, meas,
                 T1 + 2 * HALF_ADDER + 0.01, include, [path], TMAX_ADDER)
    vals, log = _run([deck], wd, "adder")
    res = {}
    for key, _, _ in variants:
        # CO = CI (high after the rise); S[7] = ~CI; every S rail and CO rail toggles
        co = _result(vals, reg, key, len(msim.OUTS) * ADDER_LOAD_FF, vdd, True, log, HALF_ADDER)
        s7 = _result(vals, reg, key + "s", 0.0, vdd, False, log, HALF_ADDER)
        res[key] = dict(co=co, s7_delay_ps=s7["delay_ps"])
    return dict(rows=res, connections=inserted, netlist=path, source=os.path.relpath(pex["spice"], ROOT),
                devices=pex.get("devices"), bits=nb, seconds=round(time.monotonic() - t0, 2), log=log,
                load_ff=ADDER_LOAD_FF), None


# ================================================================ report

def pct(a, b):
    return (b / a - 1) * 100


def collect(loads=LOADS_FF, cells=BUFFERS, slew=SLEW, workdir=WORK, chain=None, drc=True, adder=True):
    t0 = time.monotonic()
    conn = extract_connection(workdir, drc=drc)
    rc = {"ours": dict(r_ohm=conn["r_ohm"], c_ff=conn["c_ff"]), "paper": dict(PAPER)}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(simulate_cell, n, rc, loads, slew, workdir) for n in cells]
        if chain is None:       # the chain tests insert_tile_rc() when the adder cannot
            chain = not adder or simulate_adder_available() is not None
        fch = ex.submit(simulate_chain, rc, loads, slew, workdir) if chain else None
        fad = [ex.submit(simulate_adder, rc, slew, workdir, [k]) for k, _, _ in _variants(rc)] if adder else []
        sims = [f.result() for f in futs]
        ch = fch.result() if fch else None
        ad, why = None, "not run (adder=False)"
        for f in fad:
            r, why = f.result()
            if r is None:
                ad = None
                break
            if ad is None:
                ad = dict(r, seconds=0.0, netlists={})
            else:
                for k in ("rows", "connections"):
                    ad[k].update(r[k])
            ad["netlists"].update({k: r["netlist"] for k in r["rows"]})
            ad["seconds"] = round(ad["seconds"] + r["seconds"], 2)
    return dict(connection=conn, rc=rc, sims=sims, chain=ch, adder=ad, adder_pending=why,
                loads=list(loads), slew=slew, seconds=round(time.monotonic() - t0, 2))


def plot(d, path):
    from nesttile.reports import pngplot as P
    panels, legend = [], []
    for what, title in (("delay_ps", "Delay change with the inserted R/C"),
                        ("energy_fj", "Internal energy change with the inserted R/C")):
        series = []
        for k, s in enumerate(d["sims"]):
            col = P.PALETTE[k % len(P.PALETTE)]
            for key, w in (("ours", 2.5), ("paper", 1.0)):
                series.append(dict(label=f"{s['cell']} {key}", colour=col, width=w,
                                   points=[(r["load_ff"], pct(r["none"][what], r[key][what])) for r in s["rows"]]))
        panels.append(dict(title=title, xlabel="load fF (log scale)", ylabel="change %", series=series, logx=True))
    for k, s in enumerate(d["sims"]):
        legend.append((s["cell"].split("__")[1], P.PALETTE[k % len(P.PALETTE)], 2.5))
    legend += [("thick: our extracted R/C", P.GREY, 2.5), ("thin: paper 20 ohm / 0.123 fF", P.GREY, 1.0)]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    return P.chart(path, panels, f"nt_dcv buffers at tt: lumped R/C at the output vs load (slew {d['slew']} ns)",
                   legend)


def _table(rows, keys):
    L = ["| load fF | delay w/o ps | " + " | ".join(f"delay w/ {k} ps | diff {k} %" for k in keys)
         + " | energy w/o fJ | " + " | ".join(f"energy w/ {k} fJ | diff {k} %" for k in keys) + " |",
         "|" + "---|" * (3 + 4 * len(keys))]
    for r in rows:
        n = r["none"]
        L.append(f"| {r['load_ff']:g} | {n['delay_ps']:.2f} | "
                 + " | ".join(f"{r[k]['delay_ps']:.2f} | {pct(n['delay_ps'], r[k]['delay_ps']):+.2f}" for k in keys)
                 + f" | {n['energy_fj']:.3f} | "
                 + " | ".join(f"{r[k]['energy_fj']:.3f} | {pct(n['energy_fj'], r[k]['energy_fj']):+.2f}"
                              for k in keys) + " |")
    return L


def render(d, png):
    c = d["connection"]
    g = c["geometry"]
    keys = list(d["rc"])
    rel = os.path.relpath(png, ROOT) if png else None
    L = ["# Tile-boundary parasitics after the paper's via-stack study "
         "(generated by `python -m nesttile.reports.viastack`)", "",
         "Reference: Lee, Morrow, Lim, ICCAD 2012, Sec. IV-B, Fig. 10, Table IV: a lumped via-stack R and C "
         f"(Rvs {PAPER['r_ohm']:g} ohm, Cvs {PAPER['c_ff']:g} fF) inserted into a cell's netlist; delay and "
         "internal power with and without it at loads 0.4 to 25.6 fF.", "",
         "## R and C of one inter-cell connection, from our extraction", "",
         f"Test layout `build/viastack/pair/vs_pair.gds`: {g['driver']} | {g['receiver']} abutted, "
         f"{g['driver']}.{g['out_pin']} (track point {g['p_drv'][0]:.2f}, {g['p_drv'][1]:.2f} um) wired to "
         f"{g['receiver']}.{g['in_pin']} ({g['p_rcv'][0]:.2f}, {g['p_rcv'][1]:.2f} um) as a router does it: on "
         f"each pin mcon + met1 pad {g['met1_pad_um'][0]:.2f} x {g['met1_pad_um'][1]:.2f} um + via1 + met2 pad "
         f"{g['met2_pad_um'][0]:.2f} x {g['met2_pad_um'][1]:.2f} um, and a {M2_W / 1000:.2f} um met2 run of "
         f"{g['met2_run_um']:.2f} um (centre line) between them."
         + (f" DRC of the same with a tap on each side (`vs_pair_tapped.gds`): Magic {c['drc']['magic']}, "
            f"KLayout kit deck {c['drc']['klayout']} (required 0; the extraction runs without the taps, whose "
            "VPB-VPWR short crashes Magic's extresist)." if "drc" in c else ""),
         "", "Magic R+C extraction (extresist) of the pair and of the lone cells; effective resistance between "
         "terminal sets by nodal analysis of the extracted resistor network:", "",
         "| figure | value |", "|---|---|",
         f"| R pair: driver channel terminals -> receiver gates | {c['r_pair']:.2f} ohm |",
         f"| R lone driver: channel terminals -> port {g['out_pin']} | {c['r_drv']:.2f} ohm |",
         f"| R lone receiver: port {g['in_pin']} -> gates | {c['r_rcv']:.2f} ohm |",
         f"| **R of the connection** (pair - driver - receiver) | **{c['r_ohm']:.2f} ohm** |",
         f"| C on the joined net (pair) | {c['c_pair_ff']:.4f} fF |",
         f"| C on net {g['out_pin']} (lone driver) + net {g['in_pin']} (lone receiver) | "
         f"{c['c_drv_ff']:.4f} + {c['c_rcv_ff']:.4f} fF |",
         f"| **C of the connection** | **{c['c_ff']:.4f} fF** |",
         f"| hand estimate from the Magic tech file: 2 x (mcon {c['tech']['mcon']:g} + via1 {c['tech']['via1']:g} "
         f"ohm) + {c['met2_squares']:.1f} sq x {c['tech']['met2_sq']:g} ohm/sq | {c['hand_r_ohm']:.2f} ohm |",
         f"| paper (Rvs, Cvs) | {PAPER['r_ohm']:g} ohm, {PAPER['c_ff']:g} fF |", "",
         f"The connection's C is {c['c_ff'] / PAPER['c_ff']:.1f} x the paper's Cvs and its R "
         f"{c['r_ohm'] / PAPER['r_ohm']:.1f} x the paper's Rvs.", "",
         "## Buffer cells with and without the lumped R/C at the output (tt, 1.80 V, 25 C)", "",
         f"Extracted R+C netlists of the cells, trimmed kit models (`model_include('tt')`); input 20-80 % slew "
         f"{d['slew']} ns (the middle of the characterisation grid); the R in series between the cell's "
         "output and the load, the C split C/2 at each end (pi section); the load on the far side. "
         "Delay: input 50 % to output 50 % at the load, mean of the rising and falling output. Internal energy "
         "per output transition: supply energy of one full cycle minus C_load x VDD^2, halved (the inserted C "
         "counts as internal, as Cvs does in the paper). `ours` = the R/C extracted above "
         f"({c['r_ohm']:.2f} ohm, {c['c_ff']:.4f} fF); `paper` = 20 ohm, 0.123 fF. diff = (with / without - 1).", ""]
    for s in d["sims"]:
        L += [f"### {s['cell']} (R+C netlist {s['netlist_source']})", ""]
        L += _table(s["rows"], keys) + [""]
    if rel:
        L += [f"Trend with load: `{rel}` (PNG written at build time; thick lines our R/C, thin the paper's).", ""]
    L += ["## Inter-tile connections of the adder", ""]
    ad = d["adder"]
    if ad:
        n = len(ad["connections"].get("ours", []))
        n = len(ad["connections"].get("ours", []))
        L += [f"The macro's own flat R+C extraction (`{ad['source']}`, {ad['devices']} transistors; variants with "
              f"the inserted R/C: `{os.path.relpath(ad.get('netlists', {}).get('ours', ad['netlist']), ROOT)}`). "
              f"`nesttile.macro.boundary` finds {n} inter-tile connections by structure (each bit's two carry "
              "rails: nets driven by a maj3 load that are not macro ports, into the next bit's xor3 and maj3 "
              "C/C_N nfet gates) and cuts each at the extracted resistor that separates the driver from the "
              "receivers, nearest the receivers (the met2 carry wire at the tile boundary): that resistor now "
              "ends in a new node joined to the receivers through the lumped R, with C/2 at each end. "
              f"Carry ripple: A = 0xff, B = 0, CI toggles; {ad['load_ff']:g} fF on every output rail; delays mean "
              "of both CI edges; internal energy = (supply energy of one cycle - 18 rails x C x VDD^2) / 2 "
              "(one ngspice process per R/C set).", "",
              "| R/C set | CI -> CO delay ps | diff % | CI -> S[7] delay ps | diff % | internal energy per CI "
              "transition fJ | diff % |", "|---|---|---|---|---|---|---|"]
        n0 = ad["rows"]["none"]
        def dp(a, b, key):
            return "-" if key == "none" else f"{pct(a, b):+.2f}"
        for key, r in ad["rows"].items():
            lab = {"none": "without"}.get(key, f"with {key}")
            L.append(f"| {lab} | {r['co']['delay_ps']:.1f} | {dp(n0['co']['delay_ps'], r['co']['delay_ps'], key)} | "
                     f"{r['s7_delay_ps']:.1f} | {dp(n0['s7_delay_ps'], r['s7_delay_ps'], key)} | "
                     f"{r['co']['energy_fj']:.2f} | {dp(n0['co']['energy_fj'], r['co']['energy_fj'], key)} |")
        L.append("")
    else:
        L += [f"Adder part pending: {d['adder_pending']}.", ""]
    ch = d["chain"]
    if ch:
        n = len(ch["connections"].get("ours", []))
        L += [f"Test of `insert_tile_rc()` on a hand-made two-cell chain (`{os.path.relpath(ch['netlist'], ROOT)}`): "
              f"xor3u_1 (B=1, C=0, so S = ~A) drives maj3u_1's A/A_N (B=1, C=0, so CO = S). "
              f"{n} inter-tile connections found and given the lumped R/C: "
              + ", ".join(f"{x['driver']} -> {x['receiver']}" for x in ch["connections"].get("ours", []))
              + ". Delay A -> CO, internal energy of the chain per transition, the load on both CO and CO_N.", ""]
        L += _table(ch["rows"], keys) + [""]
    L += ["Runtimes are printed by the command, not written here (the report must not change between "
          "identical runs).", ""]
    return "\n".join(L)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nesttile.reports.viastack")
    ap.add_argument("out", help="markdown report to write")
    ap.add_argument("--png", default=os.path.join(WORK, "viastack_trend.png"), help="trend plot (PNG)")
    ap.add_argument("--json", help="also write the figures as JSON")
    ap.add_argument("--slew", type=float, default=SLEW, help="input 20-80 %% slew, ns")
    ap.add_argument("--chain", action="store_true",
                    help="also run the hand-made xor3u_1 -> maj3u_1 chain (always run when the adder cannot be)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    if not (math.isfinite(args.slew) and args.slew > 0):
        print(f"error: --slew must be > 0, got {args.slew}", file=sys.stderr)
        return 2
    try:
        d = collect(slew=args.slew, chain=True if args.chain else None)
        plot(d, args.png)
    except (ViaStackError, library.UnknownCell, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(render(d, args.png))
    if args.json:
        with open(args.json, "w") as f:
            json.dump(d, f, indent=1, default=str)
    c = d["connection"]
    ts = "; ".join([f"{s['cell'].split('__')[1]} {s['seconds']} s" for s in d["sims"]]
                   + ([f"adder {d['adder']['seconds']} s"] if d["adder"] else [])
                   + ([f"chain {d['chain']['seconds']} s"] if d["chain"] else []))
    print(f"{args.out}: connection R {c['r_ohm']:.2f} ohm, C {c['c_ff']:.4f} fF; plot {args.png}; "
          f"extraction + DRC {c['seconds']} s; ngspice {ts}; total {d['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
