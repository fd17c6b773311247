"""DCVSL majority-of-3 (full-adder carry): Y = AB | AC | BC, Y_N = ~Y.

This script draws the unbuffered cell nt_dcv__maj3u_1 (u: the ratioed
cross-coupled rails are the output pins; the adder macro's dense tile uses
it) and, through draw(name, stage=True), the core of the buffered
nt_dcv__maj3_1: the same drawing with the rails as internal nets q (= Y) /
q_n (= Y_N) and the static output stage of nesttile.outstage on the right
(Y = inverted q_n, Y_N = inverted q).

Pull-down trees, 10 nfet_01v8 in ONE diffusion strip, each tree in the form
(A|B) & (C | A&B), which lets two same-input gates sit side by side:
   Y_N low:  Y_N -C- m ; m -(A || B)- VGND ; Y_N -A- k -B- m
   Y   low:  Y   -C_N- m' ; m' -(A_N || B_N)- VGND ; Y -A_N- k' -B_N- m'
Strip (x ->):
   VGND |B| m |B| k |A| Y_N |C| m |A| VGND |A_N| m' |C_N| Y |A_N| k' |B_N| m' |B_N| VGND
k, k' are uncontacted series nodes; m and m' are joined on met1 channel M0.
 - B, B_N: the two adjacent gates share one row-1 poly bar and pad (at the
   cell ends, so the pin lands clear of the M0 via pads).
 - A, A_N: the two gates (either side of C / C_N) are joined by a poly bar in
   the row-2 band; the pad sits on the gate next to the middle VGND contact.
 - A, A_N, C, C_N pins: row-1 li pads stretched up to the 1.19 um track (the
   0.85 track sits over M0 via pads there).
Loads: two cross-coupled pfet_01v8_hvt at the two cell ends (row-2 band is
free there): P_YN (drain Y_N, gate Y) on the left, P_Y (drain Y, gate Y_N) on
the right; each is a series stack of rules.pstack gates over one pdiff (no
contact between them, joined by a poly bar under the pdiff). Each drain ties to its output column by li in the p-contact band;
Y reaches P_YN's gate on met1 channel M4, Y_N reaches P_Y's gate on a met1
run just above the row-2 band.
Every x below is derived from rule-table distances; pins snap to hd tracks.
"""
from nesttile import outstage
from nesttile.geom import Cell, half, SITE, contact_gate, diff_end, stack_pitch, track_y
from nesttile.rules import R, pload, pstack

WN = 420          # nfet width (all pull-down devices)
WP = 420          # pfet_01v8_hvt load width (below 0.42 Magic extracts special_pfet_01v8_hvt);
                  # load gate lengths and series gate counts: rules.pload, rules.pstack (issue 5)


