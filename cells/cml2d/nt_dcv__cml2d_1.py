"""CML to full-swing dual rail: Y = A, Y_N = A_N at the rails, for the DCVSL cells (phase 2).

A differential pair on the bias track with a pfet_01v8_hvt current-mirror load turns the
pair into one full-swing node d2 (= ~A: its low level is the tail node, its high level VPWR),
then two inverters give Y = ~d2 and Y_N = ~Y.
    n strip 1:  d1 | A_N | T | BIAS | VGND | BIAS | T | A | d2     (as the CML buffer)
    p islands:  d1 | P1 | VPWR        VPWR | P2 | d2               (gates on d1: row-2 bar,
                                                                    pad on the d1 column)
    strip 2:    Y | d2 | VGND/VPWR | Y | Y_N                        (two inverters)
d2 reaches the first inverter gate by a row-1 pad on its column and a poly run; Y reaches the
second by a li1 bar in the band above the row-1 pads.  Pins on y-track 3.
"""
from nesttile.geom import Cell, half, track_x, track_y, diff_end, contact_gate, pin_top
from nesttile.rules import R

WN = 420
WP = 420
PIN_Y = 3


def build(name="nt_dcv__cml2d_1"):
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    li_clear = 2 * hl + R("li", "space")
    cg = contact_gate()
    step = R("row", "site") // 2
    pad2_li = half(R("licon", "size")) + R("li", "licon_enc_dir")
    pad1_poly = half(R("licon", "size")) + R("licon", "poly_enc")
    e = R("li", "licon_enc_dir")

    gAN = track_x(2)
    c0 = gAN - li_clear                                         # d1
    # mirror pad (row 2) left of the d1 p island: licon.9 + psdm.5a from the pdiff, which is
    # licon.14 below it in y, so the licon may overlap in x only where the corner distance holds
    dy = R("pdiff", "y0") - (R("pc", "row2_y0") + R("licon", "size"))
    dx = int((R("licon", "pc_pdiff_space") ** 2 - dy ** 2) ** 0.5) + 1
    g = R("grid", "mfg")
    xm = ((c0 - diff_end() - dx - half(R("licon", "size"))) // g) * g
    if xm - pad2_li < R("cell", "li_margin") or xm - half(R("licon", "size")) - R("licon", "poly_enc_dir") < R("cell", "poly_margin"):
        raise ValueError("mirror pad outside the cell")
    c1, gB1, c2, gB2, c3 = (gAN + k * step for k in (1, 2, 3, 4, 5))
    gA = gAN + 6 * step
    c4 = gA + li_clear                                          # d2
    p1, v1 = c0 + cg, c0 + 2 * cg
    v2, p2 = c4 - 2 * cg, c4 - cg
    xq = c4 + 2 * hl                                            # d2 -> inverter gate pad (row 1)
    cy = c4 + 2 * diff_end() + R("diff", "space")               # Y
    cy = max(cy, xq + hl + R("li", "space") + hl)
    gI1 = cy + step
    cs = gI1 + step                                             # VGND / VPWR
    gI2 = cs + step
    cyn = gI2 + li_clear                                        # Y_N
    ty = min((track_x(k) for k in range(40) if track_x(k) + hl >= cy + hl), key=lambda t: t)
    tyn = min((track_x(k) for k in range(40) if track_x(k) - hl >= cyn - hl), key=lambda t: t)
    sites = -(-(max(tyn, cyn) + hl + R("cell", "li_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()
    c.bias_track()

    # ---------------------------------------------------------------- pair + tail
    c.diff("n", c0 - diff_end(), c4 + diff_end(), WN)
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    for g in (gAN, gB1, gB2, gA):
        c.gate("n", g, WN, to=top1)
    c.rect("poly.drawing", gB1 - hp, bot1, gB2 + hp, top1)
    pAN, pA = c.pad(gAN, 1), c.pad(gA, 1)
    c.pad(c2, 1)
    c.bias_tap(c2)
    c.dcon("n", c2, WN, rail=True)
    for x in (c0, c1, c3, c4):
        c.dcon("n", x, WN)
    m0 = R("m1ch", "M0")
    for x in (c1, c3):
        c.mcon(x, m0)
    c.m1_h(m0 + half(R("mcon", "size")), c1, c3)
    # ---------------------------------------------------------------- mirror load
    c.diff("p", c0 - diff_end(), v1 + diff_end(), WP)
    c.diff("p", v2 - diff_end(), c4 + diff_end(), WP)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    for g in (p1, p2):
        c.gate("p", g, WP, to=bot2)
    c.rect("poly.drawing", xm, bot2, p2 + hp, top2)
    pm = c.pad(xm, 2)
    c.li(pm[0], pm[1], c0 + hl, pm[3])                          # pad li to the d1 column
    for v in (v1, v2):
        c.dcon("p", v, WP, rail=True)
    for x in (c0, c4):
        c.dcon("p", x, WP)
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e
    c.li(c0 - hl, ny0, c0 + hl, py1)                            # d1
    c.li(c4 - hl, ny0, c4 + hl, py1)                            # d2
    # ---------------------------------------------------------------- inverters
    if (cy - diff_end()) - (c4 + diff_end()) < R("diff", "space"):
        raise ValueError("inverter strip closer than difftap.3 to the pair")
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, cy - diff_end(), cyn + diff_end(), w)
        c.dcon(k, cs, w, rail=True)
        c.dcon(k, cy, w)
        c.dcon(k, cyn, w)
    for g in (gI1, gI2):
        c.rect("poly.drawing", g - hp, R("ndiff", "y0") - R("poly", "endcap"),
               g + hp, R("pdiff", "y0") + WP + R("poly", "endcap"))
    # d2 -> gI1: row-1 pad beside the d2 column, poly run to the gate
    c.pad(xq, 1)
    c.rect("poly.drawing", xq, bot1, gI1 + hp, top1)
    if (xq - pad1_poly) - (gA + pad1_poly) < R("poly", "space"):
        raise ValueError("d2 pad closer than poly.2 to the A pad")
    # Y -> gI2: row-1 pad, pulled up into the li bar band, bar from the Y column
    pI2 = c.pad(gI2, 1)
    by0 = R("pc", "row1_y0") + R("licon", "size") + e + R("li", "space")
    by1 = by0 + R("li", "width")
    if R("pcon", "y0") - e - by1 < R("li", "space"):
        raise ValueError("li bar too close to the p contact straps")
    c.li(pI2[0], pI2[1], pI2[2], by1)
    c.li(cy - hl, by0, gI2 + hl, by1)
    colY = c.li(cy - hl, ny0, cy + hl, py1)
    colYN = c.li(cyn - hl, ny0, cyn + hl, py1)
    # ---------------------------------------------------------------- pins
    py = track_y(PIN_Y)
    a_li = c.li(pA[0], pA[1], pA[2], pin_top())
    an_li = c.li(pAN[0], pAN[1], pAN[2], pin_top())
    y_li = c.li(min(cy, ty) - hl, py - hl, max(cy, ty) + hl, py + hl)
    yn_li = c.li(min(cyn, tyn) - hl, py - hl, max(cyn, tyn) + hl, py + hl)
    c.track_pin("A", (a_li.left, a_li.bottom, a_li.right, a_li.top), gA, py)
    c.track_pin("A_N", (an_li.left, an_li.bottom, an_li.right, an_li.top), gAN, py)
    c.track_pin("Y", (y_li.left, y_li.bottom, y_li.right, y_li.top), ty, py)
    c.track_pin("Y_N", (yn_li.left, yn_li.bottom, yn_li.right, yn_li.top), tyn, py)
    c.pin("Y", (colY.left, colY.bottom, colY.right, colY.top))
    c.pin("Y_N", (colYN.left, colYN.bottom, colYN.right, colYN.top))
    return c
