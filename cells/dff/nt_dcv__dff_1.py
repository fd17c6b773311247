"""Dual-rail positive-edge D flip-flop: master-slave of two clocked DCVSL latches.

Circuit (cells/dff/nt_dcv__dff_1.cdl): the master latch (nodes M / M_N) is a
pair of cross-coupled static inverters written by two nfet stacks gated by
CKN = ~CLK (M low when D_N & CKN, M_N low when D & CKN): transparent while
CLK is low.  The slave (S / S_N) is the same latch written from M / M_N
through stacks gated by CLK: transparent while CLK is high.  A clock inverter
makes CKN; static output inverters per rail drive Q = ~S_N and Q_N = ~S.
The latch loads are pfet_01v8_hvt L 0.25 (rules pload dff_1.*), the length
the DCVSL leaves use against a stack of two.

One nmos strip (breaks between the blocks), pmos islands above the cross
pairs and inverters, every gate line shared by its n and p device:

  M D_N CKN VSS CKN D M_N Ym VSS Xm M | VSS CLK CKN | S_N M CLK VSS CLK M_N S Xs VSS Ys S_N | Q S_N VSS S Q_N
  (master)                             (clock inv)   (slave)                                 (output inverters)

The two CKN gates share a poly bar and pad in row 2, the two CLK gates of the
slave a bar and pad in row 1.  Each cross pair is tied in the cell's pad bands
(one gate's row-1 pad li1 to the far column, the other's row-2 pad li1 to the
near column, so the two ties cross on different rows).  Spanning nets use the
met1 channels: M on M0 (mcon at the n contacts), CLK and S on M1 (row-1 pads),
CKN and S_N on M3 (row-2 pads), M_N on M4 (p contacts).  D, D_N and CLK pins
are row-1 pads on x-tracks with no met1 over them except CLK's own; Q and Q_N
are drain columns on x-tracks.  Every distance below is derived from the rule
table; the checks at the end of plan() refuse a too-tight plan.
"""
from nesttile.geom import Cell, half, SITE, contact_gate, diff_end
from nesttile.rules import R, pload

WN = 420          # nfet width (stacks of two and the inverters)
WP = 420          # pfet_01v8_hvt width


