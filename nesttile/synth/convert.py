"""Single-rail gate netlist (yosys JSON from nesttile.synth.mapping) -> dual-rail
structural Verilog in nt_dcv cells.

* every single-rail net becomes a rail pair <n> / <n>_N, driven by one cell's Y / Y_N
  (or Q / Q_N of the flop);
* an inverter ($_NOT_) is no cell: its output is its input pair with the rails swapped,
  and so is every inverted gate output or input of nesttile.synth.mapping.CELLMAP;
* constants: one nt_dcv__tiehi_1 and one nt_dcv__tielo_1 give the pair (1, 0);
* primary inputs: one nt_dcv__s2d_1 per bit; the clock stays single-rail to the flops' CLK
  (dual-rail ports are not offered yet);
* primary outputs: one nt_dcv__d2s_1 per bit;
* flops ($_DFF_P_): nt_dcv__dff_1 (CLK single-rail, D/D_N, Q/Q_N).

* fanout: a pair with more than MAXFAN loads is split into a tree of buffer PAIRS (one
  nt_dcv__buf_4 on each rail, the same tree for both rails, so every load still sees the
  two rails of one pair), at most MAXFAN loads per driver (buffer_fanout).

Anything else in the JSON (another cell type, a gated or inverted clock, an undriven
bit) is a ConvertError naming it.
"""
import re

from nesttile import library
from nesttile.synth.mapping import CELLMAP, FLOP, PASS


MAXFAN = 6          # loads per pair driver; one DCVSL output into 16 mux selects was 7 ns at ss
FANOUT_BUF = "buf_4"


class ConvertError(RuntimeError):
    pass


def cellname(function):
    """'and2' -> nt_dcv__and2_1; a name with its drive ('buf_4') as it is."""
    return library.cell(function if re.search(r"_\d+$", function) else f"{function}_1")["name"]


def _ident(s):
    s = re.sub(r"[^A-Za-z0-9_]", "_", s).strip("_") or "n"
    return s if not s[0].isdigit() else "n_" + s


class Netlist:
    def __init__(self, top):
        self.top = top
        self.wires = []
        self.insts = []
        self.used = set()
        self.count = {}

    def name(self, base):
        base = _ident(base)
        n = base
        k = 1
        while n in self.used or n + "_N" in self.used:
            k += 1
            n = f"{base}_{k}"
        self.used.add(n)
        return n

    def pair(self, base):
        n = self.name(base)
        self.wires += [n, n + "_N"]
        self.pairs = getattr(self, "pairs", set()) | {n}
        return n

    def inst(self, function, conns, base="u"):
        cn = cellname(function)
        self.count[cn] = self.count.get(cn, 0) + 1
        iname = self.name(f"{base}")
        self.insts.append((cn, iname, conns))
        return iname


def rails(lit):
    """(pair name, inverted) -> (true rail net, complement rail net)."""
    p, inv = lit
    return (p + "_N", p) if inv else (p, p + "_N")


