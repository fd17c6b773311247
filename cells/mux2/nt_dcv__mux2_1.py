"""DCVSL 2:1 mux: Y = S ? D1 : D0 = (S & D1) | (S_N & D0), Y_N = ~Y.
Inputs S/S_N (select) and D0/D0_N, D1/D1_N (data), each a distinct pin.

Pull-down trees (8 nfet_01v8, every branch a stack of two) in one diffusion:
   Y | D1_N m1 S | VSS | S m3 D1 | Y_N | D0 m4 S_N | VSS | S_N m2 D0_N | Y
   Y   low when S & D1_N   (Y-D1_N-m1-S-VSS)   or S_N & D0_N (VSS-S_N-m2-D0_N-Y)
   Y_N low when S & D1     (VSS-S-m3-D1-Y_N)   or S_N & D0   (Y_N-D0-m4-S_N-VSS)
The select gates sit next to the VSS contacts: the two S gates share one poly
bar and pad, so do the two S_N gates. Every data input has its own row-1 pad
and pin (no data net is shared between gates), so the only internal met1 is
Y on channel M4 joining the two Y drain columns. Loads: two cross-coupled
pfet_01v8_hvt, each in its own p island beside its drain column, their gates
tied by li1 in the row-2 band to the opposite output column.
Every x is derived from rule-table distances; pins snap to hd tracks.

Issue 14: the ratioed rails are internal nets q (= Y) and q_n (= Y_N); the
static output stage of nesttile.outstage (fingers = the drive) sits right of
the core and drives the pins: Y = inverted q_n, Y_N = inverted q.  Drives 2
and 4 are this drawing with a 2- / 4-finger stage (same core and loads).
"""
from nesttile import library, outstage
from nesttile.geom import Cell, half, SITE, contact_gate, diff_end
from nesttile.rules import R, pload

WN = 420          # nfet width (stack of two)
WP = 420          # pfet_01v8_hvt load width (below 0.42 Magic extracts special_pfet_01v8_hvt);
                  # load gate lengths: rules.pload (issue 5)


