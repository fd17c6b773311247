"""CML bias generator: drives the bias track of a CML row (phase 2).

A current-mirror reference: two pfet_01v8_hvt W 0.42 L 0.15 with the gate at VGND (the CML
load device, so the reference current tracks the loads over the corners) feed three
diode-connected nfet_01v8 W 0.42 L 0.15 fingers (gate = drain = BIAS).  Every tail of the row
(two fingers of the same device) mirrors that current.

    n strip:  VGND | B | BIAS | B | VGND | B | BIAS        (one poly bar, pad on the left BIAS)
    p strip:         BIAS | gate | VPWR | gate | BIAS     (gates at VGND)
The BIAS contacts are li1 columns from the n to the p strip, both reaching the bias track
(met1) by one mcon each; the left VGND contact column continues up to the row-2 pad that ties
the load gates (poly bar in the row-2 band) to VGND.  The pin is the bias track itself.
"""
from nesttile.geom import Cell, half, diff_end, contact_gate
from nesttile.rules import R

WN = 420
WP = 420


def build(name="nt_dcv__cmlbias_1"):
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    step = R("row", "site") // 2
    if step < contact_gate():
        raise ValueError("half a site is closer than contact-to-gate (licon.11)")
    pad2 = half(R("licon", "size")) + max(R("licon", "poly_enc_dir"), R("li", "licon_enc_dir"))
    c0 = max(R("cell", "diff_margin") + diff_end(), R("cell", "poly_margin") + pad2, 2 * step)
    c1, c2, c3 = c0 + 2 * step, c0 + 4 * step, c0 + 6 * step
    g1, g2, g3 = c0 + step, c0 + 3 * step, c0 + 5 * step
    sites = -(-(c3 + diff_end() + R("cell", "diff_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()
    c.bias_track()
    # ---------------------------------------------------------------- nmos diodes
    c.diff("n", c0 - diff_end(), c3 + diff_end(), WN)
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    for g in (g1, g2, g3):
        c.gate("n", g, WN, to=top1)
    c.rect("poly.drawing", g1 - hp, bot1, g3 + hp, top1)
    c.pad(c1, 1)
    for x in (c0, c2):
        c.dcon("n", x, WN, rail=True)
    for x in (c1, c3):
        c.dcon("n", x, WN)
    # ---------------------------------------------------------------- pmos reference loads
    p0, gp1, p1, gp2, p2 = c1, c1 + step, c2, c2 + step, c3
    c.diff("p", p0 - diff_end(), p2 + diff_end(), WP)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    for g in (gp1, gp2):
        c.gate("p", g, WP, to=bot2)
    c.rect("poly.drawing", c0, bot2, gp2 + hp, top2)
    tp = c.pad(c0, 2)
    c.li(c0 - hl, 0, c0 + hl, tp[3])                          # VGND column up to the tie pad
    c.dcon("p", p1, WP, rail=True)
    for x in (p0, p2):
        c.dcon("p", x, WP)
    # ---------------------------------------------------------------- BIAS columns -> track
    e = R("li", "licon_enc_dir")
    y0 = R("ncon", "y0") - e
    y1 = R("pcon", "y0") + R("licon", "size") + e
    for x in (c1, c3):
        col = c.li(x - hl, y0, x + hl, y1)
        c.bias_tap(x)
        c.pin("BIAS", (col.left, col.bottom, col.right, col.top), label=False)
    return c
