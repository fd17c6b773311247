"""DCVSL and2/nand2: Y = A & B, Y_N = ~(A & B), inputs A/A_N, B/B_N. 6 sites.

Pull-down trees (4 nfet_01v8) in one diffusion:
   Y_N | A m B | VSS | A_N | Y | B_N | VSS
Y_N is pulled down by the series stack A-B, Y by A_N or B_N in parallel
(both share the Y contact). Every gate has its own row-1 pad; pads are
pitched poly.2 apart and placed so that each pad's li covers an hd track:
A_N sits on a track, A and B one and two pad pitches left of it, the B_N
pad is moved right of its gate (the pad poly still covers the gate) so the
Y column keeps li.3 from both neighbouring pads.

Loads (2 pfet_01v8_hvt) share one p diffusion:
   padA | Y  P_Y  VPWR  P_YN  Y_N | padB
P_Y (drain Y, gate Y_N) has its row-2 pad left of the island, right on the
Y_N column; P_YN (drain Y_N, gate Y) has its pad right of the island, on the
Y column. P_YN, the load that fights the A-B series stack, is drawn with the
longer gate rules.pload("and2_1", "Y_N"); P_Y keeps poly.1a (issue 5). Y reaches its p drain by a li1 run in the row-2 band (under the
island, over the P_Y/P_YN poly runs); Y_N reaches its p drain on met1 M4.

Issue 14: the ratioed rails are internal nets q (= Y) and q_n (= Y_N); the
static output stage of nesttile.outstage (fingers = the drive) sits right of
the core (q on M1 from the Y column, q_n on M4 extended and dropped to the
row-2 level) and drives the pins: Y = inverted q_n, Y_N = inverted q.  Drives 2
and 4 are this drawing with a 2- / 4-finger stage (same core and loads).
"""
from nesttile import library, outstage
from nesttile.geom import Cell, half, SITE, contact_gate, diff_end, track_x, track_y
from nesttile.rules import R, pload

WN = 420          # nfet width
WP = 420          # pfet_01v8_hvt load width (below 0.42 Magic extracts special_pfet_01v8_hvt);
                  # load gate lengths: rules.pload (issue 5: only P_YN is long)


