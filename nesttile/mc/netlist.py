"""The Magic-extracted R+C netlist of a cell, read as a small graph, and the
two planted damages the mismatch tests apply to a copy of it.

    read(path)                        -> Netlist
    Netlist.cross_coupled()           -> (load a, load b): the ratioed load pair
                                         (each a Load: one pfet, or a series stack
                                         of pfets with one gate, e.g. "X0+X5")
    widen(net, load, factor)          -> netlist text with one device (or every
                                         device of a stacked load) made wider
    cut_inner_node(net, high, vec)    -> (text, net name): a pull-down inner node split

Node names in an extracted netlist carry Magic's resistor-network suffixes
(`Y.t3`, `a_153_47.n0`); `base()` strips them, so a device terminal is mapped
to the electrical net of the layout.
"""
import re


class NetlistError(RuntimeError):
    """The netlist cannot be read or does not have the structure asked for."""


_SUFFIX = re.compile(r"\.(t|n)\d+$")


def base(node):
    return _SUFFIX.sub("", node)


def _logical(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            out.append(None)
            continue
        if s.startswith("+") and out and out[-1] is not None:
            out[-1] += " " + s[1:].strip()
            out.append(None)
        else:
            out.append(s)
    return out


class Device:
    def __init__(self, name, d, g, s, b, model, params, line):
        self.name, self.d, self.g, self.s, self.b = name, d, g, s, b
        self.model, self.params, self.line = model, params, line

    @property
    def kind(self):
        m = self.model.lower()
        if "nfet" in m:
            return "n"
        if "pfet" in m:
            return "p"
        return "?"

    def net(self, term):
        return base(getattr(self, term))

    def other(self, supply):
        """(terminal token, net) of the source/drain that is not on net `supply`
        (Magic writes source and drain in either order)."""
        ends = [(getattr(self, t), self.net(t)) for t in ("d", "s")]
        rest = [e for e in ends if e[1].upper() != supply.upper()]
        return rest[0] if len(rest) == 1 else (None, None)

    def __repr__(self):
        return f"{self.name}({self.kind} d={self.d} g={self.g} s={self.s})"


class Netlist:
    def __init__(self, path, text, subckt, ports, devices):
        self.path, self.text, self.subckt = path, text, subckt
        self.ports, self.devices = ports, devices

    def port(self, name):
        for p in self.ports:
            if p.upper() == name.upper():
                return p
        raise NetlistError(f"{self.path}: no port {name} on .subckt {self.subckt}")

    def is_port(self, net):
        return net.upper() in {p.upper() for p in self.ports}

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise NetlistError(f"{self.path}: no device {name}")

    def load(self, name, supply="VPWR"):
        """The Load of that name (one device 'X0' or a stack 'X0+X5')."""
        devs = [self.device(n) for n in name.split("+")]
        return Load(devs, supply)

    def _chains(self, supply):
        """Every series chain of pfets from `supply` whose devices share one
        gate and whose inner nodes touch nothing but the two devices next to
        them (no port, no gate, no third terminal): a Load each."""
        terms = {}
        gates = set()
        for d in self.devices:
            gates.add(d.net("g"))
            for t in ("d", "s"):
                terms.setdefault(d.net(t), []).append(d)
        out = []
        for first in self.devices:
            if first.kind != "p" or first.other(supply)[1] is None:
                continue
            chain, node = [first], first.other(supply)[1]
            while True:
                on = [d for d in terms.get(node, []) if d is not chain[-1]]
                if (self.is_port(node) or node in gates or len(on) != 1 or on[0].kind != "p"
                        or on[0] in chain or on[0].net("g") != first.net("g")):
                    break
                nxt = on[0]
                ends = [nxt.net(t) for t in ("d", "s")]
                if ends.count(node) != 1:
                    break
                chain.append(nxt)
                node = ends[1] if ends[0] == node else ends[0]
            out.append(Load(chain, supply))
        return out

    def cross_coupled(self, supply="VPWR"):
        """The one pair of pfet loads from `supply` whose rails are each
        other's gates (the DCVSL load).  A load is one pfet or a series
        stack of pfets with one gate.  Returns (a, b) in netlist order; the
        rail of each is a.other(supply)."""
        ps = self._chains(supply)
        pairs = []
        for i, a in enumerate(ps):
            for b in ps[i + 1:]:
                ra, rb = a.other(supply)[1], b.other(supply)[1]
                if ra == b.net("g") and rb == a.net("g") and ra != rb:
                    pairs.append((a, b))
        if len(pairs) != 1:
            raise NetlistError(f"{self.path}: expected exactly one cross-coupled pfet pair, found "
                               f"{len(pairs)} ({pairs})")
        return pairs[0]


class Load:
    """A cross-coupled load: pfet devices in series from the supply (first)
    to the rail (last), all with the same gate."""

    def __init__(self, devices, supply="VPWR"):
        self.devices, self.supply = list(devices), supply
        self.name = "+".join(d.name for d in self.devices)
        self.kind = "p"

    def net(self, term):
        if term != "g":
            raise NetlistError(f"load {self.name}: only its gate is one net")
        return self.devices[0].net("g")

    def other(self, supply):
        """(terminal token, net) of the rail end (the last device's terminal
        not on the node it shares with the one before it, or not on supply)."""
        if len(self.devices) == 1:
            return self.devices[0].other(supply)
        prev = self.devices[-2]
        shared = {prev.net("d"), prev.net("s")}
        last = self.devices[-1]
        ends = [(getattr(last, t), last.net(t)) for t in ("d", "s") if last.net(t) not in shared]
        return ends[0] if len(ends) == 1 else (None, None)

    def __repr__(self):
        return f"Load({self.name} g={self.net('g')} rail={self.other(self.supply)[1]})"


def read(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e.strerror}") from None
    lines = _logical(text)
    subckt, ports, devices = None, None, []
    for i, s in enumerate(lines):
        if s is None:
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{path}: more than one .subckt")
            subckt, ports = tok[1], [t for t in tok[2:] if "=" not in t]
        elif tok[0][0] in "Xx" and subckt is not None:
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) != 5:
                raise NetlistError(f"{path}: line {i + 1}: device {tok[0]} is not d g s b model: {s!r}")
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            devices.append(Device(tok[0], *pos, params, i))
    if subckt is None:
        raise NetlistError(f"{path}: no .subckt")
    if not devices:
        raise NetlistError(f"{path}: .subckt {subckt} has no devices")
    return Netlist(path, text, subckt, ports, devices)


