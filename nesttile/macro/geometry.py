"""Leaf-cell geometry with net identity, and a small local rule checker used
by the tile generator to place via stacks and met2/met3 wiring.

Everything is in nm (1 dbu = 1 nm).  The checker is only a guide for the
search; sign-off is Magic drc(full) + the kit KLayout deck on the result.
"""
import klayout.db as db

from nesttile.build import build
from nesttile.layers import gds
from .rules_macro import R

# kit GDS numbers of the layers above met1 (sky130A.lyp), not in nesttile/layers.py
UPPER_GDS = {
    "via1.drawing": (68, 44),
    "met2.drawing": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2.drawing": (69, 44),
    "met3.drawing": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
}


def layer_gds(name):
    if name in UPPER_GDS:
        return UPPER_GDS[name]
    return gds(name)


class GeometryError(RuntimeError):
    pass


_LEAF_CACHE = {}


def leaf(name):
    """Built leaf cell + per-net regions: dict(cell, W, nets={net: {layer: Region}},
    internal=[{layer: Region}], all={layer: Region})."""
    if name in _LEAF_CACHE:
        return _LEAF_CACHE[name]
    c = build(name)
    L, t = c.layout, c.top

    def reg(n):
        return db.Region(t.begin_shapes_rec(L.layer(*gds(n)))).merged()

    li, mc, m1 = reg("li1.drawing"), reg("mcon.drawing"), reg("met1.drawing")
    used_li, used_m1 = db.Region(), db.Region()
    nets = {}
    for pname, layer, box in c.pins:
        if layer not in ("li1", "met1") or pname in ("VPB", "VNB"):
            continue
        seed = db.Region(box)
        if layer == "met1":                 # a met1 pin shape: seed on met1 only
            nli, nm1 = db.Region(), m1.interacting(seed)
        else:
            nli, nm1 = li.interacting(seed), db.Region()
        while True:
            mcs = mc.interacting(nli) + mc.interacting(nm1)
            m1n = (m1.interacting(mcs) + nm1).merged()
            lin = (li.interacting(mc.interacting(m1n)) + nli).merged()
            if lin.area() == nli.area() and m1n.area() == nm1.area():
                break
            nli, nm1 = lin, m1n
        ent = nets.setdefault(pname, {"li1": db.Region(), "met1": db.Region(), "mcon": db.Region()})
        ent["li1"] = (ent["li1"] + nli).merged()
        ent["met1"] = (ent["met1"] + nm1).merged()
        ent["mcon"] = (ent["mcon"] + mc.interacting(nli)).merged()
        used_li += nli
        used_m1 += nm1
    internal = []
    for p in (m1 - used_m1).merged().each():
        internal.append({"met1": db.Region(p)})
    for p in (li - used_li).merged().each():
        internal.append({"li1": db.Region(p)})
    out = dict(cell=c, W=c.W, nets=nets, internal=internal,
               all={"li1": li, "mcon": mc, "met1": m1})
    _LEAF_CACHE[name] = out
    return out


class Context:
    """Shapes per layer with a net name; rule queries for a new shape."""

    SPACE = {"met1": ("m1", "space"), "met2": ("m2", "space"), "met3": ("m3", "space")}
    WIDTH = {"met1": ("m1", "width"), "met2": ("m2", "width"), "met3": ("m3", "width")}
    CUT_SPACE = {"mcon": ("mcon", "space"), "via1": ("via1", "space"), "via2": ("via2", "space")}

    def __init__(self):
        self.shapes = {}            # layer -> {net: Region}

    def add(self, layer, net, region):
        if isinstance(region, db.Box):
            region = db.Region(region)
        d = self.shapes.setdefault(layer, {})
        d[net] = (d.get(net, db.Region()) + region).merged()

    def region(self, layer, net=None, exclude=None):
        d = self.shapes.get(layer, {})
        r = db.Region()
        for n, reg in d.items():
            if (net is None or n == net) and n != exclude:
                r += reg
        return r.merged()

    def problems(self, layer, net, region):
        """Rule problems of adding `region` (net) on `layer`: list of strings."""
        if isinstance(region, db.Box):
            region = db.Region(region)
        probs = []
        win = region.bbox().enlarged(1000, 1000)
        if layer in self.CUT_SPACE:
            s = R(*self.CUT_SPACE[layer])
            near = self.region(layer) & db.Region(win)
            if not (region.sized(s - 1) & near).is_empty():
                probs.append(f"{layer} spacing < {s}")
            return probs
        s = R(*self.SPACE[layer])
        other = self.region(layer, exclude=net) & db.Region(win)
        if not (region.sized(s - 1) & other).is_empty():
            probs.append(f"{layer} spacing to other nets < {s}")
        same = (self.region(layer, net) & db.Region(win)) + region
        same.merge()
        near = db.Region(region.bbox().enlarged(s, s))
        for ep in same.space_check(s).each():
            if near.interacting(db.Region(ep.bbox().enlarged(1, 1))).count():
                probs.append(f"{layer} notch/space < {s} within net {net}")
                break
        w = R(*self.WIDTH[layer])
        for ep in same.width_check(w).each():
            if near.interacting(db.Region(ep.bbox().enlarged(1, 1))).count():
                probs.append(f"{layer} width < {w} in net {net}")
                break
        return probs
