"""Decoupling capacitor, 3 sites (draw() also serves decap_6).

nfet_01v8 with its gate on VPWR and source/drain on VGND, pfet_01v8_hvt with
its gate on VGND and source/drain on VPWR: both channels are inverted, so the
gate capacitance of each sits between the rails. No signal pins.

x-plan (both bands): cL (contact) | long gate, L from the contact spacing | cR (contact)
  nmos: cL, cR on VGND (li to the VGND rail); pmos: cL, cR on VPWR (li to the VPWR rail)
  nmos gate: poly pad at the left end of the gate, in row 1; li bridge to a
    column at cL that rises into the pmos cL strap (VPWR).
  pmos gate: poly run down from the right end of the gate to a pad above the
    nmos gate (poly.2 clear of its endcap and of the nmos pad), far below the
    pdiff (licon.9 + psdm.5a); li column at cR down into the nmos cR strap (VGND).
No met1 besides the rails.
"""
from nesttile.geom import Cell, half, snap, contact_gate, diff_end
from nesttile.rules import R

W = 420           # nfet and pfet width (band maximum)


def gate_length(sites):
    """Channel length (nm) drawn for a decap of `sites` sites."""
    cl, cr = _contacts(sites)
    return (cr - cl) - 2 * contact_gate() + R("poly", "width")


def _contacts(sites):
    cl = R("cell", "diff_margin") + diff_end()
    return cl, sites * R("row", "site") - cl


def draw(name, sites, pmos_l=None):
    """pmos_l: pmos gate length (nm) centred between the contacts instead of the
    contact-spacing length (whose model may be invalid, see rules 'pdecap')."""
    c = Cell(name, sites)
    c.frame()
    cg, hp = contact_gate(), half(R("poly", "width"))
    hc, hl = half(R("licon", "size")), half(R("li", "width"))
    pe, pd = R("licon", "poly_enc"), R("licon", "poly_enc_dir")
    le = R("li", "licon_enc_dir")
    cl, cr = _contacts(sites)
    g0, g1 = cl + cg - hp, cr - cg + hp          # gate poly x extent
    if g1 - g0 < R("poly", "width"):
        raise ValueError(f"{name}: no room for a gate")
    ec = R("poly", "endcap")
    for k in ("n", "p"):
        c.diff(k, cl - diff_end(), cr + diff_end(), W)
        for x in (cl, cr):
            c.dcon(k, x, W, rail=True)
    ny0, py0 = R("ndiff", "y0"), R("pdiff", "y0")
    n_top = ny0 + W + ec                          # nmos gate poly top
    p_bot = py0 - ec                              # pmos gate poly bottom
    c.rect("poly.drawing", g0, ny0 - ec, g1, n_top)
    pg0, pg1 = g0, g1                             # pmos gate poly x extent
    if pmos_l is not None:
        if pmos_l > g1 - g0 or pmos_l < R("poly", "width"):
            raise ValueError(f"{name}: pmos gate length {pmos_l} outside {R('poly', 'width')}..{g1 - g0}")
        pg0 = snap((cl + cr) // 2 - pmos_l // 2)
        pg1 = pg0 + pmos_l
    c.rect("poly.drawing", pg0, p_bot, pg1, py0 + W + ec)
    # ---- nmos gate pad (row 1) at the left end of the gate
    ph = hc + pe                                  # half width of a poly pad
    xn = g0 + ph
    npad = c.pad(xn, 1)
    # ---- pmos gate pad: right edge on the poly cell margin, poly.2 above the
    # nmos endcap and poly.2 right of the nmos pad
    xp = snap(c.W - R("cell", "poly_margin") - ph)
    if (xp - ph) - (xn + ph) < R("poly", "space"):
        raise ValueError(f"{name}: gate pads closer than poly.2")
    ppoly0 = n_top + R("poly", "space")
    pl0 = ppoly0 + pd                             # licon bottom
    c.rect("poly.drawing", xp - ph, ppoly0, xp + ph, pl0 + R("licon", "size") + pd)
    c.rect("licon1.drawing", xp - hc, pl0, xp + hc, pl0 + R("licon", "size"))
    if pl0 < R("npc", "y0") + R("licon", "npc_enc") or \
            pl0 + R("licon", "size") > R("npc", "y1") - R("licon", "npc_enc"):
        raise ValueError(f"{name}: pmos gate contact outside the npc band")
    if R("psdm", "y0") - (pl0 + R("licon", "size")) < R("licon", "pc_pdiff_space") - R("sdm", "diff_enc"):
        raise ValueError(f"{name}: pmos gate contact too close to psdm")
    # poly run from the pad up to the pmos gate; it overlaps the gate end by a
    # full poly width (poly.1a at the joint) and stays poly.2 above the nmos pad
    run0 = pl0 + R("licon", "size") + pd
    if run0 - Cell.pad_top(1) < R("poly", "space"):
        raise ValueError(f"{name}: poly run to the pmos gate too close to the nmos pad")
    rx0 = min(pg1 - R("poly", "width"), xp - ph)
    c.rect("poly.drawing", rx0, run0, xp + ph, p_bot)
    if p_bot - (pl0 + R("licon", "size") + pd) < 0:
        raise ValueError(f"{name}: pmos pad overlaps the pmos gate")
    # ---- li: VPWR to the nmos gate
    e = R("li", "licon_enc_dir")
    nli_top = R("ncon", "y0") + R("licon", "size") + e
    pli_bot = R("pcon", "y0") - e
    if npad[1] - nli_top < R("li", "space"):
        raise ValueError(f"{name}: row-1 li too close to the n contact strap")
    c.li(cl - hc, npad[1], npad[2], npad[3])            # bridge pad -> cL
    c.li(cl - hc, npad[1], cl + hc, pli_bot)            # column up into the pmos cL strap
    # ---- li: VGND to the pmos gate
    pli = (xp - hc, pl0 - le, xp + hc, pl0 + R("licon", "size") + le)
    c.li(*pli)
    c.li(cr - hc, nli_top - e, cr + hc, pli[3])         # column down into the nmos cR strap
    if pli_bot - pli[3] < R("li", "space"):
        raise ValueError(f"{name}: VGND li too close to the p contact strap")
    if min(cr - hc, pli[0]) - npad[2] < R("li", "space"):
        raise ValueError(f"{name}: VGND li too close to the VPWR bridge")
    if pli[2] > c.W - R("cell", "li_margin"):
        raise ValueError(f"{name}: pmos pad li beyond the cell li margin")
    return c


def build(name="nt_dcv__decap_3"):
    return draw(name, 3, pmos_l=R("pdecap", "decap_3"))
