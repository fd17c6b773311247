"""CML xor2: Y = A ^ B, Y_N = ~(A ^ B), stacked pairs (phase 2).

Gilbert-style: the lower pair B/B_N steers the tail current (two nfet_01v8 fingers on the
bias track) to one of two upper pairs A/A_N, cross-wired onto the outputs; loads are two
pfet_01v8_hvt (W 0.42, L 0.15) with the gate at VGND, one at each cell end.

    [Y_N load] U1: Y_N |A| S1 |A_N| Y   L+T: S1 |B_N| T |BIAS| VGND |BIAS| T |B| S2
               U2: Y |A| S2 |A_N| Y_N   [Y load]
Wiring channels (y from the rule table):
    M0 met1        S1 (U1 -> L+T), T (the two tail drains), S2 (L+T -> U2)
    row-2 poly     A: one bar from the U1 gate (pin pad) to the U2 gate
    li1 at the p-contact height (no pmos there)   A_N: U1 pad -> U2 pad
    M4 met1        Y_N: the left load drain -> U2's Y_N contact
    met2           Y: U1 and U2 Y contacts -> the right load drain (li1 -> mcon -> met1 -> via)
Every other met1 track over the lower pair stays free for the router to reach B and B_N.
"""
from nesttile.geom import Cell, half, track_x, track_y, diff_end, contact_gate, pin_top
from nesttile.rules import R

WN = 420
WP = 420
PIN_Y = 3


