"""Static inverter, 2x drive (two fingers of inv_1's devices), 4 sites.

x-plan (same in the n and the p diffusion, one shared strip each):
    VGND/VPWR | g1 (pad, A) | Y | g2 | VGND/VPWR
The two gate lines run from the nmos endcap to the pmos endcap and are joined
by a poly bar in the row-1 band; the only poly contact sits on g1, which is
placed a li column clearance (li.1 + li.3) away from the Y drain column so its
row-1 li pad clears the column. Y is a li1 column from the n drain contact to
the p drain contact, widened in the free middle band to reach an hd x-track.
No internal met1.
"""
from nesttile.geom import Cell, half, track_x, track_y, contact_gate, diff_end
from nesttile.rules import R

WN, WP = 420, 420


def build(name="nt_dcv__inv_2"):
    cg = contact_gate()
    hl = half(R("li", "width"))
    li_clear = 2 * hl + R("li", "space")          # li column centre to a row-1 li pad centre
    hp = half(R("poly", "width"))

    g1 = track_x(1)                               # A pad on an x-track
    xs1 = g1 - cg
    xd = g1 + li_clear                            # Y drain
    g2 = xd + cg
    xs2 = g2 + cg
    x0, x1 = xs1 - diff_end(), xs2 + diff_end()
    sites = -(-(x1 + R("cell", "diff_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()
    if x0 < R("cell", "diff_margin"):
        raise ValueError("diffusion too close to the left cell edge")

    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, x0, x1, w)
        c.dcon(k, xs1, w, rail=True)
        c.dcon(k, xs2, w, rail=True)
        c.dcon(k, xd, w)
    # gate lines from nmos endcap to pmos endcap
    for g in (g1, g2):
        c.cmos_gate(g, WN, WP)
    # poly bar joining the gates in the row-1 band, contact on g1
    c.rect("poly.drawing", g1, Cell.pad_bottom(1), g2 + hp, Cell.pad_top(1))
    a = c.pad(g1, 1)
    c.track_pin("A", a, g1, track_y(2))

    # Y column: n drain strap -> p drain strap
    e = R("li", "licon_enc_dir")
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e
    col = c.li(xd - hl, ny0, xd + hl, py1)
    # widen towards x-track 2 at y-track 3 (between row-1 pad and p straps)
    tx, ty = track_x(2), track_y(3)
    wide = (xd - hl, ty - hl, tx + hl, ty + hl)
    c.li(*wide)
    c.track_pin("Y", wide, tx, ty)
    c.pin("Y", (col.left, col.bottom, col.right, col.top), label=False)
    return c
