"""DCVSL xor2/xnor2: Y = A^B, Y_N = ~(A^B), inputs A/A_N, B/B_N.

Pull-down trees (8 nfet_01v8, every branch a stack of two) in one diffusion:
   Y | B m1 A | VSS | A m3 B_N | Y_N | B m4 A_N | VSS | A_N m2 B_N | Y
The two A gates and the two A_N gates sit either side of a VSS contact and
share one poly bar each. Loads: two cross-coupled pfet_01v8_hvt, each in its
own p diffusion beside its drain column, their gates tied by li1 in the row-2
band to the opposite output column, so the cross-couple needs no metal.
Spanning nets use met1 channels: B on M0, B_N on M1, Y on M4.
Every x below is derived from rule-table distances; pins snap to hd tracks.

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


def build(name="nt_dcv__xor2_1"):
    short = name.split("__", 1)[1]
    fingers = library.cell(name)["drive"]
    cg = contact_gate()
    hl = half(R("li", "width"))
    li_clear = 2 * hl + R("li", "space")                      # li column to gate li pad
    pad_h = half(R("licon", "size")) + R("licon", "poly_enc")  # row-1 poly pad half width
    hp = half(R("poly", "width"))
    ppad_li = half(R("licon", "size")) + R("li", "licon_enc_dir")   # row-2 li pad half width
    p_clear = hl + R("li", "space") + ppad_li                # li column to pmos pad li

    c0 = R("cell", "diff_margin") + diff_end()
    g0 = on_track(c0 + li_clear)                               # B
    g1 = g0 + 2 * pad_h + R("poly", "space")                   # A (pad on the bar)
    c2 = g1 + cg                                               # VSS
    g2 = c2 + cg                                               # A
    g3 = on_track(g2 + hp + R("poly", "space") + pad_h)        # B_N
    c4 = on_track(g3 + li_clear)                               # Y_N
    g4 = c4 + li_clear                                         # B
    g5 = on_track(g4 + 2 * pad_h + R("poly", "space"))         # A_N
    c6 = g5 + cg                                               # VSS
    g6 = c6 + cg                                               # A_N (pad on the bar)
    g7 = g6 + 2 * pad_h + R("poly", "space")                   # B_N
    c8 = g7 + li_clear                                         # Y
    right = c8 + diff_end() + R("cell", "diff_margin")
    sites = -(-right // SITE)

    c = Cell(name, sites + outstage.sites(fingers))
    c.frame()
    ny0 = R("ndiff", "y0")
    # ---------------------------------------------------------------- nmos
    c.diff("n", c0 - diff_end(), c8 + diff_end(), WN)
    top1 = Cell.pad_top(1)
    for g in (g0, g1, g2, g3, g4, g5, g6, g7):
        c.gate("n", g, WN, to=top1)
    for x in (c2, c6):
        c.dcon("n", x, WN, rail=True)
    # poly bars joining the two A gates and the two A_N gates
    bot1 = Cell.pad_bottom(1)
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
    # the gate contacts sit beside their diffusion island (licon.9 + psdm.5a),
    # reached by a poly run in the row-2 band under the island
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
    # output columns: n contact -> p contact (c0, c4) or up to channel M4 (c8)
    for x in (c0, c4):
        c.dcon("n", x, WN)
        c.dcon("p", x, WP)
    c.dcon("n", c8, WN)
    t0 = R("track", "x0")
    colY = c.li(min(c0 - hl, t0 - hl), nli0, c0 + hl, pli1)     # widened to reach track 0
    colYN = c.li(c4 - hl, nli0, c4 + hl, pli1)
    colY8 = c.li(c8 - hl, nli0, c8 + hl, pli1)
    # cross-couple in the row-2 band: P1 gate -> Y_N column, P2 gate -> Y column at c8
    c.li(pp1[0], pp1[1], c4 + hl, pp1[3])
    c.li(pp2[0], pp2[1], c8 + hl, pp2[3])
    # A pin pad widened to cover its track
    ta = on_track(pads[g1][0])
    a_li = (min(pads[g1][0], ta - hl), pads[g1][1], max(pads[g1][2], ta + hl), pads[g1][3])
    c.li(*a_li)
    # ---------------------------------------------------------------- met1
    m0 = R("m1ch", "M0")
    m1 = R("m1ch", "M1")
    m4 = R("m1ch", "M4")
    msz = R("mcon", "size")
    hw = half(R("m1", "width"))
    mp = half(msz) + R("m1", "mcon_enc_dir")                  # half width of an mcon pad along x
    # B on M0: pull the B pad li down over the M0 mcon
    B = []
    for g in (g0, g4):
        c.li(g - hl, m0, g + hl, pads[g][3])
        B.append(c.mcon(g, m0))
    B.append(c.m1_h(m0 + half(msz), g0, g4))
    # B_N: M1 from g3 over B's g4 pad, down to M0 beyond it, M0 to g7
    xj = g4 + mp + R("m1", "space") + hw
    BN = [c.mcon(g3, m1), c.m1_h(m1 + half(msz), g3, xj + hw),
          c.m1_v(xj, m0 + half(msz) - hw, m1 + half(msz) + hw)]
    c.li(g7 - hl, m0, g7 + hl, pads[g7][3])
    BN += [c.mcon(g7, m0), c.m1_h(m0 + half(msz), xj - hw, g7)]
    # Y on M4 between the two Y columns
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
    c.track_pin("A", a_li, ta, ty)
    c.track_pin("B", pads[g0], g0, ty)
    c.track_pin("B_N", pads[g3], g3, ty)
    tn = on_track(pads[g6][0])
    an_li = (min(pads[g6][0], tn - hl), pads[g6][1], max(pads[g6][2], tn + hl), pads[g6][3])
    c.li(*an_li)
    c.track_pin("A_N", an_li, tn, ty)
    c.m1_pin("B", B)
    c.m1_pin("B_N", BN)
    return c