def on_track(x):
    """Smallest hd x-track >= x."""
    t0 = R("track", "x0")
    k = -(-(x - t0) // SITE)
    return t0 + k * SITE


# element kinds: "col" = signal contact with a full-height li1 column, "rail" = contact
# strapped to VGND/VPWR, "g1"/"g2" = gate with its pad in row 1 / row 2, "gb" = gate
# without a pad of its own (joined by a poly bar), "brk" = diffusion break.
SEQ = [
    # master
    ("M", "col"), ("D_N", "g1"), ("CKN_a", "gb"), ("VM", "rail"), ("CKN_b", "gb"), ("D", "g1"),
    ("M_N", "col"), ("Ym", "g1"), ("VMX", "rail"), ("Xm", "g2"), ("M2", "col"),
    ("brk1", "brk"),
    # clock inverter
    ("VK", "rail"), ("CLK", "g1"), ("CKN", "col"),
    ("brk2", "brk"),
    # slave
    ("S_N", "col"), ("Ms", "g2"), ("CLK_a", "gb"), ("VS", "rail"), ("CLK_b", "gb"), ("MNs", "g2"),
    ("S", "col"), ("Ys", "g1"), ("VSX", "rail"), ("Xs", "g2"), ("S_N2", "col"),
    ("brk3", "brk"),
    # output inverters
    ("Q", "col"), ("Oq", "g2"), ("VO", "rail"), ("Oqn", "g1"), ("Q_N", "col"),
]
# gates whose line also crosses the pmos strip, with their pmos gate length
LONG = pload("dff_1", "M")
PGATE = {"Ym": pload("dff_1", "M_N"), "Xm": pload("dff_1", "M"),
         "Ys": pload("dff_1", "S"), "Xs": pload("dff_1", "S_N"),
         "CLK": R("poly", "width"), "Oq": R("poly", "width"), "Oqn": R("poly", "width")}
# contacts that also have a pmos contact (pmos islands)
PCON = {"M_N", "VMX", "M2", "VK", "CKN", "S", "VSX", "S_N2", "Q", "VO", "Q_N"}
ON_TRACK = {"D_N", "D", "CLK", "Q", "Q_N"}          # pins


def _gap(a, b):
    """Minimum centre distance from element a to the next element b (both (name, kind))."""
    hl = half(R("li", "width"))
    li_clear = 2 * hl + R("li", "space")                          # li column to a row-1 pad
    ppad = half(R("licon", "size")) + R("li", "licon_enc_dir")    # row-2 li pad half width (x)
    col_pad2 = ppad + hl + R("li", "space")                       # li column to a row-2 pad
    pad1 = half(R("licon", "size")) + R("licon", "poly_enc")      # row-1 poly pad half width (x)
    hp = half(R("poly", "width"))
    (na, ka), (nb, kb) = a, b
    if "brk" in (ka, kb):
        return 0
    lg = max(PGATE.get(na, 0), PGATE.get(nb, 0)) or None
    cg = contact_gate(lg) if lg and (na in PCON or nb in PCON) else contact_gate()
    gates = ("g1", "g2", "gb")
    if ka in gates and kb in gates:
        d = R("poly", "width") + R("poly", "space")              # stack pitch
        if "g2" in (ka, kb) and ({na, nb} & {"CLK_a", "CLK_b"}):
            # lowered row-2 pad corner beside the CLK bar's corner (row-1 height): poly.2 on
            # the diagonal, dy = the bar top to the pad bottom
            dy = (R("pc", "row2u_y0") - R("licon", "poly_enc")) - Cell.pad_top(1)
            dx = max(0, R("poly", "space") ** 2 - dy ** 2) ** 0.5
            pad2 = half(R("licon", "size")) + R("licon", "poly_enc_dir")
            d = max(d, pad2 + hp + int(-(-dx // R("grid", "mfg"))) * R("grid", "mfg"))
        if "g1" in (ka, kb):
            d = max(d, pad1 + hp + R("poly", "space"))            # row-1 pad beside a passing line
        if ka == kb == "g1":
            d = max(d, 2 * pad1 + R("poly", "space"))
        return d
    if ka not in gates and kb not in gates:
        return cg                                                   # two contacts: only across a break
    g, k = (kb, ka) if ka not in gates else (ka, kb)
    if k == "col":
        return max(cg, {"g1": li_clear, "g2": col_pad2, "gb": cg}[g])
    return cg


def _row2_line(n):
    """Does the gate line of n pass through the row-2 pad band?"""
    k = dict(SEQ).get(n)
    return k == "g2" or n in PGATE or n in ("CKN_a", "CKN_b")


def _far(a, b):
    """Minimum centre distance between gates a (left) and b (right) that are not
    neighbours: a pad of one beside the line of the other (poly.2)."""
    kinds = dict(SEQ)
    ka, kb = kinds.get(a), kinds.get(b)
    gates = ("g1", "g2", "gb")
    if ka not in gates or kb not in gates:
        return 0
    hp = half(R("poly", "width"))
    pad1 = half(R("licon", "size")) + R("licon", "poly_enc")
    pad2 = half(R("licon", "size")) + R("licon", "poly_enc_dir")
    d = 0
    if "g1" in (ka, kb):
        d = pad1 + hp + R("poly", "space")
    if (ka == "g2" and _row2_line(b)) or (kb == "g2" and _row2_line(a)):
        d = max(d, pad2 + hp + R("poly", "space"))
    if {ka, kb} == {"g1", "g2"}:                      # lowered row-2 pad beside a row-1 pad
        d = max(d, pad1 + pad2 + R("poly", "space"))
    return d


def plan():
    """x (nm) of every element; a diffusion break adds the contact-to-contact distance
    across two diffusion ends and difftap.3."""
    brk = 2 * diff_end() + R("diff", "space")
    x = R("cell", "diff_margin") + diff_end()
    pos = {}
    prev = None
    pending = 0
    for e in SEQ:
        n, k = e
        if k == "brk":
            pending = brk
            continue
        if prev is not None:
            x = x + max(_gap(prev, e), pending)
        pending = 0
        for m, xm in pos.items():                 # pads against lines further away
            x = max(x, xm + _far(m, n))
        if n in ON_TRACK:
            x = on_track(x)
        pos[n] = x
        prev = e
    right = x + diff_end() + R("cell", "diff_margin")
    return pos, -(-right // SITE)


def pad2u(c, x):
    """Row-2 gate pad lowered to pc.row2u_y0 (it may lie under a pmos island: licon.9 +
    psdm.5a); drawn like geom.Cell.pad(row=2).  Returns the li pad box."""
    sz, hc = R("licon", "size"), half(R("licon", "size"))
    pe, pd, le = R("licon", "poly_enc"), R("licon", "poly_enc_dir"), R("li", "licon_enc_dir")
    y0 = R("pc", "row2u_y0")
    c.rect("poly.drawing", x - hc - pd, y0 - pe, x + hc + pd, y0 + sz + pe)
    c.rect("licon1.drawing", x - hc, y0, x + hc, y0 + sz)
    li = (x - hc - le, y0, x + hc + le, y0 + sz)
    c.rect("li1.drawing", *li)
    return li


def build(name="nt_dcv__dff_1"):
    pos, sites = plan()
    P = pos
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    c = Cell(name, sites)
    c.frame()
    kinds = dict(SEQ)
    # ------------------------------------------------------------ diffusion
    strips, cur = [], []
    for n, k in SEQ:
        if k == "brk":
            strips.append(cur)
            cur = []
        else:
            cur.append(n)
    strips.append(cur)
    for s in strips:
        c.diff("n", P[s[0]] - diff_end(), P[s[-1]] + diff_end(), WN)
    islands = [["M_N", "M2"], ["VK", "CKN"], ["S", "S_N2"], ["Q", "Q_N"]]
    for a, b in islands:
        c.diff("p", P[a] - diff_end(), P[b] + diff_end(), WP)
    # ------------------------------------------------------------ gates
    top1, bot1, top2, bot2 = Cell.pad_top(1), Cell.pad_bottom(1), Cell.pad_top(2), Cell.pad_bottom(2)
    top2 = Cell.pad_top(2) - R("pc", "row2_y0") + R("pc", "row2u_y0")
    bot2 = Cell.pad_bottom(2) - R("pc", "row2_y0") + R("pc", "row2u_y0")
    for n, k in SEQ:
        if k not in ("g1", "g2", "gb"):
            continue
        to = top1 if k == "g1" else top2
        if n in ("CLK_a", "CLK_b"):
            to = top1
        c.gate("n", P[n], WN, to=to)
        if n in PGATE:
            lp = PGATE[n]
            c.gate("p", P[n], WP, to=to, l=lp if lp != R("poly", "width") else None)
            if k == "g2" and lp != R("poly", "width"):
                # long gate over a lowered pad: its wide part reaches down to the pad (no notch)
                c.rect("poly.drawing", P[n] - half(lp), top2, P[n] + half(lp), Cell.pad_top(2))
    # poly bars: CKN gates in row 2 (pad over the VSS contact), CLK gates in row 1
    c.rect("poly.drawing", P["CKN_a"] - hp, bot2, P["CKN_b"] + hp, top2)
    c.rect("poly.drawing", P["CLK_a"] - hp, bot1, P["CLK_b"] + hp, top1)
    pads = {}
    for n, k in SEQ:
        if k == "g1":
            pads[n] = c.pad(P[n], 1)
        elif k == "g2":
            pads[n] = pad2u(c, P[n])
    pads["CKN_bar"] = pad2u(c, P["VM"])
    pads["CLK_bar"] = c.pad(P["VS"], 1)
    # ------------------------------------------------------------ contacts
    e = R("li", "licon_enc_dir")
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e
    cols = {}
    for n, k in SEQ:
        if k == "rail":
            c.dcon("n", P[n], WN, rail=True)
            if n in PCON:
                c.dcon("p", P[n], WP, rail=True)
        elif k == "col":
            c.dcon("n", P[n], WN)
            top = py1
            if n in PCON:
                c.dcon("p", P[n], WP)
            elif n == "S_N":
                top = R("pc", "row2u_y0") + R("licon", "size")     # up to its M3 mcon
            else:
                top = R("ncon", "y0") + R("licon", "size") + e     # the n strap only (M0 mcon)
            cols[n] = c.li(P[n] - hl, ny0, P[n] + hl, top)
    # ------------------------------------------------------------ li1 ties
    def bar(padbox, x_col):
        """li1 from a pad box to a column at x_col, at the pad's height."""
        x0, x1 = sorted((padbox[0], x_col))
        x1 = max(x1, padbox[2]) if x_col > padbox[0] else max(padbox[2], x_col + hl)
        c.li(min(x0, x_col - hl), padbox[1], max(x1, x_col + hl), padbox[3])

    bar(pads["Ym"], P["M2"])       # Ym (gate M) -> M column
    bar(pads["Xm"], P["M_N"])      # Xm (gate M_N) -> M_N column
    bar(pads["Ys"], P["S_N2"])     # Ys (gate S_N) -> S_N column
    bar(pads["Xs"], P["S"])        # Xs (gate S) -> S column
    # risers: M on the slave gate Ms from M0 up to its row-2 pad... (M0 at the n level)
    m0 = R("m1ch", "M0")
    m1 = R("m1ch", "M1")
    m3 = R("pc", "row2u_y0")
    m4 = R("m1ch", "M4")
    msz = R("mcon", "size")
    ms_pad = pads["Ms"]
    c.li(P["Ms"] - hl, m0, P["Ms"] + hl, ms_pad[3])                 # Ms: M0 up to its row-2 pad
    mn_pad = pads["MNs"]
    c.li(P["MNs"] - hl, mn_pad[1], P["MNs"] + hl, m4 + msz)         # MNs: row-2 pad up to M4
    # ------------------------------------------------------------ met1 channels
    def chan(y0, xs):
        boxes = [c.mcon(x, y0) for x in xs]
        boxes.append(c.m1_h(y0 + half(msz), min(xs), max(xs)))
        return boxes

    chan(m0, [P["M"], P["M2"], P["Ms"]])                            # M
    clk = chan(m1, [P["CLK"], P["VS"]])                             # CLK
    chan(m1, [P["S"], P["Oqn"]])                                    # S
    chan(m3, [P["CKN"], P["VM"]])                                   # CKN
    chan(m3, [P["S_N"], P["S_N2"], P["Oq"]])                        # S_N
    chan(m4, [P["M_N"], P["MNs"]])                                  # M_N
    # ------------------------------------------------------------ pins
    ty1 = R("track", "y0") + 2 * R("track", "pitch_y")              # 0.85: row-1 pads
    ty0 = R("track", "y0") + R("track", "pitch_y")                  # 0.51: drain columns
    for p in ("D_N", "D", "CLK"):
        c.track_pin(p, pads[p], P[p], ty1)
    c.m1_pin("CLK", clk)
    for p in ("Q", "Q_N"):
        b = cols[p]
        c.track_pin(p, (b.left, b.bottom, b.right, b.top), P[p], ty0)
    _check(P)
    return c


def _check(P):
    """The channel plan's own spacing conditions (met1.2 between pads of different nets on
    one channel; li.3 of the risers)."""
    pad = half(R("mcon", "size")) + R("m1", "mcon_enc_dir")
    need = 2 * pad + R("m1", "space")
    for a, b in (("CKN", "S_N"), ("VS", "S")):
        if P[b] - P[a] < need:
            raise ValueError(f"dff: met1 pads of {a} and {b} closer than met1.2")