def _track_at_least(x):
    t0, s = R("track", "x0"), R("row", "site")
    return t0 + max(0, -(-(x - t0) // s)) * s


def _track_near(x):
    t0, s = R("track", "x0"), R("row", "site")
    return t0 + round((x - t0) / s) * s


def build(name="nt_dcv__cmlxor2_1"):
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    li_clear = 2 * hl + R("li", "space")
    step = R("row", "site") // 2
    if step < contact_gate():
        raise ValueError("half a site is closer than contact-to-gate (licon.11)")
    hc = half(R("licon", "size"))
    pad1 = hc + R("licon", "poly_enc")                           # row-1 poly pad half width (x)
    pad2 = hc + max(R("licon", "poly_enc_dir"), R("li", "licon_enc_dir"))   # row-2 pad half width (x)
    padpitch = 2 * pad1 + R("poly", "space")
    de = diff_end()
    dy = R("pdiff", "y0") - (R("pc", "row2_y0") + R("licon", "size"))
    dxl = int((R("licon", "pc_pdiff_space") ** 2 - dy ** 2) ** 0.5) + 1   # row-2 licon beside pdiff
    gap = 2 * de + R("diff", "space")                            # contact to contact across a diff gap

    xt = R("cell", "poly_margin") + pad2                        # left load tie
    u1 = _track_at_least(xt + hc + dxl + de + 2 * step + li_clear)
    u0 = u1 - li_clear
    pL, vL = u0 - step, u0 - 2 * step
    u2 = u1 + half(padpitch) + R("grid", "mfg") * (half(padpitch) % 2 and 0)
    u2 = max(u1 + step, u1 + half(padpitch))
    u3 = u2 + (u2 - u1)
    # Y (u4) carries a met1 via pad at the li-bar height: keep it met1.2 clear of a router via pad
    # (mcon + met1.5) on the A_N pin track, so the router can reach A_N
    ex_pad = max(hc + R("m1", "mcon_enc_dir"), half(R("via", "size")) + R("via", "m1_enc_dir"))
    router_pad = half(R("mcon", "size")) + R("m1", "mcon_enc_dir")
    u4 = max(u3 + li_clear, _track_near(u3) + router_pad + R("m1", "space") + ex_pad)
    l1 = _track_at_least(u4 + gap + step)
    l0 = l1 - step
    l2, l3, l4, l5, l6, l7, l8 = (l1 + k * step for k in range(1, 8))
    v0 = l8 + gap                                               # U2: Y
    v1, v2 = v0 + step, v0 + 2 * step                           # A (no pad), S2
    v3 = max(v2 + step, v1 + hp + R("poly", "space") + pad1)    # A_N pad
    v4 = v3 + li_clear                                          # Y_N
    yd = v4 + li_clear                                          # right load drain (Y)
    pR, vR = yd + step, yd + 2 * step
    g = R("grid", "mfg")
    xtR = -(-(vR + de + dxl + hc) // g) * g
    sites = -(-(xtR + pad2 + R("cell", "poly_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()
    c.bias_track()
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    e = R("li", "licon_enc_dir")
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e
    py = track_y(PIN_Y)

    # ---------------------------------------------------------------- n strips
    for a, b in ((u0, u4), (l0, l8), (v0, v4)):
        c.diff("n", a - de, b + de, WN)
    for x in (u0, u2, u4, l0, l2, l6, l8, v0, v2, v4):
        c.dcon("n", x, WN)
    c.dcon("n", l4, WN, rail=True)
    # gates: A (u1, v1) up to the row-2 band, the others to their row-1 pads
    for x in (u1, v1):
        c.gate("n", x, WN, to=top2)
    for x in (u3, v3, l1, l3, l5, l7):
        c.gate("n", x, WN, to=top1)
    c.rect("poly.drawing", l3 - hp, bot1, l5 + hp, top1)         # tail bar
    pA, pAN, pAN2 = c.pad(u1, 1), c.pad(u3, 1), c.pad(v3, 1)
    pBN, pB = c.pad(l1, 1), c.pad(l7, 1)
    c.pad(l4, 1)
    c.bias_tap(l4)
    c.rect("poly.drawing", u1 - hp, bot2, v1 + hp, top2)         # A: row-2 bar U1 -> U2
    # ---------------------------------------------------------------- M0: S1, T, S2
    m0 = R("m1ch", "M0")
    ym0 = m0 + half(R("mcon", "size"))
    for x in (u2, l0, l2, l6, l8, v2):
        c.mcon(x, m0)
    c.m1_h(ym0, u2, l0)
    c.m1_h(ym0, l2, l6)
    c.m1_h(ym0, l8, v2)
    # ---------------------------------------------------------------- loads
    c.diff("p", vL - de, u0 + de, WP)
    c.diff("p", yd - de, vR + de, WP)
    for x in (pL, pR):
        c.gate("p", x, WP, to=bot2)
    c.rect("poly.drawing", xt, bot2, pL + hp, top2)
    c.rect("poly.drawing", pR - hp, bot2, xtR, top2)
    for x in (xt, xtR):
        tp = c.pad(x, 2)
        c.li(x - hl, -half(R("rail", "li_width")), x + hl, tp[3])    # tie column to VGND
    for x in (vL, vR):
        c.dcon("p", x, WP, rail=True)
    for x in (u0, yd):
        c.dcon("p", x, WP)
    # ---------------------------------------------------------------- Y_N: M4
    colYN = c.li(u0 - hl, ny0, u0 + hl, py1)
    colYN2 = c.li(v4 - hl, ny0, v4 + hl, py1)
    m4 = R("m1ch", "M4")
    YN = [c.mcon(u0, m4), c.mcon(v4, m4), c.m1_h(m4 + half(R("mcon", "size")), u0, v4)]
    # ---------------------------------------------------------------- A_N: li at the p-contact height
    lb2_0 = R("pcon", "y0") - e
    lb2_1 = lb2_0 + R("li", "width")
    an_stub = c.li(pAN[0], pAN[1], pAN[2], lb2_1)
    c.li(pAN2[0], pAN2[1], pAN2[2], lb2_1)
    c.li(u3 - hl, lb2_0, v3 + hl, lb2_1)
    # ---------------------------------------------------------------- Y: met2
    yv = R("pc", "row1_y0") + R("licon", "size") + e + R("li", "space")     # mcon bottom, li bar band
    stY = [c.li(x - hl, ny0, x + hl, yv + R("mcon", "size")) for x in (u4, v0)]
    c.li(yd - hl, yv, yd + hl, py1)
    Y = []
    m2s = []
    for x in (u4, v0, yd):
        m1p, m2p = c.mcon_via(x, yv)
        Y.append(m1p)
        m2s.append(m2p)
    c.m2_h((m2s[0].bottom + m2s[0].top) // 2, m2s[0].left, m2s[-1].right, (m2s[0].top - m2s[0].bottom) // 2)
    # ---------------------------------------------------------------- pins
    tA, tAN = _track_near(u1), _track_near(u3)
    a_li = c.li(min(pA[0], tA - hl), pA[1], max(pA[2], tA + hl), pin_top())
    an_li = c.li(min(pAN[0], tAN - hl), py - hl, max(pAN[2], tAN + hl), py + hl)
    bn_li = c.li(pBN[0], pBN[1], pBN[2], pin_top())
    b_li = c.li(pB[0], pB[1], pB[2], pin_top())
    tYN, tY = _track_near(u0), _track_near(u4)
    yn_li = c.li(min(u0, tYN) - hl, py - hl, max(u0, tYN) + hl, py + hl)
    y_li = c.li(min(u4, tY) - hl, py - hl, max(u4, tY) + hl, py + hl)
    c.track_pin("A", (a_li.left, a_li.bottom, a_li.right, a_li.top), tA, py)
    c.track_pin("A_N", (an_li.left, an_li.bottom, an_li.right, an_li.top), tAN, py)
    c.track_pin("B_N", (bn_li.left, bn_li.bottom, bn_li.right, bn_li.top), l1, py)
    c.track_pin("B", (b_li.left, b_li.bottom, b_li.right, b_li.top), l7, py)
    c.track_pin("Y_N", (yn_li.left, yn_li.bottom, yn_li.right, yn_li.top), tYN, py)
    c.track_pin("Y", (y_li.left, y_li.bottom, y_li.right, y_li.top), tY, py)
    c.pin("A_N", (an_stub.left, an_stub.bottom, an_stub.right, an_stub.top))
    for b in (colYN, colYN2):
        c.pin("Y_N", (b.left, b.bottom, b.right, b.top))
    for b in stY:
        c.pin("Y", (b.left, b.bottom, b.right, b.top))
    c.m1_pin("Y_N", YN)
    c.m1_pin("Y", Y)
    return c