def convert(js, top):
    mods = js.get("modules", {})
    if top not in mods:
        raise ConvertError(f"top module {top!r} not in the synthesised netlist (modules: {', '.join(mods)})")
    m = mods[top]
    N = Netlist(top)
    names = {}
    for nn, d in sorted(m.get("netnames", {}).items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        for i, b in enumerate(d["bits"]):
            if isinstance(b, int) and b not in names:
                names[b] = nn if len(d["bits"]) == 1 else f"{nn}_{i}"
    for p, d in m["ports"].items():
        for i in range(len(d["bits"])):
            N.used.add(port_bit(p, i, len(d["bits"])))
            N.used.add(port_bit(p, i, len(d["bits"])) + "_N")
    ports = m["ports"]
    lit = {}            # yosys bit -> (pair, inverted)
    pending = {}        # bits produced by NOT/BUF: bit -> (source bit, inverted)
    flops = [(cn, c) for cn, c in m["cells"].items() if c["type"] == FLOP]
    clocks = set()
    for cn, c in flops:
        cb = c["connections"]["C"][0]
        if not isinstance(cb, int):
            raise ConvertError(f"flop {cn}: constant clock")
        clocks.add(cb)
    pin_bits = {}
    for p, d in ports.items():
        for i, b in enumerate(d["bits"]):
            pin_bits[b] = (p, i, len(d["bits"]))

    port_ref = port_bit

    for cb in clocks:
        if cb not in pin_bits or ports[pin_bits[cb][0]]["direction"] != "input":
            raise ConvertError(f"a flop clock is not a primary input (net {names.get(cb, cb)}): "
                               "gated or derived clocks are not supported")
    # gate outputs used by logic (not only by flops' C)
    logic_use = set()
    for cn, c in m["cells"].items():
        for pn, bits in c["connections"].items():
            if c["type"] == FLOP and pn == "C":
                continue
            if pn in ("Y", "Q"):
                continue
            logic_use.update(b for b in bits if isinstance(b, int))
    for p, d in ports.items():
        if d["direction"] == "output":
            logic_use.update(b for b in d["bits"] if isinstance(b, int))
    # primary inputs
    for p, d in ports.items():
        if d["direction"] == "inout":
            raise ConvertError(f"port {p}: inout ports are not supported")
        if d["direction"] != "input":
            continue
        for i, b in enumerate(d["bits"]):
            if b in clocks and b not in logic_use:
                continue
            pr = N.pair(f"{p}_{i}" if len(d["bits"]) > 1 else p)
            N.inst("s2d", [("A", port_ref(p, i, len(d["bits"]))), ("Y", pr), ("Y_N", pr + "_N")], f"in_{p}_{i}")
            lit[b] = (pr, False)
    # cells
    tie = {}

    def const(v):
        if not tie:
            pr = N.pair("const1")
            N.inst("tiehi", [("HI", pr)], "tie_hi")
            N.inst("tielo", [("LO", pr + "_N")], "tie_lo")
            tie["p"] = pr
        return (tie["p"], v == "0")

    for cn, c in m["cells"].items():
        t = c["type"]
        if t in PASS:
            pending[c["connections"]["Y"][0]] = (c["connections"]["A"][0], PASS[t])
        elif t in CELLMAP or t == FLOP:
            ob = c["connections"]["Y" if t != FLOP else "Q"][0]
            pr = N.pair(names.get(ob, f"n{ob}"))
            inv = CELLMAP[t][2] if t in CELLMAP else False
            lit[ob] = (pr, inv)
        else:
            raise ConvertError(f"cell {cn} of type {t}: not in the gate set "
                               f"({', '.join(sorted(CELLMAP))}, $_NOT_, $_BUF_, {FLOP})")

    def resolve(b, depth=0):
        if b in ("0", "1"):
            return const(b)
        if b == "x" or b == "z":
            raise ConvertError("an undriven (x/z) bit in the synthesised netlist")
        if b in lit:
            return lit[b]
        if b in pending and depth < 10000:
            src, inv = pending[b]
            p, i = resolve(src, depth + 1)
            return (p, i ^ inv)
        raise ConvertError(f"net {names.get(b, b)} has no driver")

    for cn, c in m["cells"].items():
        t = c["type"]
        if t in CELLMAP:
            fn, pins, _ = CELLMAP[t]
            ob = c["connections"]["Y"][0]
            pr, inv = lit[ob]
            conns = []
            for our, theirs, ininv in pins:
                p, i = resolve(c["connections"][theirs][0])
                tr, cr = rails((p, i ^ ininv))
                conns += [(our, tr), (our + "_N", cr)]
            conns += [("Y", pr), ("Y_N", pr + "_N")]
            N.inst(fn, conns, "g")
        elif t == FLOP:
            ob = c["connections"]["Q"][0]
            pr, _ = lit[ob]
            cb = c["connections"]["C"][0]
            p, i, w = pin_bits[cb]
            tr, cr = rails(resolve(c["connections"]["D"][0]))
            N.inst("dff", [("CLK", port_ref(p, i, w)), ("D", tr), ("D_N", cr), ("Q", pr), ("Q_N", pr + "_N")],
                   "ff_" + _ident(names.get(ob, "q")))
    # primary outputs
    for p, d in ports.items():
        if d["direction"] != "output":
            continue
        for i, b in enumerate(d["bits"]):
            tr, cr = rails(resolve(b))
            ref = port_ref(p, i, len(d["bits"]))
            N.inst("d2s", [("A", tr), ("A_N", cr), ("X", ref)], f"out_{p}_{i}")
    buffer_fanout(N)
    return N, ports


def buffer_fanout(N, maxfan=MAXFAN):
    """Split every pair with more than maxfan loads into a tree of buffer pairs."""
    pairs = getattr(N, "pairs", set())
    loads = {}
    for k, (cn, iname, conns) in enumerate(N.insts):
        c = library.cell(cn)
        cd = dict(conns)
        for a, b in c["pairs"]:
            if a in c["inputs"] and a in cd and b in cd:
                ta, tb = cd[a], cd[b]
                if ta in pairs and tb == ta + "_N":
                    loads.setdefault(ta, []).append((k, a, b, False))
                elif tb in pairs and ta == tb + "_N":
                    loads.setdefault(tb, []).append((k, a, b, True))
    nbuf = 0

    def attach(p, ls):
        for k, a, b, swapped in ls:
            cn, iname, conns = N.insts[k]
            new = dict(conns)
            new[a], new[b] = ((p + "_N", p) if swapped else (p, p + "_N"))
            N.insts[k] = (cn, iname, [(q, new[q]) for q, _ in conns])

    def distribute(p, ls):
        nonlocal nbuf
        if len(ls) <= maxfan:
            attach(p, ls)
            return
        m = min(maxfan, -(-len(ls) // maxfan))
        size = -(-len(ls) // m)
        for j in range(m):
            part = ls[j * size:(j + 1) * size]
            if not part:
                continue
            q = N.pair(f"{p}_fo{j}")
            N.inst(FANOUT_BUF, [("A", p), ("X", q)], f"fo_{p}_{j}")
            N.inst(FANOUT_BUF, [("A", p + "_N"), ("X", q + "_N")], f"fo_{p}_{j}_N")
            nbuf += 2
            distribute(q, part)

    for p, ls in sorted(loads.items()):
        if len(ls) > maxfan:
            distribute(p, ls)
    N.fanout_buffers = nbuf
    return nbuf


def port_bit(p, i, w):
    """Scalar port name of bit i of a w-bit RTL port (the place-and-route and sign-off tools
    take scalar nets): p itself for one bit, else p_<i>."""
    return _ident(p) if w == 1 else f"{_ident(p)}_{i}"


def write_wrapper(N, ports, name=None):
    """A module <top>_bus with the RTL's own (vector) ports around the scalar-port netlist:
    what the equivalence check and the RTL testbenches instantiate."""
    name = name or f"{N.top}_bus"
    L = [f"// {name}: the RTL's port list around the scalar-port netlist {N.top} (nesttile.synth)",
         f"module {name} ({', '.join(_ident(p) for p in ports)});"]
    conns = []
    for p, d in ports.items():
        w = len(d["bits"])
        L.append(f"    {d['direction']} wire {f'[{w - 1}:0] ' if w > 1 else ''}{_ident(p)};")
        for i in range(w):
            conns.append(f".{port_bit(p, i, w)}({_ident(p)}{f'[{i}]' if w > 1 else ''})")
    L.append(f"    {N.top} u ({', '.join(conns)});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def write_verilog(N, ports):
    L = [f"// {N.top}: dual-rail netlist in {library.LIB} cells, generated by nesttile.synth", ""]
    plist = []
    decl = []
    for p, d in ports.items():
        w = len(d["bits"])
        for i in range(w):
            plist.append(port_bit(p, i, w))
            decl.append(f"    {d['direction']} {port_bit(p, i, w)};")
    L.append(f"module {N.top} ({', '.join(plist)});")
    L += decl
    for w in N.wires:
        L.append(f"    wire {w};")
    for cn, iname, conns in N.insts:
        L.append(f"    {cn} {iname} (" + ", ".join(f".{p}({n})" for p, n in conns) + ");")
    L.append("endmodule")
    return "\n".join(L) + "\n"
