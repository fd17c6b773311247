"""Static inverter, 4x drive (four fingers of inv_1's devices), 5 sites.

x-plan (same in the n and the p diffusion, one shared strip each):
    S | g1 | Y | g2 | S (pad, A) | g3 | Y | g4 | S        (S = VGND / VPWR)
The four gate lines run from the nmos endcap to the pmos endcap and are joined
by a poly bar in the row-1 band; the one poly contact sits on the bar above the
middle source contact, a contact-gate pitch from g2/g3 and two from each Y
column, so its row-1 li pad clears both columns (li.3). The two Y columns
(n drain -> p drain) are joined by a li1 bar in the band between the row-1 pad
and the p contacts. No internal met1.
"""
from nesttile.geom import Cell, half, track_x, track_y, contact_gate, diff_end
from nesttile.rules import R

WN, WP = 420, 420


def build(name="nt_dcv__inv_4"):
    cg = contact_gate()
    hl = half(R("li", "width"))
    li_clear = 2 * hl + R("li", "space")
    hp = half(R("poly", "width"))

    xm = track_x(2)                               # middle source, A pad on an x-track
    xs = [xm - 4 * cg, xm, xm + 4 * cg]
    xd = [xm - 2 * cg, xm + 2 * cg]
    gs = [xm - 3 * cg, xm - cg, xm + cg, xm + 3 * cg]
    for x in xd:
        if abs(x - xm) < li_clear:
            raise ValueError("Y column too close to the A pad (li.3)")
    x0, x1 = xs[0] - diff_end(), xs[-1] + diff_end()
    if x0 < R("cell", "diff_margin"):
        raise ValueError("diffusion too close to the left cell edge")
    sites = -(-(x1 + R("cell", "diff_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()

    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, x0, x1, w)
        for x in xs:
            c.dcon(k, x, w, rail=True)
        for x in xd:
            c.dcon(k, x, w)
    for g in gs:
        c.cmos_gate(g, WN, WP)
    c.rect("poly.drawing", gs[0] - hp, Cell.pad_bottom(1), gs[-1] + hp, Cell.pad_top(1))
    a = c.pad(xm, 1)
    c.track_pin("A", a, xm, track_y(2))

    # Y columns and the li bar joining them (>= li.3 above the row-1 pad,
    # >= li.3 below the p source straps)
    e = R("li", "licon_enc_dir")
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e
    by0 = R("pc", "row1_y0") + R("licon", "size") + e + R("li", "space")   # row-1 li pad top + li.3
    by1 = by0 + R("li", "width")
    if R("pcon", "y0") - e - by1 < R("li", "space"):
        raise ValueError("Y bar too close to the p contact straps")
    cols = [c.li(x - hl, ny0, x + hl, py1) for x in xd]
    c.li(xd[0] - hl, by0, xd[1] + hl, by1)
    # pin window on x-track 1 / y-track 4, widened left from the first column
    tx, ty = track_x(1), track_y(4)
    wide = (min(tx - hl, xd[0] - hl), ty - hl, xd[0] + hl, ty + hl)
    c.li(*wide)
    c.track_pin("Y", wide, tx, ty)
    for b in cols:
        c.pin("Y", (b.left, b.bottom, b.right, b.top))
    c.pin("Y", (xd[0] - hl, by0, xd[1] + hl, by1))
    return c
