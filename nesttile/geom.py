"""Drawing primitives on klayout.db. All coordinates in nm; every number from rules.R.

A Cell holds one layout cell. Primitives: rect, frame (outline, areaid, rails,
wells, implant bands), strips of transistors (diffusion + gates + contacts),
gate pads (poly licon), mcon with met1 pad, wires, pins. No PCells.
"""
import klayout.db as db

from .rules import R
from .layers import gds

H = R("row", "height")
SITE = R("row", "site")


def half(v):
    return v // 2


def snap(v):
    """Down to the manufacturing grid (x.1b)."""
    g = R("grid", "mfg")
    return (int(v) // g) * g


class Cell:
    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.W = sites * SITE
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = []          # (name, layer, box)
        self._li = {}

    # ------------------------------------------------------------ basics
    def L(self, name):
        ln, dt = gds(name)
        return self.layout.layer(ln, dt)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        box = db.Box(int(x0), int(y0), int(x1), int(y1))
        self.top.shapes(self.L(layer)).insert(box)
        return box

    def text(self, layer, s, x, y):
        self.top.shapes(self.L(layer)).insert(db.Text(s, db.Trans(int(x), int(y))))

    # ------------------------------------------------------------ template
    def frame(self, devices=True, pmos=True, npc=True):
        W = self.W
        self.rect("outline", 0, 0, W, H)
        self.rect("areaid.sc", 0, 0, W, H)
        hw, lw = half(R("rail", "m1_width")), half(R("rail", "li_width"))
        for y, net in ((0, "VGND"), (H, "VPWR")):
            self.rect("met1.drawing", 0, y - hw, W, y + hw)
            self.rect("li1.drawing", 0, y - lw, W, y + lw)
            m = half(R("mcon", "size"))
            x = R("track", "x0")
            while x < W:
                self.rect("mcon.drawing", x - m, y - m, x + m, y + m)
                x += R("rail", "mcon_pitch")
            # rail pin on met1 (whole rail), label on met1.label
            pin = self.rect("met1.pin", 0, y - hw, W, y + hw)
            self.text("met1.label", net, R("track", "x0"), y)
            self.pins.append((net, "met1", pin))
        # wells
        nw0 = R("nwell", "y0")
        ext = R("nwell", "top_ext")
        self.rect("nwell.drawing", -ext, nw0, W + ext, H + ext)
        self.rect("nwell.pin", 0, nw0, W, H)
        self.text("nwell.label", "VPB", R("track", "x0"), (nw0 + H) // 2)
        self.rect("pwell.pin", 0, 0, W, R("nsdm", "y1"))
        self.text("pwell.label", "VNB", R("track", "x0"), R("nsdm", "y1") // 2)
        if devices:
            self.rect("nsdm.drawing", 0, R("nsdm", "y0"), W, R("nsdm", "y1"))
            if pmos:
                self.rect("psdm.drawing", 0, R("psdm", "y0"), W, R("psdm", "y1"))
                self.rect("hvtp.drawing", 0, R("hvtp", "y0"), W, H + R("nwell", "top_ext"))
            if npc:
                self.rect("npc.drawing", 0, R("npc", "y0"), W, R("npc", "y1"))

    # ------------------------------------------------------------ devices
    def diff(self, kind, x0, x1, w):
        """Diffusion of a strip from x0 to x1 (nm), width w; kind 'n' or 'p'."""
        if kind == "n":
            y0 = R("ndiff", "y0")
            if w > R("ndiff", "wmax"):
                raise ValueError(f"{self.name}: nmos width {w} > ndiff.wmax")
        else:
            y0 = R("pdiff", "y0")
            if w > R("pdiff", "wmax"):
                raise ValueError(f"{self.name}: pmos width {w} > pdiff.wmax")
        self.rect("diff.drawing", x0, y0, x1, y0 + w)
        return y0, y0 + w

    def gate(self, kind, x, w, to=None, l=None):
        """Vertical poly gate at x over the strip of width w; extends to y `to`
        (a pad edge) or just the endcap.

        l: pmos gate length (nm), default poly.1a. A longer pmos gate is drawn
        l wide only over the pdiff band plus its poly.8 endcap on both sides
        (below: down to the row-2 pad top), and necks to poly.1a for its run
        down to `to` (the gate pad)."""
        hp = half(R("poly", "width"))
        ec = R("poly", "endcap")
        if l is not None and l != R("poly", "width"):
            check_pmos_length(l)
            if kind != "p":
                raise ValueError(f"{self.name}: gate length {l} only drawn for pmos")
        if kind == "n":
            y0, y1 = R("ndiff", "y0") - ec, R("ndiff", "y0") + w + ec
            if to is not None:
                y1 = max(y1, to)
        else:
            y0, y1 = R("pdiff", "y0") - ec, R("pdiff", "y0") + w + ec
            if l is not None and l != R("poly", "width"):
                # the wide part reaches down to the row-2 pad top (10 nm below the
                # endcap), so a row-2 poly run under it leaves no poly.2 notch
                y0 = min(y0, Cell.pad_top(2))
                hg = half(l)
                self.rect("poly.drawing", x - hg, y0, x + hg, y1)
                if to is not None and to < y0:
                    self.rect("poly.drawing", x - hp, to, x + hp, y0)   # neck, poly.1a
                return
            if to is not None:
                y0 = min(y0, to)
        self.rect("poly.drawing", x - hp, y0, x + hp, y1)

    def gate_stack(self, xs, w, to=None, l=None, neck=None):
        """Series-stacked pmos load: gates at xs (left to right, centre
        distance >= stack_pitch(l)) over ONE pdiff with no contact between
        them, all on one gate net.  Each finger is drawn like a long gate
        (l wide over the pdiff band plus its poly.8 endcaps, and down to the
        row-2 pad top); the fingers are joined by a poly bar poly.1a tall
        just under that (top at Cell.pad_top(2)), so the gaps between them
        are notches of the stack pitch less l (>= poly.2, never over
        diffusion).  `to`: y of the gate pad edge, reached by one poly.1a
        neck at x `neck` (default: the middle of the stack)."""
        l = R("poly", "width") if l is None else l
        check_pmos_length(l)
        if len(xs) < 2:
            raise ValueError(f"{self.name}: a gate stack needs two gates or more")
        gap = min(b - a for a, b in zip(xs, xs[1:]))
        if gap < stack_pitch(l):
            raise ValueError(f"{self.name}: stacked gates {gap} apart < L + poly.2 = {stack_pitch(l)}")
        hg, hp = half(l), half(R("poly", "width"))
        y1 = R("pdiff", "y0") + w + R("poly", "endcap")
        ytop = Cell.pad_top(2)
        if ytop > R("pdiff", "y0") - R("poly", "endcap"):
            raise ValueError(f"{self.name}: gate-stack bar would reach the pdiff endcap")
        for x in xs:
            self.rect("poly.drawing", x - hg, ytop, x + hg, y1)
        ybar = ytop - R("poly", "width")
        self.rect("poly.drawing", xs[0] - hg, ybar, xs[-1] + hg, ytop)
        nx = (xs[0] + xs[-1]) // 2 if neck is None else neck
        if not xs[0] - hg + hp <= nx <= xs[-1] + hg - hp:
            raise ValueError(f"{self.name}: stack neck at {nx} not under the bar")
        if to is not None and to < ybar:
            self.rect("poly.drawing", nx - hp, to, nx + hp, ybar)
        return (xs[0] - hg, ybar, xs[-1] + hg, y1)

    def cmos_gate(self, x, wn, wp):
        """One poly.1a gate line at x from the nmos endcap to the pmos endcap
        (the gate of a static CMOS pair: inverters, output stages)."""
        hp = half(R("poly", "width"))
        return self.rect("poly.drawing", x - hp, R("ndiff", "y0") - R("poly", "endcap"),
                         x + hp, R("pdiff", "y0") + wp + R("poly", "endcap"))

    def drain_column(self, xd, xcol):
        """Output column of a static CMOS pair: li1 straps from the n and p drain
        contacts at xd (contact bands) to a li1 column at xcol, which runs from
        the n strap bottom to the p strap top.  Returns the column box."""
        hl, e = half(R("li", "width")), R("li", "licon_enc_dir")
        ny0, ny1 = R("ncon", "y0") - e, R("ncon", "y0") + R("licon", "size") + e
        py0, py1 = R("pcon", "y0") - e, R("pcon", "y0") + R("licon", "size") + e
        a, b = min(xd, xcol), max(xd, xcol)
        self.li(a - hl, ny0, b + hl, ny1)
        self.li(a - hl, py0, b + hl, py1)
        return self.li(xcol - hl, ny0, xcol + hl, py1)

    def dcon(self, kind, x, w, rail=False):
        """Diffusion contact at x with its li strap; rail=True ties it to the rail."""
        c, e = R("licon", "size"), R("li", "licon_enc_dir")
        hc = half(c)
        y0 = R("ncon", "y0") if kind == "n" else R("pcon", "y0")
        self.rect("licon1.drawing", x - hc, y0, x + hc, y0 + c)
        ly0, ly1 = y0 - e, y0 + c + e
        if rail:
            if kind == "n":
                ly0 = -half(R("rail", "li_width"))
            else:
                ly1 = H + half(R("rail", "li_width"))
        self.rect("li1.drawing", x - hc, ly0, x + hc, ly1)
        return (x - hc, ly0, x + hc, ly1)

    def pad(self, x, row, li_ext=None):
        """Poly contact (licon on poly) at gate x. row 1: nmos gates (li pad
        vertical, licon.8a/li.5 in y); row 2: pmos gates (li pad horizontal).
        Returns the li pad box. li_ext = (y0, y1) extends the li pad."""
        c, hc = R("licon", "size"), half(R("licon", "size"))
        pe, pd = R("licon", "poly_enc"), R("licon", "poly_enc_dir")
        le = R("li", "licon_enc_dir")
        if row == 1:
            y0 = R("pc", "row1_y0")
            self.rect("poly.drawing", x - hc - pe, y0 - pd, x + hc + pe, y0 + c + pd)
            li = [x - hc, y0 - le, x + hc, y0 + c + le]
        else:
            y0 = R("pc", "row2_y0")
            self.rect("poly.drawing", x - hc - pd, y0 - pe, x + hc + pd, y0 + c + pe)
            li = [x - hc - le, y0, x + hc + le, y0 + c]
        self.rect("licon1.drawing", x - hc, y0, x + hc, y0 + c)
        if li_ext:
            li[1] = min(li[1], li_ext[0])
            li[3] = max(li[3], li_ext[1])
        self.rect("li1.drawing", *li)
        return tuple(li)

    @staticmethod
    def pad_top(row):
        if row == 1:
            return R("pc", "row1_y0") + R("licon", "size") + R("licon", "poly_enc_dir")
        return R("pc", "row2_y0") + R("licon", "size") + R("licon", "poly_enc")

    @staticmethod
    def pad_bottom(row):
        if row == 1:
            return R("pc", "row1_y0") - R("licon", "poly_enc_dir")
        return R("pc", "row2_y0") - R("licon", "poly_enc")

    # ------------------------------------------------------------ metal
    def mcon(self, x, y0, horizontal=True):
        """mcon with bottom edge y0 centred on x, and its met1 pad
        (met1.5 extension along x if horizontal else along y)."""
        c, hc = R("mcon", "size"), half(R("mcon", "size"))
        e, ed = R("m1", "mcon_enc"), R("m1", "mcon_enc_dir")
        self.rect("mcon.drawing", x - hc, y0, x + hc, y0 + c)
        if horizontal:
            return self.rect("met1.drawing", x - hc - ed, y0 - e, x + hc + ed, y0 + c + e)
        return self.rect("met1.drawing", x - hc - e, y0 - ed, x + hc + e, y0 + c + ed)

    def m1_pin(self, net, boxes):
        """Internal met1 of a signal net, published as part of its pin so the
        router may land on it (otherwise it would be an obstruction over the
        net's own li1 pin)."""
        for b in boxes:
            self.pin(net, (b.left, b.bottom, b.right, b.top), layer="met1")

    def m1(self, x0, y0, x1, y1):
        return self.rect("met1.drawing", x0, y0, x1, y1)

    def m1_h(self, y, x0, x1):
        hw = half(R("m1", "width"))
        return self.rect("met1.drawing", x0, y - hw, x1, y + hw)

    def m1_v(self, x, y0, y1):
        hw = half(R("m1", "width"))
        return self.rect("met1.drawing", x - hw, y0, x + hw, y1)

    def li(self, x0, y0, x1, y1):
        return self.rect("li1.drawing", x0, y0, x1, y1)

    # ------------------------------------------------------------ pins
    def pin(self, name, box, layer="li1", label=True):
        """Pin shape (drawing must already be there) with its label at the
        centre of the box."""
        b = self.rect(f"{layer}.pin", *box)
        if label:
            self.text(f"{layer}.label", name, (b.left + b.right) // 2, (b.bottom + b.top) // 2)
        self.pins.append((name, layer, b))
        return b

    def track_pin(self, name, box, tx, ty):
        """Pin = a 0.17 um li1 square centred on the hd track point (tx, ty);
        it must lie inside the li shape `box` already drawn."""
        h = half(R("li", "width"))
        sq = (tx - h, ty - h, tx + h, ty + h)
        if not (box[0] <= sq[0] and box[1] <= sq[1] and box[2] >= sq[2] and box[3] >= sq[3]):
            raise ValueError(f"{self.name}: pin {name} track point ({tx},{ty}) not inside its li shape {box}")
        return self.pin(name, box)

    def write(self, path):
        self.layout.write(path)
        return path


def track_x(k):
    return R("track", "x0") + k * SITE


def track_y(k):
    return R("track", "y0") + k * R("track", "pitch_y")


def contact_gate(l=None):
    """Centre distance diffusion-contact to gate (licon.1/2 + licon.11 + L/2);
    L = poly.1a unless a (pmos) gate length l is given."""
    if l is None:
        l = R("poly", "width")
    else:
        check_pmos_length(l)
    return half(R("licon", "size")) + R("licon", "gate_space") + half(l)


def stack_pitch(l=None):
    """Gate centre distance of series gates with no contact between them:
    L + poly.2 (L = poly.1a unless given)."""
    if l is None:
        l = R("poly", "width")
    return l + R("poly", "space")


def check_pmos_length(l):
    """A drawable pmos gate length: >= poly.1a, l/2 on the manufacturing grid."""
    if l < R("poly", "width"):
        raise ValueError(f"pmos gate length {l} < poly.1a")
    if half(l) % R("grid", "mfg") or l % 2:
        raise ValueError(f"pmos gate length {l}: l/2 off the {R('grid', 'mfg')} nm grid")


def diff_end():
    """Diffusion beyond the centre of an end contact (licon.1/2 + licon.5c)."""
    return half(R("licon", "size")) + R("licon", "diff_enc_dir")
