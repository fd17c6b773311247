"""Static buffer X = A, two inverter stages: A -> n1 (one finger), n1 -> X
(FINGERS fingers). One shared diffusion strip per polarity:

    n1 | gA (pad) | S | gB1 (pad) | X | gB2 | S | gB3 | X | gB4 | S ...
                                   (S = VGND / VPWR, shared by both stages)

Both gate contacts are row-1 pads on their own gate lines, a pad pitch apart
(2 x licon.8 pad + poly.2) and a li column clearance (li.1 + li.3) from the n1
and X drain columns. n1 reaches the B pad through a li1 bar in the band between
the row-1 pads and the p contacts (the B pad li is pulled up into it), passing
over the A pad; the X columns are joined by a second li1 bar in that band.
No internal met1.
"""
from nesttile.geom import Cell, half, track_x, track_y, contact_gate, diff_end
from nesttile.rules import R

WN, WP = 420, 420
FINGERS = 2                 # second stage fingers (first stage: one finger)


def plan(fingers):
    """x of every contact / gate. Returns dict."""
    cg = contact_gate()
    hl = half(R("li", "width"))
    li_clear = 2 * hl + R("li", "space")
    pad_pitch = 2 * (half(R("licon", "size")) + R("licon", "poly_enc")) + R("poly", "space")
    gA = track_x(1)                                  # A pad on an x-track
    n1 = gA - li_clear
    s0 = gA + half(pad_pitch)
    gB = [s0 + half(pad_pitch)]                      # B pad on the first stage-2 gate
    xs, xx = [s0], [gB[0] + li_clear]
    x = xx[0]
    for k in range(1, fingers):
        g = x + cg
        gB.append(g)
        x = g + cg
        (xs if k % 2 else xx).append(x)
    assert gB[0] - s0 >= cg and s0 - gA >= cg
    return dict(n1=n1, gA=gA, gB=gB, xs=xs, xx=xx, last=x)


def build(name="nt_dcv__buf_2", fingers=FINGERS, yn_pin=None, x_pin="X"):
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    p = plan(fingers)
    x0, x1 = p["n1"] - diff_end(), p["last"] + diff_end()
    if x0 < R("cell", "diff_margin"):
        raise ValueError("diffusion too close to the left cell edge")
    sites = -(-(x1 + R("cell", "diff_margin")) // R("row", "site"))
    c = Cell(name, sites)
    c.frame()

    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, x0, x1, w)
        for x in p["xs"]:
            c.dcon(k, x, w, rail=True)
        for x in [p["n1"]] + p["xx"]:
            c.dcon(k, x, w)
    for g in [p["gA"]] + p["gB"]:
        c.rect("poly.drawing", g - hp, R("ndiff", "y0") - R("poly", "endcap"),
               g + hp, R("pdiff", "y0") + WP + R("poly", "endcap"))
    if fingers > 1:        # stage-2 gates joined in the row-1 band
        c.rect("poly.drawing", p["gB"][0], Cell.pad_bottom(1), p["gB"][-1] + hp, Cell.pad_top(1))

    # li bar band: >= li.3 above the row-1 li pads, >= li.3 below the p contact straps
    e = R("li", "licon_enc_dir")
    by0 = R("pc", "row1_y0") + R("licon", "size") + e + R("li", "space")
    by1 = by0 + R("li", "width")
    if R("pcon", "y0") - e - by1 < R("li", "space"):
        raise ValueError("li bar too close to the p contact straps")
    ny0 = R("ncon", "y0") - e
    py1 = R("pcon", "y0") + R("licon", "size") + e

    a = c.pad(p["gA"], 1)
    c.track_pin("A", a, p["gA"], track_y(2))
    gb = p["gB"][0]
    bp = c.pad(gb, 1)
    c.li(bp[0], bp[1], bp[2], by1)                # B pad pulled up into the bar band
    # n1: column, bar to the B pad
    n1col = c.li(p["n1"] - hl, ny0, p["n1"] + hl, py1)
    c.li(p["n1"] - hl, by0, gb + hl, by1)
    # X: columns, bar joining them
    xcols = [c.li(x - hl, ny0, x + hl, py1) for x in p["xx"]]
    if len(p["xx"]) > 1:
        xbar = c.li(p["xx"][0] - hl, by0, p["xx"][-1] + hl, by1)
        if xbar.left - (gb + hl) < R("li", "space"):
            raise ValueError("X bar too close to the n1 bar (li.3)")
    # X pin: widen the first X column to the next x-track at y-track 3
    ty = track_y(3)
    xc = p["xx"][0]
    tx = track_x(-(-(xc - R("track", "x0")) // R("row", "site")))
    wide = (xc - hl, ty - hl, max(tx, xc) + hl, ty + hl)
    c.li(*wide)
    c.track_pin(x_pin, wide, tx, ty)
    for b in xcols:
        c.pin(x_pin, (b.left, b.bottom, b.right, b.top))
    if yn_pin:
        # n1 published as a pin: widen its column to the x-track on its left
        tn = track_x((p["n1"] - R("track", "x0")) // R("row", "site"))
        wn = (min(tn, p["n1"]) - hl, ty - hl, p["n1"] + hl, ty + hl)
        c.li(*wn)
        c.track_pin(yn_pin, wn, tn, ty)
        c.pin(yn_pin, (n1col.left, n1col.bottom, n1col.right, n1col.top))
    return c
