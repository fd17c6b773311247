"""CML buffer: Y = A, Y_N = A_N as a reduced-swing differential pair (phase 2).

One n diffusion strip, every gate on an hd x-track:
    Y_N | A | T | BIAS | VGND | BIAS | T | A_N | Y
the two tail fingers (nfet_01v8, gate BIAS) share the VGND contact and one poly bar whose
pad sits above it and reaches the bias track (met1, rules bias.*) by one mcon; the two T
contacts are joined on the met1 channel M0.  Loads: two pfet_01v8_hvt W 0.42 L 0.15 with the
gate at VGND (resistive, triode on the low side), one p island each above its drain column:
    Y_N | gate | VPWR      VPWR | gate | Y
their gates are joined by a poly bar in the row-2 band and tied to VGND by a li1 column at
the left cell edge.  Outputs are the straight li1 drain columns; pins on y-track 3 (1.19).
"""
from nesttile.geom import Cell, half, track_x, track_y, diff_end, contact_gate, pin_top
from nesttile.rules import R

WN = 420          # pair and tail nfet_01v8 width (tail: 2 fingers)
WP = 420          # pfet_01v8_hvt load width, L = poly.1a
PIN_Y = 3         # hd y-track of the li1 pins (1.19: above the bias track)


def build(name="nt_dcv__cmlbuf_1"):
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    li_clear = 2 * hl + R("li", "space")                       # li column to a gate li pad
    pad2_li = half(R("licon", "size")) + R("li", "licon_enc_dir")   # row-2 li pad half width in x
    pad2_poly = half(R("licon", "size")) + R("licon", "poly_enc_dir")
    cg = contact_gate()
    step = R("row", "site") // 2                               # gate/contact pitch: gates on tracks
    if step < cg:
        raise ValueError("half a site is closer than contact-to-gate (licon.11)")

    xt = R("cell", "poly_margin") + max(pad2_poly, pad2_li)    # VGND tie of the load gates
    gA = track_x(2)
    c0 = gA - li_clear                                          # Y_N
    c1, gB1, c2, gB2, c3 = (gA + k * step for k in (1, 2, 3, 4, 5))
    gAN = gA + 6 * step
    c4 = gAN + li_clear                                         # Y
    p1, v1 = c0 + cg, c0 + 2 * cg                               # Y_N load gate, VPWR
    v2, p2 = c4 - 2 * cg, c4 - cg                               # VPWR, Y load gate
    tyn, ty = track_x(1), track_x(6)                            # output pin x-tracks
    sites = -(-(ty + hl + R("cell", "li_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()
    c.bias_track()
    if tyn - hl - (xt + pad2_li) < R("li", "space"):
        raise ValueError("Y_N pin too close to the load-gate tie pad (li.3)")
    if (v2 - diff_end()) - (v1 + diff_end()) < R("diff", "space"):
        raise ValueError("load islands closer than difftap.3")
    if c4 + diff_end() + R("cell", "diff_margin") > c.W:
        raise ValueError("diffusion too close to the right cell edge")

    # ---------------------------------------------------------------- nmos
    c.diff("n", c0 - diff_end(), c4 + diff_end(), WN)
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    for g in (gA, gB1, gB2, gAN):
        c.gate("n", g, WN, to=top1)
    c.rect("poly.drawing", gB1 - hp, bot1, gB2 + hp, top1)     # tail bar
    if (gB1 - hp) - (gA + half(R("licon", "size")) + R("licon", "poly_enc")) < R("poly", "space"):
        raise ValueError("A pad closer than poly.2 to the tail bar")
    pA, pAN, pB = c.pad(gA, 1), c.pad(gAN, 1), c.pad(c2, 1)
    c.bias_tap(c2)
    c.dcon("n", c2, WN, rail=True)
    for x in (c0, c1, c3, c4):
        c.dcon("n", x, WN)
    # T: M0 channel
    m0 = R("m1ch", "M0")
    tb = [c.mcon(x, m0) for x in (c1, c3)]
    c.m1_h(m0 + half(R("mcon", "size")), c1, c3)

    # ---------------------------------------------------------------- pmos loads
    c.diff("p", c0 - diff_end(), v1 + diff_end(), WP)
    c.diff("p", v2 - diff_end(), c4 + diff_end(), WP)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    for g in (p1, p2):
        c.gate("p", g, WP, to=bot2)
    c.rect("poly.drawing", xt, bot2, p2 + hp, top2)             # load gates -> tie pad
    tp = c.pad(xt, 2)
    c.li(xt - hl, -half(R("rail", "li_width")), xt + hl, tp[3])   # tie column down to VGND
    for v in (v1, v2):
        c.dcon("p", v, WP, rail=True)
    for x in (c0, c4):
        c.dcon("p", x, WP)

    # ---------------------------------------------------------------- li1 and pins
    e = R("li", "licon_enc_dir")
    nli0 = R("ncon", "y0") - e
    pli1 = R("pcon", "y0") + R("licon", "size") + e
    colYN = c.li(c0 - hl, nli0, c0 + hl, pli1)
    colY = c.li(c4 - hl, nli0, c4 + hl, pli1)
    py = track_y(PIN_Y)
    a_li = c.li(pA[0], pA[1], pA[2], pin_top())
    an_li = c.li(pAN[0], pAN[1], pAN[2], pin_top())
    yn_li = c.li(tyn - hl, py - hl, c0 + hl, py + hl)
    y_li = c.li(c4 - hl, py - hl, ty + hl, py + hl)
    c.track_pin("A", (a_li.left, a_li.bottom, a_li.right, a_li.top), gA, py)
    c.track_pin("A_N", (an_li.left, an_li.bottom, an_li.right, an_li.top), gAN, py)
    c.track_pin("Y_N", (yn_li.left, yn_li.bottom, yn_li.right, yn_li.top), tyn, py)
    c.track_pin("Y", (y_li.left, y_li.bottom, y_li.right, y_li.top), ty, py)
    c.pin("Y_N", (colYN.left, colYN.bottom, colYN.right, colYN.top))
    c.pin("Y", (colY.left, colY.bottom, colY.right, colY.top))
    return c