def _replace_line(net, lineno, new):
    raw = net.text.splitlines()
    # only single-line device cards are edited (Magic writes them that way)
    if lineno + 1 < len(raw) and raw[lineno + 1].lstrip().startswith("+"):
        raise NetlistError(f"{net.path}: device on line {lineno + 1} continues on '+' lines; cannot edit")
    raw[lineno] = new
    return "\n".join(raw) + "\n"


def _card(dev):
    ps = " ".join(f"{k}={v}" for k, v in dev.params.items())
    return f"{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {dev.model} {ps}"


def widen(net, device, factor):
    """Netlist text with `device` made `factor` times wider (w, ad, as scaled;
    pd, ps grown by the extra width on both sides).  `device` may name a
    stacked load ('X0+X5'): every device of the stack is widened."""
    text = net.text
    for name in device.split("+"):
        d = net.device(name)
        if "w" not in d.params:
            raise NetlistError(f"{net.path}: device {name} has no w=")
        w = float(d.params["w"])
        nw = w * factor
        p = dict(d.params)
        p["w"] = f"{nw:.6g}"
        for k in ("ad", "as"):
            if k in p:
                p[k] = f"{float(p[k]) * factor:.6g}"
        for k in ("pd", "ps"):
            if k in p:
                p[k] = f"{float(p[k]) + 2 * (nw - w):.6g}"
        d2 = Device(d.name, d.d, d.g, d.s, d.b, d.model, p, d.line)
        text = _replace_line(Netlist(net.path, text, net.subckt, net.ports, net.devices), d.line, _card(d2))
    return text


def _components(edges, nodes, skip):
    """Connected components of `nodes` over `edges` (pairs), without node `skip`."""
    adj = {n: set() for n in nodes}
    for a, b in edges:
        if skip in (a, b):
            continue
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    comp = {}
    for n in adj:
        if n in comp:
            continue
        stack, comp[n] = [n], n
        while stack:
            x = stack.pop()
            for y in adj[x]:
                if y not in comp:
                    comp[y] = n
                    stack.append(y)
    return comp


def cut_inner_node(net, rail, vector, ground="VGND"):
    """Split the pull-down path of `rail` (a net that must be pulled low when
    the inputs are `vector`, a dict port -> 0/1): the first inner net (not a
    port) on the conducting nfet path whose removal disconnects `rail` from
    `ground` is cut in two, every device terminal on the rail side being moved
    to a new floating net.  Returns (netlist text, cut net name)."""
    rail = base(net.port(rail)) if net.is_port(rail) else base(rail)
    ground = base(net.port(ground))
    hi = {base(net.port(p)) for p, v in vector.items() if v}
    cond = [d for d in net.devices if d.kind == "n" and d.net("g") in hi]
    edges = [(d.net("d"), d.net("s")) for d in cond]
    nodes = {x for e in edges for x in e}
    if rail not in nodes or ground not in nodes or \
            _components(edges, nodes, None).get(rail) != _components(edges, nodes, None).get(ground):
        raise NetlistError(f"{net.path}: {rail} has no conducting pull-down to {ground} for {vector}")
    inner = sorted(n for n in nodes if not net.is_port(n))
    for n in inner:
        comp = _components(edges, nodes, n)
        if comp.get(rail) == comp.get(ground):
            continue                       # a parallel path remains: not a cut
        # every nfet terminal on n whose other terminal lies on the rail side moves
        lines = net.text.splitlines()
        moved = []
        for d in net.devices:
            if d.kind != "n":
                continue
            for t, o in (("d", "s"), ("s", "d")):
                if d.net(t) == n and comp.get(d.net(o)) == comp.get(rail) and d.net(o) != n:
                    node = getattr(d, t)
                    new = f"ntcut_{node}"
                    tok = lines[d.line].split()
                    idx = 1 if t == "d" else 3
                    if tok[idx] != node:
                        raise NetlistError(f"{net.path}: unexpected card for {d.name}: {lines[d.line]!r}")
                    tok[idx] = new
                    lines[d.line] = " ".join(tok)
                    moved.append(d.name)
        if moved:
            return "\n".join(lines) + "\n", n
    raise NetlistError(f"{net.path}: no single inner net cuts the pull-down of {rail} for {vector}")
