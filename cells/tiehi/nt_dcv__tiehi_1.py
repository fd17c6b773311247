"""Tie-high, 3 sites: HI = 1 through a pfet_01v8_hvt whose gate (node n1) is
held low by a diode-connected nfet_01v8 (gate = drain = n1, source VGND).
HI is never a direct rail connection.

x-plan:  xs (n: n1 contact | p: VPWR contact)  xg (one poly line, both gates,
         row-1 pad)  xd (n: VGND contact | p: HI contact)  track 2 (HI column)
n1: li from the n drain strap at xs up to the row-1 pad of the gate (diode).
HI: li from the p drain strap at xd to a column on x-track 2, pin at y-track 3.
No internal met1.
"""
from nesttile.geom import Cell, half, track_x, track_y, contact_gate, diff_end
from nesttile.rules import R

WN, WP = 420, 420


def build(name="nt_dcv__tiehi_1"):
    c = Cell(name, 3)
    c.frame()
    cg = contact_gate()
    xs = track_x(0) + half(R("row", "site"))
    xg = track_x(1)
    xd = xg + half(R("row", "site"))
    assert xg - xs >= cg and xd - xg >= cg
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, xs - diff_end(), xd + diff_end(), w)
    n1s = c.dcon("n", xs, WN)                 # n1 (diode drain)
    c.dcon("n", xd, WN, rail=True)            # VGND
    c.dcon("p", xs, WP, rail=True)            # VPWR
    his = c.dcon("p", xd, WP)                 # HI
    hp = half(R("poly", "width"))
    c.rect("poly.drawing", xg - hp, R("ndiff", "y0") - R("poly", "endcap"),
           xg + hp, R("pdiff", "y0") + WP + R("poly", "endcap"))
    pad = c.pad(xg, 1)
    hl = half(R("li", "width"))
    # diode: n drain strap -> up to pad level -> pad
    c.li(n1s[0], n1s[1], n1s[2], pad[3])
    c.li(n1s[0], pad[1], pad[2], pad[3])
    # HI: p drain strap -> column on x-track 2
    xh = track_x(2)
    yh = track_y(3)
    c.li(his[0], his[1], xh + hl, his[3])
    col = c.li(xh - hl, yh - hl, xh + hl, his[3])
    if col.bottom - pad[3] < R("li", "space") and col.left - pad[2] < R("li", "space"):
        raise ValueError("HI column too close to the gate pad (li.3)")
    c.track_pin("HI", (col.left, col.bottom, col.right, col.top), xh, yh)
    return c
