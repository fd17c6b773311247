"""Dual-to-single-rail output buffer: X = A, from the complementary inputs A / A_N.

Circuit: a differential restoring stage (nfet gate A pulls n_N low, nfet gate
A_N pulls n low, cross-coupled pfet_01v8_hvt loads on n / n_N) followed by a
static inverter n_N -> X.

x-plan (n strip above p strip, same x):
    n:  X | gI | VGND | gAN       | n |  (xq)  | VGND | gA       | n_N
    p:  X | gI | VPWR | gP1       | n |        | VPWR | gP2      | n_N
gI is one poly line (inverter, gate n_N) with its contact in row 1. The nmos
input gates (gAN, gA) rise to their own row-1 pads; the load gates stand on the
same x above them (gP1 over gAN, gP2 over gA) and stop in the row-2 band,
poly.2 above the row-1 pads:
  * gP1 (n_N) is joined to gI by a poly bar in the row-2 band;
  * gP2 (n) runs left in the row-2 band and drops to a row-1 pad at xq, whose
    li pad touches the n column (xq is a pad pitch from the A_N pad).
The n_N drain column (c8) reaches the gI pad through met1 channel M4: a li1
riser on gI goes from the gI pad up to the p-contact level (li.3 from the X
and VPWR straps either side). The p islands are difftap.3 apart; the gap is
stretched so the A pad sits on an hd x-track.
"""
from nesttile.geom import Cell, half, SITE, contact_gate, diff_end, track_y
from nesttile.rules import R

WN = 420          # nfet width
WP = 420          # pfet_01v8_hvt width (below 0.42 Magic extracts special_pfet_01v8_hvt)


def on_track(x):
    """Smallest hd x-track >= x."""
    t0 = R("track", "x0")
    k = -(-(x - t0) // SITE)
    return t0 + k * SITE


def below_track(x):
    """Largest hd x-track <= x."""
    t0 = R("track", "x0")
    return t0 + ((x - t0) // SITE) * SITE


def build(name="nt_dcv__d2s_1"):
    cg = contact_gate()
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    li_clear = 2 * hl + R("li", "space")                       # li column / riser to li pad or strap
    pad_h = half(R("licon", "size")) + R("licon", "poly_enc")   # row-1 poly pad half width
    pad_pitch = 2 * pad_h + R("poly", "space")

    c0 = R("cell", "diff_margin") + diff_end()                   # X
    gI = c0 + li_clear                                           # inverter gate, riser
    c2 = gI + li_clear                                           # VGND / VPWR
    gAN = c2 + cg                                                # A_N (n) / P1 gate (p)
    c4 = gAN + li_clear                                          # n
    # P2's row-1 pad: a pad pitch from the A_N pad, poly.2 from the gI-gP1 bar
    xq = max(c4, gAN + pad_pitch, gAN + hp + R("poly", "space") + hp)
    if xq - c4 > 2 * hl:
        raise ValueError("P2 pad li does not reach the n column")
    gA = on_track(c4 + 2 * diff_end() + R("diff", "space") + cg)   # A (n) / P2 gate (p)
    c6 = gA - cg                                                 # VGND / VPWR
    c8 = gA + li_clear                                           # n_N
    right = c8 + diff_end() + R("cell", "diff_margin")
    sites = -(-right // SITE)
    if gA - xq < pad_pitch:
        raise ValueError("A pad too close to the P2 pad")

    c = Cell(name, sites)
    c.frame()
    top1, bot2 = Cell.pad_top(1), Cell.pad_bottom(2)
    bar1 = bot2 + R("poly", "width")                             # row-2 poly bar top
    # ---------------------------------------------------------------- devices
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, c0 - diff_end(), c4 + diff_end(), w)
        c.diff(k, c6 - diff_end(), c8 + diff_end(), w)
        for x in (c2, c6):
            c.dcon(k, x, w, rail=True)
        for x in (c0, c4, c8):
            c.dcon(k, x, w)
    # inverter gate: one line from nmos endcap to pmos endcap
    c.rect("poly.drawing", gI - hp, R("ndiff", "y0") - R("poly", "endcap"),
           gI + hp, R("pdiff", "y0") + WP + R("poly", "endcap"))
    # input gates up to their row-1 pads; load gates down into the row-2 band
    for g in (gAN, gA):
        c.gate("n", g, WN, to=top1)
        c.gate("p", g, WP, to=bot2)
    c.rect("poly.drawing", gI - hp, bot2, gAN + hp, bar1)                 # gP1 -> gI (n_N)
    c.rect("poly.drawing", xq - hp, bot2, gA + hp, bar1)                  # gP2 -> xq (n)
    c.rect("poly.drawing", xq - hp, top1, xq + hp, bar1)                  # drop to the row-1 pad
    if (xq - hp) - (gAN + hp) < R("poly", "space"):
        raise ValueError("row-2 poly runs closer than poly.2")
    pI = c.pad(gI, 1)
    pAN = c.pad(gAN, 1)
    pq = c.pad(xq, 1)
    pA = c.pad(gA, 1)
    # ---------------------------------------------------------------- li1
    e = R("li", "licon_enc_dir")
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e
    colX = c.li(c0 - hl, ny0, c0 + hl, py1)
    c.li(c4 - hl, ny0, c4 + hl, py1)                                       # n (pq touches it)
    c.li(c8 - hl, ny0, c8 + hl, py1)                                       # n_N
    c.li(gI - hl, pI[1], gI + hl, py1)                                     # n_N riser on gI
    if pq[0] > c4 + hl:
        raise ValueError("P2 pad li apart from the n column")
    # ---------------------------------------------------------------- met1 (n_N on M4)
    m4 = R("m1ch", "M4")
    c.mcon(gI, m4)
    c.mcon(c8, m4)
    c.m1_h(m4 + half(R("mcon", "size")), gI, c8)
    # ---------------------------------------------------------------- pins
    ty2, ty3 = track_y(2), track_y(3)
    ta = on_track(gA)
    if ta != gA:
        raise ValueError("A pad off its track")
    c.track_pin("A", pA, gA, ty2)
    tn = below_track(gAN)
    an = (min(pAN[0], tn - hl), pAN[1], pAN[2], pAN[3])
    if an[0] - (gI + hl) < R("li", "space"):
        raise ValueError("A_N pin widening too close to the n_N riser")
    c.li(*an)
    c.track_pin("A_N", an, tn, ty2)
    tx = below_track(c0)
    wx = (min(tx, c0) - hl, ty3 - hl, c0 + hl, ty3 + hl)
    if tx - hl < R("cell", "li_margin") or (gI - hl) - wx[2] < R("li", "space"):
        raise ValueError("X pin widening breaks li margins")
    c.li(*wx)
    c.track_pin("X", wx, tx, ty3)
    c.pin("X", (colX.left, colX.bottom, colX.right, colX.top), label=False)
    return c