def build(name="nt_dcv__and2_1"):
    short = name.split("__", 1)[1]
    fingers = library.cell(name)["drive"]
    cg = contact_gate()
    de = diff_end()
    hl = half(R("li", "width"))
    hc = half(R("licon", "size"))
    hp = half(R("poly", "width"))
    li_clear = 2 * hl + R("li", "space")                       # li column to row-1 pad centre
    pad_h = hc + R("licon", "poly_enc")                         # row-1 poly pad half width
    pad_pitch = 2 * pad_h + R("poly", "space")                  # row-1 pad to pad
    ppad_li = hc + R("li", "licon_enc_dir")                     # row-2 li pad half width
    pc_off = hc + R("licon", "pc_pdiff_space")                  # row-2 licon centre to pdiff edge

    # ---------------------------------------------------------------- x plan
    c0 = R("cell", "diff_margin") + de                          # Y_N contact / column
    gAN = track_x(3)                                            # A_N gate+pad on a track
    gB = gAN - pad_pitch                                        # B
    gA = gB - pad_pitch                                         # A
    vss = (gB + gAN) // 2                                       # VSS between B and A_N
    xy = gAN + li_clear                                         # Y contact / column
    pBN = xy + li_clear                                         # B_N pad
    gBN = xy + cg                                               # B_N gate (under its pad poly)
    vss2 = gBN + cg
    assert gA - c0 >= li_clear and vss - gB >= cg and gAN - vss >= cg
    assert abs(pBN - gBN) + hp <= pad_h + hp and pBN - pad_h <= gBN + hp
    right = vss2 + de + R("cell", "diff_margin")
    sites = -(-right // SITE)

    c = Cell(name, sites + outstage.sites(fingers))
    c.frame()
    # ---------------------------------------------------------------- nmos
    c.diff("n", c0 - de, vss2 + de, WN)
    top1 = Cell.pad_top(1)
    for g in (gA, gB, gAN, gBN):
        c.gate("n", g, WN, to=top1)
    for x in (vss, vss2):
        c.dcon("n", x, WN, rail=True)
    c.dcon("n", c0, WN)
    c.dcon("n", xy, WN)
    pads = {g: c.pad(g, 1) for g in (gA, gB, gAN)}
    pads[gBN] = c.pad(pBN, 1)
    # ---------------------------------------------------------------- pmos
    lY, lYN = pload(short, "q"), pload(short, "q_n")           # load gate lengths (q = Y rail)
    cgY, cgYN = contact_gate(lY), contact_gate(lYN)
    pA = c0                                                     # P_Y gate pad, on the Y_N column
    xa = pA + pc_off + de                                       # Y drain
    g1 = xa + cgY                                               # P_Y gate (Y_N)
    vdd = g1 + cgY
    g2 = vdd + cgYN                                             # P_YN gate (Y)
    xb = g2 + cgYN                                              # Y_N drain
    pB = xb + de + pc_off                                       # P_YN gate pad
    assert pB - ppad_li <= xy + hl                              # pad B li meets the Y column
    c.diff("p", xa - de, xb + de, WP)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    for g, l in ((g1, lY), (g2, lYN)):
        c.gate("p", g, WP, to=bot2, l=l)
    c.dcon("p", vdd, WP, rail=True)
    c.dcon("p", xa, WP)
    c.dcon("p", xb, WP)
    c.rect("poly.drawing", pA, bot2, g1 + hp, top2)             # P_Y poly run to its pad
    c.rect("poly.drawing", g2 - hp, bot2, pB, top2)             # P_YN poly run to its pad
    if (g2 - max(hp, half(lYN))) - (g1 + max(hp, half(lY))) < R("poly", "space"):
        raise ValueError("row-2 poly runs / load gates closer than poly.2")
    ppA = c.pad(pA, 2)
    ppB = c.pad(pB, 2)
    # ---------------------------------------------------------------- li1
    e = R("li", "licon_enc_dir")
    nli0 = R("ncon", "y0") - e
    pli0 = R("pcon", "y0") - e
    pli1 = R("pcon", "y0") + R("licon", "size") + e
    row2_0, row2_1 = R("pc", "row2_y0"), R("pc", "row2_y0") + R("licon", "size")
    # Y_N column: n contact -> row-2 pad A -> M4 mcon; widened left over track 0
    t0 = track_x(0)
    colYN = (min(c0 - hl, t0 - hl), nli0, c0 + hl, pli1)
    c.li(*colYN)
    # Y column: n contact -> row-2 band; Y run in the row-2 band to its p drain
    colY = c.li(xy - hl, nli0, xy + hl, row2_1)
    c.li(xa - hl, row2_0, ppB[2], row2_1)
    c.li(xa - hl, row2_0, xa + hl, pli0)
    # input pads widened over their tracks (y-track 2 inside the row-1 pads)
    ty = track_y(2)
    pins_in = {}
    for nm, g, k in (("A", gA, 1), ("B", gB, 2), ("A_N", gAN, 3), ("B_N", gBN, 5)):
        p = pads[g]
        t = track_x(k)
        box = (min(p[0], t - hl), p[1], max(p[2], t + hl), p[3])
        c.li(*box)
        pins_in[nm] = (box, t)
    # li.3 checks between the widened pads and the columns
    order = [colYN, pins_in["A"][0], pins_in["B"][0], pins_in["A_N"][0],
             (colY.left, 0, colY.right, 0), pins_in["B_N"][0]]
    for a, b in zip(order, order[1:]):
        if b[0] - a[2] < R("li", "space"):
            raise ValueError(f"li.3 between {a} and {b}")
    if sites * SITE - pins_in["B_N"][0][2] < R("cell", "li_margin"):
        raise ValueError("B_N pin li too close to the cell edge")
    # ---------------------------------------------------------------- met1
    m4 = R("m1ch", "M4")
    msz = R("mcon", "size")
    # output stage right of the core: q (Y column) on M1 -> Y_N; q_n on M4, extended
    # and dropped to the row-2 level at the stage -> Y
    st = outstage.draw(c, sites * SITE, "right", out_m="Y_N", out_t="Y", fingers=fingers)
    hw = half(R("m1", "width"))
    c.mcon(c0, m4), c.mcon(xb, m4), c.m1_h(m4 + half(msz), c0, st["g_t"] + hw)
    c.m1_v(st["g_t"], st["y_t"] + half(msz), m4 + half(msz) + hw)
    c.mcon(xy, st["y_m"])
    c.m1_h(st["y_m"] + half(msz), xy, st["g_m"])
    # ---------------------------------------------------------------- pins
    for nm, (box, t) in pins_in.items():
        c.track_pin(nm, box, t, ty)
    return c
