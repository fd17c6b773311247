"""DCVSL ao21/aoi21: Y = (A1 & A2) | B1, Y_N = ~Y. 9 sites.

Pull-down trees (7 nfet_01v8) in one diffusion:
   VSS | A2 m A1 | Y_N | B1 | VSS | A1_N a B1_N | Y | B1_N b A2_N | VSS
Y_N is pulled down by the stack A1-A2 in parallel with B1. Y is pulled down
by B1_N & (A1_N | A2_N), drawn as two stacks B1_N-A1_N and B1_N-A2_N (the
shared series node of a single B1_N device would need a third diffusion
side, i.e. a met1 link under the input pins). The two B1_N gates flank the
Y contact and share one pad through a poly bar in the row-1 band; the Y
column crosses the bar in li1.
The A2 pad sits left of its gate (poly jog in the row-1 band) on track 0;
the other pads are pitched poly.2 apart with their li widened onto a track.

Loads (2 pfet_01v8_hvt) share one p diffusion, as in and2:
   padA | Y  P_Y  VPWR  P_YN  Y_N | padB
padA (gate of P_Y = Y_N) sits on the Y_N column, padB (gate of P_YN = Y) on
the Y column (with the long load gates of rules.pload the island moves left
until pad B's li meets the Y column); Y reaches its p drain by li1 in the row-2 band, Y_N by met1 M4.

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
                  # load gate lengths: rules.pload (issue 5)


def build(name="nt_dcv__ao21_1"):
    short = name.split("__", 1)[1]
    fingers = library.cell(name)["drive"]
    cg = contact_gate()
    de = diff_end()
    hl = half(R("li", "width"))
    hc = half(R("licon", "size"))
    hp = half(R("poly", "width"))
    ps = R("poly", "space")
    li_clear = 2 * hl + R("li", "space")                       # li column to row-1 pad centre
    pad_h = hc + R("licon", "poly_enc")                         # row-1 poly pad half width
    pad_pitch = 2 * pad_h + ps                                  # row-1 pad to pad
    ppad_li = hc + R("li", "licon_enc_dir")                     # row-2 li pad half width
    pc_off = hc + R("licon", "pc_pdiff_space")                  # row-2 licon centre to pdiff edge
    series = R("poly", "width") + ps                            # uncontacted series gate pitch

    # ---------------------------------------------------------------- x plan
    v0 = R("cell", "diff_margin") + de                          # VSS
    gA2 = v0 + cg                                               # A2 gate
    pA2 = R("cell", "poly_margin") + pad_h                      # A2 pad (left of its gate)
    pA1 = gA2 + hp + ps + pad_h                                 # A1 pad = gate
    gA1 = pA1
    xYN = pA1 + li_clear                                        # Y_N contact / column
    gB1 = track_x(3)                                            # B1 pad = gate, on a track
    gA1N = gB1 + pad_pitch                                      # A1_N pad = gate
    v1 = (gB1 + gA1N) // 2                                      # VSS
    pB1N = gA1N + pad_pitch                                     # B1_N pad (on the bar)
    xY = pB1N + li_clear                                        # Y contact / column
    gBN1, gBN2 = xY - cg, xY + cg                               # the two B1_N gates
    gA2N = gBN2 + hp + ps + pad_h                               # A2_N pad = gate
    v2 = gA2N + cg
    assert gA1 - gA2 >= series and gB1 - xYN >= li_clear and gB1 - xYN >= cg
    assert v1 - gB1 >= cg and gA1N - v1 >= cg and gBN1 - gA1N >= series
    assert gA2N - gBN2 >= series and pB1N - pad_h <= gBN1 + hp
    right = v2 + de + R("cell", "diff_margin")
    sites = -(-right // SITE)

    c = Cell(name, sites + outstage.sites(fingers))
    c.frame()
    # ---------------------------------------------------------------- nmos
    c.diff("n", v0 - de, v2 + de, WN)
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    for g in (gA2, gA1, gB1, gA1N, gBN1, gBN2, gA2N):
        c.gate("n", g, WN, to=top1)
    for x in (v0, v1, v2):
        c.dcon("n", x, WN, rail=True)
    c.dcon("n", xYN, WN)
    c.dcon("n", xY, WN)
    pads = {"A2": c.pad(pA2, 1), "A1": c.pad(gA1, 1), "B1": c.pad(gB1, 1),
            "A1_N": c.pad(gA1N, 1), "B1_N": c.pad(pB1N, 1), "A2_N": c.pad(gA2N, 1)}
    c.rect("poly.drawing", pA2, bot1, gA2 + hp, top1)           # A2 jog to its pad
    c.rect("poly.drawing", pB1N, bot1, gBN2 + hp, top1)         # B1_N bar
    # ---------------------------------------------------------------- pmos
    lY, lYN = pload(short, "q"), pload(short, "q_n")           # load gate lengths (q = Y rail)
    cgY, cgYN = contact_gate(lY), contact_gate(lYN)
    # island span from pad A (gate Y_N) to pad B (gate Y)
    span = pc_off + de + 2 * cgY + 2 * cgYN + de + pc_off
    # pad A sits on the Y_N column; when the long gates make pad B's li miss the Y
    # column, the island moves left (pad A's li still overlaps the Y_N column)
    shift = max(0, (xYN + span - ppad_li) - (xY + hl))
    shift = -(-shift // R("grid", "mfg")) * R("grid", "mfg")
    pA = xYN - shift                                            # P_Y gate pad
    xa = pA + pc_off + de                                       # Y drain
    g1 = xa + cgY                                               # P_Y gate (Y_N)
    vdd = g1 + cgY
    g2 = vdd + cgYN                                             # P_YN gate (Y)
    xb = g2 + cgYN                                              # Y_N drain
    pB = xb + de + pc_off                                       # P_YN gate pad
    assert pB - ppad_li <= xY + hl and pB + ppad_li >= xY - hl  # pad B li meets the Y column
    assert pA + ppad_li >= xYN - hl and pA - ppad_li <= xYN + hl  # pad A li meets the Y_N column
    if (xa - hl) - (xYN + hl) < R("li", "space"):               # Y drain li vs the Y_N column
        raise ValueError("Y drain li closer than li.3 to the Y_N column")
    c.diff("p", xa - de, xb + de, WP)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    for g, l in ((g1, lY), (g2, lYN)):
        c.gate("p", g, WP, to=bot2, l=l)
    c.dcon("p", vdd, WP, rail=True)
    c.dcon("p", xa, WP)
    c.dcon("p", xb, WP)
    c.rect("poly.drawing", pA, bot2, g1 + hp, top2)             # P_Y poly run to its pad
    c.rect("poly.drawing", g2 - hp, bot2, pB, top2)             # P_YN poly run to its pad
    if (g2 - max(hp, half(lYN))) - (g1 + max(hp, half(lY))) < ps:
        raise ValueError("row-2 poly runs / load gates closer than poly.2")
    ppA = c.pad(pA, 2)
    ppB = c.pad(pB, 2)
    # ---------------------------------------------------------------- li1
    e = R("li", "licon_enc_dir")
    nli0 = R("ncon", "y0") - e
    pli0 = R("pcon", "y0") - e
    pli1 = R("pcon", "y0") + R("licon", "size") + e
    row2_0, row2_1 = R("pc", "row2_y0"), R("pc", "row2_y0") + R("licon", "size")
    ty = track_y(2)                                             # y-track inside the row-1 pads
    # Y_N column: n contact -> row-2 pad A -> M4 mcon
    colYN = c.li(xYN - hl, nli0, xYN + hl, pli1)
    # Y column: n contact -> row-2 band, widened right over track 6
    tY = track_x(6)
    colY = (xY - hl, nli0, max(xY + hl, tY + hl), row2_1)
    c.li(*colY)
    # Y run in the row-2 band from pad B to the Y p drain
    c.li(xa - hl, row2_0, ppB[2], row2_1)
    c.li(xa - hl, row2_0, xa + hl, pli0)
    # input pads widened over their tracks
    pins_in = {}
    for nm, k in (("A2", 0), ("A1", 1), ("B1", 3), ("A1_N", 4), ("B1_N", 5), ("A2_N", 7)):
        p = pads[nm]
        t = track_x(k)
        box = (min(p[0], t - hl), p[1], max(p[2], t + hl), p[3])
        c.li(*box)
        pins_in[nm] = (box, t)
    if pins_in["A2"][0][0] < R("cell", "li_margin"):
        raise ValueError("A2 pin li too close to the cell edge")
    order = [pins_in["A2"][0], pins_in["A1"][0], (colYN.left, 0, colYN.right, 0),
             pins_in["B1"][0], pins_in["A1_N"][0], pins_in["B1_N"][0], colY, pins_in["A2_N"][0]]
    for a, b in zip(order, order[1:]):
        if b[0] - a[2] < R("li", "space"):
            raise ValueError(f"li.3 between {a} and {b}")
    if sites * SITE - pins_in["A2_N"][0][2] < R("cell", "li_margin"):
        raise ValueError("A2_N pin li too close to the cell edge")
    # ---------------------------------------------------------------- met1
    m4 = R("m1ch", "M4")
    msz = R("mcon", "size")
    # output stage right of the core: q (Y column) on M1 -> Y_N; q_n on M4, extended
    # and dropped to the row-2 level at the stage -> Y
    st = outstage.draw(c, sites * SITE, "right", out_m="Y_N", out_t="Y", fingers=fingers)
    hw = half(R("m1", "width"))
    c.mcon(xYN, m4), c.mcon(xb, m4), c.m1_h(m4 + half(msz), xYN, st["g_t"] + hw)
    c.m1_v(st["g_t"], st["y_t"] + half(msz), m4 + half(msz) + hw)
    c.mcon(xY, st["y_m"])
    c.m1_h(st["y_m"] + half(msz), xY, st["g_m"])
    # ---------------------------------------------------------------- pins
    for nm, (box, t) in pins_in.items():
        c.track_pin(nm, box, t, ty)
    return c
