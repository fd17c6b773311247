"""DCVSL xor3 (full-adder sum): Y = A^B^C, Y_N = ~Y; inputs A/A_N, B/B_N, C/C_N.

Circuit (12 nfet_01v8 + 2 pfet_01v8_hvt, pull-down stacks three deep):
  tree on B/C:  X1 falls when B&C or B_N&C_N (xnor), X2 when B_N&C or B&C_N (xor),
                four stacks of two (the xor2 pattern, each stack its own mid node);
  steering:     Y  <- A_N -> X1,  Y  <- A -> X2,
                Y_N <- A  -> X1,  Y_N <- A_N -> X2;
  loads:        two cross-coupled pfet_01v8_hvt loads, each a series stack of
                rules.pstack gates (one gate net, no contact between them).
The Euler circuit of the pull-down graph is cut at X1, so the whole n network is
ONE diffusion strip with X1 at both ends and at the junction of the two halves:

   X1 | A_N | Y | A | X2 | A_N | Y_N | A | X1 | B m C | VSS | C m B_N | X2 | B m C_N | VSS | C_N m B_N | X1
   c0   g1   c1  g2  c2   g3    c3   g4  c4   h1   h2   d1   h3   h4   d2   h5   h6   d3   h7   h8   d4

Wiring (every net in one layer per stretch, nothing crosses):
  X1   met1 channel M0: n-contact mcons at c4, d4 and (through an li stub) left of c0
  X2   met1 at the row-2 level (mcon on li columns at c2, d2, bottom = pc.row2_y0)
  A    met1 channel M1 between the row-1 pads of g2, g4
  A_N  poly run in the row-2 band g1 -> g3 (pad on g1 only)
  B    poly run in the row-2 band h1 -> h5 (pad on h5 only)
  B_N  met1 channel M4 between li stubs raised from the row-1 pads of h4, h8
  C, C_N  poly bars across the VSS contacts d1, d3 with one pad each (xor2 trick)
  Y    li column c1 -> li in the row-2 band, left to the pmos
  Y_N  li column c3 -> met1 channel M4, left to the pmos
The pmos sit left of the n strip in ONE island  Y | YN-gates | VPWR | Y-gates | Y_N  (each
load's gates joined by a poly bar under the pdiff) whose stacks drop straight to row-1 poly
pads (no ndiff below them): the Y-gate pad is tied by an li stub to the Y row-2 li, the
Y_N-gate pad by mcon + a met1 jog to the Y_N M4 channel.
Every x is derived from rule-table distances; g1 sits on an hd track (A_N pin).

This script draws the unbuffered cell nt_dcv__xor3u_1 (u: the ratioed rails
are the output pins; the adder macro's dense tile uses it) and, through
draw(name, stage=True), the buffered nt_dcv__xor3_1: the same drawing shifted
right, its rails internal nets q (= Y) / q_n (= Y_N), and the static output
stage of nesttile.outstage on the left (Y = inverted q_n, fed on M1 from the
G_L pad; Y_N = inverted q, fed at the row-2 level from the D_L column).
"""
from nesttile import outstage
from nesttile.geom import Cell, half, SITE, contact_gate, diff_end, stack_pitch, track_y
from nesttile.rules import R, pload, pstack

WN = 420          # nfet width (stacks of three)
WP = 420          # pfet_01v8_hvt load width (below 0.42 Magic extracts special_pfet_01v8_hvt);
                  # load gate lengths and series gate counts: rules.pload, rules.pstack (issue 5)


