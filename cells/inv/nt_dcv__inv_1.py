"""Static inverter, 3 sites. One poly line serves both devices; Y runs in li1
on the x-track right of the devices, so the cell has no internal met1."""
from nesttile.geom import Cell, half, track_x, track_y, contact_gate, diff_end
from nesttile.rules import R

WN, WP = 420, 420


def build(name="nt_dcv__inv_1"):
    c = Cell(name, 3)
    c.frame()
    cg = contact_gate()
    xs = track_x(0) + half(R("row", "site"))        # source contact on the site line
    xg = track_x(1)                                  # gate on an x-track
    xd = xg + half(R("row", "site"))                 # drain contact on the next site line
    assert xg - xs >= cg and xd - xg >= cg
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, xs - diff_end(), xd + diff_end(), w)
        c.dcon(k, xs, w, rail=True)
        c.dcon(k, xd, w)
    # one poly line from the nmos endcap to the pmos endcap, contact in row 1
    c.cmos_gate(xg, WN, WP)
    a = c.pad(xg, 1)
    c.track_pin("A", a, xg, track_y(2))
    # Y: n drain strap -> li1 column on track 2 -> p drain strap
    xy = track_x(2)
    col = c.drain_column(xd, xy)
    c.track_pin("Y", (col.left, col.bottom, col.right, col.top), xy, track_y(3))
    return c