def on_track(x):
    """Smallest hd x-track >= x."""
    t0 = R("track", "x0")
    k = -(-(x - t0) // SITE)
    return t0 + k * SITE


def build(name="nt_dcv__mux2_1"):
    short = name.split("__", 1)[1]
    fingers = library.cell(name)["drive"]
    cg = contact_gate()
    hl = half(R("li", "width"))
    li_clear = 2 * hl + R("li", "space")                      # li column to gate li pad
    pad_h = half(R("licon", "size")) + R("licon", "poly_enc")  # row-1 poly pad half width
    hp = half(R("poly", "width"))
    ppad_li = half(R("licon", "size")) + R("li", "licon_enc_dir")   # row-2 li pad half width
    p_clear = hl + R("li", "space") + ppad_li                # li column to pmos pad li
    pad_pitch = 2 * pad_h + R("poly", "space")               # two padded gates

    c0 = R("cell", "diff_margin") + diff_end()                 # Y
    g0 = on_track(c0 + li_clear)                               # D1_N
    g1 = g0 + pad_pitch                                        # S (pad on the bar)
    c2 = g1 + cg                                               # VSS
    g2 = c2 + cg                                               # S
    g3 = on_track(g2 + hp + R("poly", "space") + pad_h)        # D1
    c4 = on_track(g3 + li_clear)                               # Y_N
    g4 = c4 + li_clear                                         # D0
    g5 = on_track(g4 + pad_pitch)                              # S_N
    c6 = g5 + cg                                               # VSS
    g6 = c6 + cg                                               # S_N (pad on the bar)
    g7 = on_track(g6 + pad_pitch)                              # D0_N (on a track: its pin)
    c8 = g7 + li_clear                                         # Y
    right = c8 + diff_end() + R("cell", "diff_margin")
    sites = -(-right // SITE)

    c = Cell(name, sites + outstage.sites(fingers))
    c.frame()
    # ---------------------------------------------------------------- nmos
    c.diff("n", c0 - diff_end(), c8 + diff_end(), WN)
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    for g in (g0, g1, g2, g3, g4, g5, g6, g7):
        c.gate("n", g, WN, to=top1)
    for x in (c2, c6):
        c.dcon("n", x, WN, rail=True)
    # poly bars joining the two S gates and the two S_N gates
    c.rect("poly.drawing", g1 - pad_h, bot1, g2 + hp, top1)
    c.rect("poly.drawing", g5 - hp, bot1, g6 + pad_h, top1)
    pads = {g: c.pad(g, 1) for g in (g0, g1, g3, g4, g6, g7)}
    # ---------------------------------------------------------------- pmos
    lY, lYN = pload(short, "q"), pload(short, "q_n")           # load gate lengths (q = Y rail)
    p1 = c0 + p_clear                     # load on Y, gate Y_N
    v1 = p1 + contact_gate(lY)
    p2 = c4 + p_clear                     # load on Y_N, gate Y
    v2 = p2 + contact_gate(lYN)
    if p_clear < max(contact_gate(lY), contact_gate(lYN)):
        raise ValueError("load gate closer than licon.11 to its drain contact")
    c.diff("p", c0 - diff_end(), v1 + diff_end(), WP)
    c.diff("p", c4 - diff_end(), v2 + diff_end(), WP)
    if (c4 - diff_end()) - (v1 + diff_end()) < R("diff", "space"):
        raise ValueError("pdiff islands closer than difftap.3")
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    for p, l in ((p1, lY), (p2, lYN)):
        c.gate("p", p, WP, to=bot2, l=l)
    for v in (v1, v2):
        c.dcon("p", v, WP, rail=True)
    # gate contacts beside their island (licon.9 + psdm.5a), via a poly run in row 2
    hc = half(R("licon", "size"))
    off1 = v1 + diff_end() + R("licon", "pc_pdiff_space") + hc
    off2 = v2 + diff_end() + R("licon", "pc_pdiff_space") + hc
    c.rect("poly.drawing", p1 - hp, bot2, off1, top2)
    c.rect("poly.drawing", p2 - hp, bot2, off2, top2)
    # the wide part of the Y_N load gate starts just above the row-2 pads: poly.2 in x from pad 1
    if (p2 - half(lYN)) - (off1 + hc + R("licon", "poly_enc_dir")) < R("poly", "space"):
        raise ValueError("Y gate pad closer than poly.2 to the long Y_N load gate")
    pp1 = c.pad(off1, 2)
    pp2 = c.pad(off2, 2)
    # ---------------------------------------------------------------- li1
    e = R("li", "licon_enc_dir")
    nli0 = R("ncon", "y0") - e
    pli1 = R("pcon", "y0") + R("licon", "size") + e
    for x in (c0, c4):
        c.dcon("n", x, WN)
        c.dcon("p", x, WP)
    c.dcon("n", c8, WN)
    t0 = R("track", "x0")
    colY = c.li(min(c0 - hl, t0 - hl), nli0, c0 + hl, pli1)     # widened to reach track 0
    colYN = c.li(c4 - hl, nli0, c4 + hl, pli1)
    c.li(c8 - hl, nli0, c8 + hl, pli1)
    # cross-couple in the row-2 band: P1 gate -> Y_N column, P2 gate -> Y column at c8
    c.li(pp1[0], pp1[1], c4 + hl, pp1[3])
    c.li(pp2[0], pp2[1], c8 + hl, pp2[3])

    def widened(g):
        """Row-1 pad li of gate g widened to cover the nearest track at or right of its left edge."""
        p = pads[g]
        t = on_track(p[0])
        box = (min(p[0], t - hl), p[1], max(p[2], t + hl), p[3])
        c.li(*box)
        return box, t

    # li spacing checks for the widened pads (li.3)
    s_li, ts = widened(g1)
    d0_li, td0 = widened(g4)
    sn_li, tsn = widened(g6)
    for a, b in ((colY.right, pads[g0][0]), (pads[g0][2], s_li[0]), (s_li[2], pads[g3][0]),
                 (pads[g3][2], colYN.left), (colYN.right, d0_li[0]), (d0_li[2], sn_li[0]),
                 (sn_li[2], pads[g7][0]), (pads[g7][2], c8 - hl)):
        if b - a < R("li", "space"):
            raise ValueError(f"li1 spacing {b - a} < li.3 between x {a} and {b}")
    # ---------------------------------------------------------------- met1
    m4 = R("m1ch", "M4")
    msz = R("mcon", "size")
    Y = [c.mcon(x, m4) for x in (c0, c8)]
    Y.append(c.m1_h(m4 + half(msz), c0, c8))
    # output stage right of the core: q (c8 column) on M1 -> Y_N; q_n (c4 column, its
    # cross-couple li in the row-2 band) at the row-2 level -> Y
    st = outstage.draw(c, sites * SITE, "right", out_m="Y_N", out_t="Y", fingers=fingers)
    y2 = R("pc", "row2_y0")
    c.mcon(c8, st["y_m"])
    c.m1_h(st["y_m"] + half(msz), c8, st["g_m"])
    c.mcon(c4, y2)
    c.m1_h(y2 + half(msz), c4, st["g_t"])
    # ---------------------------------------------------------------- pins
    ty = R("track", "y0") + 2 * R("track", "pitch_y")            # y-track 0.85 inside row-1 pads
    c.track_pin("S", s_li, ts, ty)
    c.track_pin("S_N", sn_li, tsn, ty)
    c.track_pin("D1_N", pads[g0], g0, ty)
    c.track_pin("D1", pads[g3], g3, ty)
    c.track_pin("D0", d0_li, td0, ty)
    c.track_pin("D0_N", pads[g7], g7, ty)
    return c