def on_track(x):
    """Smallest hd x-track >= x."""
    t0 = R("track", "x0")
    k = -(-(x - t0) // SITE)
    return t0 + k * SITE


def build(name="nt_dcv__xor3u_1"):
    return draw(name, stage=False)


def draw(name, stage, fingers=1):
    """stage=False: rails Y / Y_N are the pins; stage=True: rails q / q_n are
    internal and the output stage (left of the core) drives Y / Y_N."""
    short = name.split("__", 1)[1]
    rY, rYN = ("q", "q_n") if stage else ("Y", "Y_N")
    off = outstage.sites(fingers) * SITE if stage else 0       # the core starts here
    cg = contact_gate()                                        # contact centre to gate centre
    de = diff_end()
    hl = half(R("li", "width"))
    hp = half(R("poly", "width"))
    hc = half(R("licon", "size"))
    li_clear = 2 * hl + R("li", "space")                      # li column to a gate's row-1 li pad
    pad_h = hc + R("licon", "poly_enc")                       # row-1 poly pad half width
    pad_pitch = 2 * pad_h + R("poly", "space")                # row-1 pad to row-1 pad
    gate_pad = pad_h + R("poly", "space") + hp                # gate line (or bar edge) to a row-1 pad
    poly_pitch = R("poly", "width") + R("poly", "space")      # uncontacted series gates
    m1e = R("m1", "mcon_enc")
    mp = hc + R("m1", "mcon_enc_dir")                         # half length of an mcon pad (along its long side)
    msz = R("mcon", "size")
    lm = R("li", "space")
    m1s = R("m1", "space")

    # ------------------------------------------------------------ x plan
    # pmos island (left): D_L(Y) | G_L (gates Y_N) | V | G_R (gates Y) | D_R(Y_N);
    # G_L, G_R are the centres of the two load stacks (rules.pstack series gates of
    # length rules.pload, stack_pitch apart; pad and neck at the centre): G_L drives Y,
    # G_R drives Y_N.  G_R's row-1 pad keeps pad_pitch to g1's pad, G_L/G_R pads keep pad_pitch.
    lY, lYN = pload(short, rY), pload(short, rYN)
    nY, nYN = pstack(short, rY), pstack(short, rYN)
    sY, sYN = (nY - 1) * stack_pitch(lY), (nYN - 1) * stack_pitch(lYN)   # outer gate to outer gate
    cgY, cgYN = half(sY) + contact_gate(lY), half(sYN) + contact_gate(lYN)   # centre to contact
    eY, eYN = half(sY) + max(hp, half(lY)), half(sYN) + max(hp, half(lYN))   # centre to poly edge
    half_vL = max(cgY, -(-pad_pitch // 2))                     # G_L to V
    half_vR = max(cgYN, -(-pad_pitch // 2))                    # V to G_R
    # G_R to g1: row-1 pads pad_pitch apart, and G_R's gates (wide from the row-2 band
    # up) poly.2 clear of g1's gate, which rises to the A_N run in the row-2 band
    gr_g1 = max(pad_pitch, eYN + R("poly", "space") + hp)
    gr_g1 = -(-gr_g1 // R("grid", "mfg")) * R("grid", "mfg")
    left_need = off + R("cell", "diff_margin") + de + cgY + half_vL + half_vR + gr_g1   # g1 - (cell edge)
    g1 = on_track(left_need)                                   # A_N pad on a track (pin)
    c0 = g1 - cg                                               # X1
    c1 = g1 + li_clear                                         # Y column
    g2 = c1 + li_clear                                         # A (pad, M1)
    c2 = g2 + li_clear                                         # X2 column
    g3 = c2 + cg                                               # A_N (no pad, poly run)
    c3 = g3 + cg                                               # Y_N column
    g4 = c3 + li_clear                                         # A (pad, M1)
    c4 = g4 + cg                                               # X1
    h1 = c4 + cg                                               # B (no pad, poly run)
    assert h1 - g4 >= gate_pad
    h2 = h1 + poly_pitch                                       # C (bar)
    d1 = h2 + cg                                               # VSS, C pad on the bar
    h3 = d1 + cg                                               # C (bar)
    h4 = h3 + gate_pad                                         # B_N (pad)
    d2 = h4 + li_clear                                         # X2 column
    h5 = d2 + li_clear                                         # B (pad)
    h6 = h5 + gate_pad                                         # C_N (bar)
    d3 = h6 + cg                                               # VSS, C_N pad on the bar
    h7 = d3 + cg                                               # C_N (bar)
    h8 = h7 + gate_pad                                         # B_N (pad)
    d4 = h8 + cg                                               # X1
    G_R = g1 - gr_g1
    V = G_R - half_vR
    G_L = V - half_vL
    D_L = G_L - cgY
    D_R = G_R + cgYN
    if (G_R - eYN) - (G_L + eY) < R("poly", "space"):
        raise ValueError("load gates closer than poly.2")
    assert D_L - de >= off + R("cell", "diff_margin")
    right = d4 + de + R("cell", "diff_margin")
    sites = -(-right // SITE)

    c = Cell(name, sites)
    c.frame()
    e = R("li", "licon_enc_dir")
    nli0 = R("ncon", "y0") - e
    nli1 = R("ncon", "y0") + R("licon", "size") + e
    pli1 = R("pcon", "y0") + R("licon", "size") + e
    r2y0 = R("pc", "row2_y0")                                 # row-2 level (li band, X2 met1)
    r2y1 = r2y0 + R("licon", "size")
    r2b = Cell.pad_bottom(2)                                  # poly runs in the row-2 band
    r2t = r2b + R("poly", "width")
    top1, bot1 = Cell.pad_top(1), Cell.pad_bottom(1)
    m0, m1, m4 = R("m1ch", "M0"), R("m1ch", "M1"), R("m1ch", "M4")

    # ------------------------------------------------------------ nmos
    c.diff("n", c0 - de, d4 + de, WN)
    for g in (g1, g3, h1, h5):                                 # gates reaching a row-2 poly run
        c.gate("n", g, WN, to=r2t)
    for g in (g2, g4, h2, h3, h4, h6, h7, h8):
        c.gate("n", g, WN, to=top1)
    c.rect("poly.drawing", g1 - hp, r2b, g3 + hp, r2t)         # A_N run
    c.rect("poly.drawing", h1 - hp, r2b, h5 + hp, r2t)         # B run
    c.rect("poly.drawing", h2 - hp, bot1, h3 + hp, top1)       # C bar
    c.rect("poly.drawing", h6 - hp, bot1, h7 + hp, top1)       # C_N bar
    pads = {x: c.pad(x, 1) for x in (g1, g2, g4, h4, h5, h8, d1, d3)}
    for x in (c0, c1, c2, c3, c4, d2, d4):
        c.dcon("n", x, WN)
    for x in (d1, d3):
        c.dcon("n", x, WN, rail=True)

    # ------------------------------------------------------------ pmos
    c.diff("p", D_L - de, D_R + de, WP)
    for g, l, n, sp in ((G_L, lY, nY, sY), (G_R, lYN, nYN, sYN)):
        if n == 1:
            c.gate("p", g, WP, to=bot1, l=l)
        else:
            c.gate_stack([g - half(sp) + k * stack_pitch(l) for k in range(n)], WP, to=bot1, l=l, neck=g)
    for g in (G_L, G_R):                                       # row-1 pads: no ndiff below them
        c.pad(g, 1)
    c.dcon("p", D_L, WP)
    c.dcon("p", V, WP, rail=True)
    c.dcon("p", D_R, WP)

    # ------------------------------------------------------------ li1
    # X1: li stub from c0 to the left, where its M0 mcon keeps clear of the A_N pin
    # (right of the Y_N met1 jog at G_L, left of an mcon landing on the A_N pin at g1)
    xm = G_L + hc + m1e + m1s + mp
    if xm + mp + m1s + mp > g1:
        raise ValueError("no room for the X1 M0 mcon between the Y_N jog and the A_N pin")
    c.li(xm - hl, nli0, c0 + hl, nli1)
    # Y: column c1 (to a flag on y-track 1.53) + row-2 li to the pmos (D_L column, G_R pad)
    ty_y = track_y(4)
    tx_y = on_track(c1)
    y_flag = (c1 - hl, ty_y - hl, tx_y + hl, ty_y + hl)
    c.li(c1 - hl, nli0, c1 + hl, ty_y + hl)
    if not stage:
        c.li(*y_flag)
    c.li(D_L - hl, r2y0, c1 + hl, r2y1)
    c.li(D_L - hl, r2y0, D_L + hl, pli1)
    c.li(G_R - hl, bot1, G_R + hl, r2y1)
    # X2 columns up to the row-2 level
    for x in (c2, d2):
        c.li(x - hl, nli0, x + hl, r2y1)
    # Y_N column up to M4 (+ a flag on y-track 1.87 for the pin window)
    c.li(c3 - hl, nli0, c3 + hl, pli1)
    ty_yn = track_y(5)
    tx_yn = on_track(c3 - SITE // 2)                           # nearest track; nothing else in li up there
    yn_flag = (min(tx_yn - hl, c3 - hl), ty_yn - hl, max(tx_yn + hl, c3 + hl), ty_yn + hl)
    if not stage:
        c.li(*yn_flag)
    # B_N stubs from the row-1 pads up to M4
    m4top = m4 + msz
    for x in (h4, h8):
        c.li(x - hl, bot1, x + hl, m4top)

    # widened pin pads (row-1 li), each reaching an hd track
    def widen(x, t):
        p = pads[x]
        box = (min(p[0], t - hl), p[1], max(p[2], t + hl), p[3])
        c.li(*box)
        return box

    ty = track_y(2)                                            # 0.85: inside the row-1 pads
    pin_a_n = pads[g1]
    t_a = on_track(g4)
    pin_a = widen(g4, t_a)
    t_b = on_track(h5)                                         # the pad cannot grow left (X2 column)
    pin_b = widen(h5, t_b)
    t_bn = on_track(h8)
    pin_bn = widen(h8, t_bn)
    # C / C_N: nearest track left of the pad (keeps the landing clear of the c4 M0 pad)
    t_c = on_track(d1 - SITE // 2 - hl)
    pin_c = widen(d1, t_c)
    t_cn = on_track(d3 - SITE // 2 - hl)
    if t_b + hl + lm > min(pads[d3][0], t_cn - hl):
        raise ValueError("B and C_N pin pads closer than li.3")
    pin_cn = widen(d3, t_cn)

    # ------------------------------------------------------------ met1
    hw = half(R("m1", "width"))
    # X1 on M0
    X1 = [c.mcon(x, m0) for x in (xm, c4, d4)]
    X1.append(c.m1_h(m0 + half(msz), xm, d4))
    # X2 at the row-2 level
    X2 = [c.mcon(x, r2y0) for x in (c2, d2)]
    X2.append(c.m1_h(r2y0 + half(msz), c2, d2))
    # A on M1
    A = [c.mcon(x, m1) for x in (g2, g4)]
    A.append(c.m1_h(m1 + half(msz), g2, g4))
    # Y_N on M4: c3 column, D_R contact, and a met1 jog down to the G_L pad (M1)
    YN = [c.mcon(x, m4) for x in (c3, D_R)]
    YN.append(c.mcon(G_L, m1, horizontal=False))
    YN.append(c.m1_h(m4 + half(msz), G_L - hw, c3))
    YN.append(c.m1_v(G_L, m1 + half(msz), m4 + half(msz) + hw))
    # B_N on M4
    BN = [c.mcon(x, m4) for x in (h4, h8)]
    BN.append(c.m1_h(m4 + half(msz), h4, h8))

    if stage:
        # output stage left of the core: q_n (G_L pad, M1) -> Y, q (D_L column, row 2) -> Y_N
        st = outstage.draw(c, off, "left", out_m="Y", out_t="Y_N", fingers=fingers)
        c.m1_h(st["y_m"] + half(msz), st["g_m"], G_L)
        c.mcon(D_L, st["y_t"])
        c.m1_h(st["y_t"] + half(msz), st["g_t"], D_L)

    # ------------------------------------------------------------ pins
    c.track_pin("A_N", pin_a_n, g1, ty)
    c.track_pin("A", pin_a, t_a, ty)
    c.track_pin("B", pin_b, t_b, ty)
    c.track_pin("B_N", pin_bn, t_bn, ty)
    c.track_pin("C", pin_c, t_c, ty)
    c.track_pin("C_N", pin_cn, t_cn, ty)
    if not stage:
        c.track_pin("Y", y_flag, tx_y, ty_y)
        c.track_pin("Y_N", yn_flag, tx_yn, ty_yn)
        c.m1_pin("Y_N", YN)
    c.m1_pin("A", A)
    c.m1_pin("B_N", BN)
    return c