def on_track(x):
    """Smallest hd x-track >= x."""
    t0 = R("track", "x0")
    k = -(-(x - t0) // SITE)
    return t0 + k * SITE


def build(name="nt_dcv__maj3u_1"):
    return draw(name, stage=False)


def draw(name, stage, fingers=1):
    """stage=False: rails Y / Y_N are the pins; stage=True: rails q / q_n are
    internal and the output stage (fingers per inverter) drives Y / Y_N."""
    short = name.split("__", 1)[1]
    rY, rYN = ("q", "q_n") if stage else ("Y", "Y_N")
    cg = contact_gate()
    de = diff_end()
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    hc = half(R("licon", "size"))
    lsp = R("li", "space")
    psp = R("poly", "space")
    li_clear = 2 * hl + lsp                                    # li column to a gate's li pad
    pad1 = hc + R("licon", "poly_enc")                         # row-1 poly pad half width (x)
    pad2 = hc + R("licon", "poly_enc_dir")                     # row-2 poly pad half width (x)
    pli2 = hc + R("li", "licon_enc_dir")                       # row-2 li pad half width (x)
    bot1, top1 = Cell.pad_bottom(1), Cell.pad_top(1)
    bot2, top2 = Cell.pad_bottom(2), Cell.pad_top(2)
    bar2_top = bot2 + R("poly", "width")                       # row-2 poly bar (A, A_N)
    e = R("li", "licon_enc_dir")
    li1_bot = R("pc", "row1_y0") - e                           # row-1 li pad
    ty_hi = track_y(3)                                         # 1.19 um pin track
    ext_top = ty_hi + hl                                       # li stretched up to hold it
    ty_lo = track_y(2)                                         # 0.85 um pin track
    nli0 = R("ncon", "y0") - e
    pli0 = R("pcon", "y0") - e
    pli1 = R("pcon", "y0") + R("licon", "size") + e

    lYN, lY = pload(short, rYN), pload(short, rY)                # load gate lengths
    nYN, nY = pstack(short, rYN), pstack(short, rY)              # series gates per load
    sYN, sY = (nYN - 1) * stack_pitch(lYN), (nY - 1) * stack_pitch(lY)     # outer gate to outer gate
    # p1, p2 below are the stack centres: centre to contact, centre to the outer poly edge
    cgYN, cgY = half(sYN) + contact_gate(lYN), half(sY) + contact_gate(lY)
    eYN, eY = half(sYN) + max(hp, half(lYN)), half(sY) + max(hp, half(lY))
    # ------------------------------------------------ left load block (P_YN)
    xpl = max(R("cell", "poly_margin") + pad2, R("cell", "li_margin") + pli2)   # gate pad
    v1 = xpl + hc + R("licon", "pc_pdiff_space") + de                           # VPWR contact
    p1 = v1 + cgYN                                                              # gate
    d1 = p1 + cgYN                                                              # drain (Y_N)
    # ------------------------------------------------ nmos strip
    c0 = R("cell", "diff_margin") + de                         # VGND
    g0 = c0 + cg                                               # B (pad)
    c1 = g0 + cg                                               # m
    g1 = c1 + cg                                               # B (row-1 bar)
    g2 = max(g1 + 2 * hp + psp,                                # A (row-2 bar); k uncontacted
             p1 + eYN + psp + hp)                              # clear of P_YN's gates and row-2 poly
    c2 = g2 + cg                                               # Y_N column
    g3 = c2 + li_clear                                         # C
    tC = on_track(c2 + hl + lsp + hl)                          # C pin track
    cR = max(g3, tC) + hl                                      # C li right edge
    g4 = max(g3 + 2 * cg, g3 + 2 * pad1 + psp, cR + lsp + hl)  # A (pad)
    c3 = g3 + cg                                               # m
    tA = on_track(cR + lsp + hl)
    aR = max(g4, tA) + hl
    g5 = max(g4 + 2 * cg, g4 + 2 * pad1 + psp, aR + lsp + hl)  # A_N (pad)
    c4 = g4 + cg                                               # VGND
    tAN = on_track(aR + lsp + hl)
    anR = max(g5, tAN) + hl
    g6 = max(g5 + 2 * cg, g5 + 2 * pad1 + psp, anR + lsp + hl)  # C_N
    c5 = g5 + cg                                               # m'
    tCN = on_track(anR + lsp + hl)
    cnR = max(g6, tCN) + hl
    c6 = max(g6 + li_clear, cnR + lsp + hl)                    # Y column
    g7 = c6 + cg                                               # A_N (row-2 bar)
    g8 = g7 + 2 * hp + psp                                     # B_N (row-1 bar); k' uncontacted
    c7 = g8 + cg                                               # m'
    g9 = c7 + cg                                               # B_N (pad)
    c8 = g9 + cg                                               # VGND
    tBN = on_track(g9 + hl)                                    # B_N pin track (toward the edge)
    # ------------------------------------------------ right load block (P_Y)
    right = max(c8 + de + R("cell", "diff_margin"), tBN + hl + R("cell", "li_margin"))
    # the P_Y block must clear the A_N bar: p2 poly >= poly.2 from it
    p2_min = g7 + hp + psp + eY
    sites = -(-right // SITE)
    while True:
        W = sites * SITE
        xpr = W - xpl
        v2 = xpr - (hc + R("licon", "pc_pdiff_space") + de)
        p2 = v2 - cgY
        d2 = p2 - cgY
        if p2 >= p2_min and d2 - de >= c6 + hl:      # drain strap li right of the Y column
            break
        sites += 1

    c = Cell(name, sites + (outstage.sites(fingers) if stage else 0))
    c.frame()
    # ---------------------------------------------------------------- nmos
    c.diff("n", c0 - de, c8 + de, WN)
    for x in (c0, c4, c8):
        c.dcon("n", x, WN, rail=True)
    for x in (c1, c2, c3, c5, c6, c7):
        c.dcon("n", x, WN)
    for g in (g0, g1, g3, g6, g8, g9):
        c.gate("n", g, WN, to=top1)
    for g in (g2, g4, g5, g7):
        c.gate("n", g, WN, to=bar2_top)
    # row-1 bars: B (g0,g1) and B_N (g8,g9)
    c.rect("poly.drawing", g0 - hp, bot1, g1 + hp, top1)
    c.rect("poly.drawing", g8 - hp, bot1, g9 + hp, top1)
    # row-2 bars: A (g2,g4) and A_N (g5,g7)
    c.rect("poly.drawing", g2 - hp, bot2, g4 + hp, bar2_top)
    c.rect("poly.drawing", g5 - hp, bot2, g7 + hp, bar2_top)
    pads = {g: c.pad(g, 1) for g in (g0, g3, g4, g5, g6, g9)}
    # ---------------------------------------------------------------- pmos
    for (vx, px, dx, l, n, sp) in ((v1, p1, d1, lYN, nYN, sYN), (v2, p2, d2, lY, nY, sY)):
        c.diff("p", min(vx, dx) - de, max(vx, dx) + de, WP)
        if n == 1:
            c.gate("p", px, WP, to=bot2, l=l)
        else:
            c.gate_stack([px - half(sp) + k * stack_pitch(l) for k in range(n)], WP, to=bot2, l=l, neck=px)
        c.dcon("p", vx, WP, rail=True)
        c.dcon("p", dx, WP)
    c.rect("poly.drawing", xpl, bot2, p1 + hp, top2)
    c.rect("poly.drawing", p2 - hp, bot2, xpr, top2)
    ppl = c.pad(xpl, 2)                # P_YN gate (Y)
    ppr = c.pad(xpr, 2)                # P_Y gate (Y_N)
    # ---------------------------------------------------------------- li
    colYN = c.li(c2 - hl, nli0, c2 + hl, pli1)
    colY = c.li(c6 - hl, nli0, c6 + hl, pli1)
    c.li(d1 - hl, pli0, c2 + hl, pli1)                 # P_YN drain -> Y_N column
    c.li(c6 - hl, pli0, d2 + hl, pli1)                 # Y column -> P_Y drain
    m4 = R("m1ch", "M4")
    msz = R("mcon", "size")
    stub = c.li(xpl - hl, ppl[1], xpl + hl, m4 + msz)  # P_YN gate pad up to channel M4
    # ---------------------------------------------------------------- met1
    m0 = R("m1ch", "M0")
    hw = half(R("m1", "width"))
    c.mcon(c1, m0); c.mcon(c3, m0); c.m1_h(m0 + half(msz), c1, c3)      # m
    c.mcon(c5, m0); c.mcon(c7, m0); c.m1_h(m0 + half(msz), c5, c7)      # m'
    # Y on M4: Y column -> P_YN gate stub
    Y = [c.mcon(xpl, m4), c.mcon(c6, m4), c.m1_h(m4 + half(msz), xpl, c6)]
    # Y_N: mcon on the column and on P_Y's gate pad in the row-2 band, joined by a
    # run kept met1.2 below the M4 via pads
    y2 = R("pc", "row2_y0")
    a = c.mcon(c2, y2)
    b = c.mcon(xpr, y2)
    run_top = m4 - R("m1", "mcon_enc") - R("m1", "space")
    YN = [a, b]
    if stage:
        # output stage right of the core: q_n (this run, extended) feeds the gate
        # contacted in row 2 (drives Y); q leaves its column on M1 for the other (Y_N)
        st = outstage.draw(c, sites * SITE, "right", out_m="Y_N", out_t="Y", fingers=fingers)
        YN.append(c.m1(c2, run_top - 2 * hw, st["g_t"], run_top))
        Y += [c.mcon(c6, st["y_m"]), c.m1_h(st["y_m"] + half(msz), c6, st["g_m"])]
    else:
        YN.append(c.m1(c2, run_top - 2 * hw, xpr, run_top))
    # ---------------------------------------------------------------- pins
    def stretch(g, t, y1=ext_top):
        """Row-1 pad of gate g widened to hold track t and stretched up to y1."""
        box = (min(g, t) - hl, li1_bot, max(g, t) + hl, y1)
        c.li(*box)
        return box

    bl = stretch(g0, R("track", "x0"), pads[g0][3])
    c.track_pin("B", bl, R("track", "x0"), ty_lo)
    bnl = stretch(g9, tBN, pads[g9][3])
    c.track_pin("B_N", bnl, tBN, ty_lo)
    for nm, g, t in (("C", g3, tC), ("A", g4, tA), ("A_N", g5, tAN), ("C_N", g6, tCN)):
        c.track_pin(nm, stretch(g, t), t, ty_hi)
    # outputs: columns widened at the 1.19 track
    tYN = on_track(c2) - SITE if on_track(c2) != c2 else c2
    tY = on_track(c6)
    if not stage:
        ynl = (tYN - hl, ty_hi - hl, c2 + hl, ty_hi + hl)
        c.li(*ynl)
        c.track_pin("Y_N", ynl, tYN, ty_hi)
        yl = (c6 - hl, ty_hi - hl, tY + hl, ty_hi + hl)
        c.li(*yl)
        c.track_pin("Y", yl, tY, ty_hi)
        c.m1_pin("Y", Y)
        c.m1_pin("Y_N", YN)
    c.xplan = dict(c0=c0, g0=g0, c1=c1, g1=g1, g2=g2, c2=c2, g3=g3, c3=c3, g4=g4, c4=c4, g5=g5,
                   c5=c5, g6=g6, c6=c6, g7=g7, g8=g8, c7=c7, g9=g9, c8=c8,
                   xpl=xpl, v1=v1, p1=p1, d1=d1, d2=d2, p2=p2, v2=v2, xpr=xpr,
                   tracks=dict(B=R("track", "x0"), C=tC, A=tA, A_N=tAN, C_N=tCN, B_N=tBN, Y_N=tYN, Y=tY))
    return c
