"""Tie-low, 3 sites: LO = 0 through an nfet_01v8 whose gate (node n1) is held
high by a diode-connected pfet_01v8_hvt (gate = drain = n1, source VPWR).
LO is never a direct rail connection.

x-plan:  xs (n: VGND contact | p: n1 contact)  xg (one poly line, both gates,
         row-1 pad)  xd (n: LO contact | p: VPWR contact)  track 2 (LO column)
n1: li from the p drain strap at xs down to the row-1 pad of the gate (diode).
LO: li from the n drain strap at xd to a column on x-track 2, pin at y-track 3.
No internal met1.
"""
from nesttile.geom import Cell, half, track_x, track_y, contact_gate, diff_end
from nesttile.rules import R

WN, WP = 420, 420


def build(name="nt_dcv__tielo_1"):
    c = Cell(name, 3)
    c.frame()
    cg = contact_gate()
    xs = track_x(0) + half(R("row", "site"))
    xg = track_x(1)
    xd = xg + half(R("row", "site"))
    assert xg - xs >= cg and xd - xg >= cg
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, xs - diff_end(), xd + diff_end(), w)
    c.dcon("n", xs, WN, rail=True)            # VGND
    los = c.dcon("n", xd, WN)                 # LO
    n1s = c.dcon("p", xs, WP)                 # n1 (diode drain)
    c.dcon("p", xd, WP, rail=True)            # VPWR
    hp = half(R("poly", "width"))
    c.rect("poly.drawing", xg - hp, R("ndiff", "y0") - R("poly", "endcap"),
           xg + hp, R("pdiff", "y0") + WP + R("poly", "endcap"))
    pad = c.pad(xg, 1)
    hl = half(R("li", "width"))
    # diode: p drain strap -> down to pad level -> pad
    c.li(n1s[0], pad[1], n1s[2], n1s[3])
    c.li(n1s[0], pad[1], pad[2], pad[3])
    # LO: n drain strap -> column on x-track 2
    xl = track_x(2)
    yl = track_y(3)
    c.li(los[0], los[1], xl + hl, los[3])
    col = c.li(xl - hl, los[1], xl + hl, yl + hl)
    if col.left - pad[2] < R("li", "space"):
        raise ValueError("LO column too close to the gate pad (li.3)")
    c.track_pin("LO", (col.left, col.bottom, col.right, col.top), xl, yl)
    return c
