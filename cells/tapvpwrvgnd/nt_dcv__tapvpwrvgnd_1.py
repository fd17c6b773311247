"""Well tap, one site: p+ tap to VGND in the pwell, n+ tap to VPWR in the nwell.

Implants: nsdm strip at the bottom edge and psdm strip at the top edge, as in
every other cell, so implant layers stay continuous across row edges wherever
tapcell puts the taps; the p+ and n+ taps sit between them with their own
psdm / nsdm islands (nsd.5a / psd.5a enclosure).
"""
from nesttile.geom import Cell, half, snap, H
from nesttile.rules import R


def tap_height():
    h = 2 * R("licon", "tap_enc_dir") + R("licon", "size")        # licon.7
    while R("tapcell", "tap_w") * h < R("tap", "min_area"):        # nsd.10b / psd.10b
        h += R("grid", "mfg")
    return h


def _tap(c, y0, h, rail):
    x, tw, hc = R("track", "x0"), R("tapcell", "tap_w"), half(R("licon", "size"))
    c.rect("tap.drawing", x - half(tw), y0, x + half(tw), y0 + h)
    cy = y0 + snap((h - R("licon", "size")) // 2)
    c.rect("licon1.drawing", x - hc, cy, x + hc, cy + R("licon", "size"))
    e, lw = R("li", "licon_enc_dir"), half(R("rail", "li_width"))
    if rail == "VGND":
        c.li(x - hc, -lw, x + hc, cy + R("licon", "size") + e)
    else:
        c.li(x - hc, cy - e, x + hc, H + lw)


def build(name="nt_dcv__tapvpwrvgnd_1"):
    c = Cell(name, 1)
    c.frame(devices=False)
    W, h, sdm = c.W, tap_height(), R("sdm", "diff_enc")
    c.rect("nsdm.drawing", 0, 0, W, R("tapcell", "nsdm_y1"))
    # p+ tap
    p0 = R("tapcell", "nsdm_y1") + sdm
    if p0 + h + R("ptap", "nwell_space") > R("nwell", "y0"):
        raise ValueError("p tap too close to the nwell (difftap.11)")
    c.rect("psdm.drawing", 0, R("tapcell", "nsdm_y1"), W, p0 + h + sdm)
    _tap(c, p0, h, "VGND")
    # n+ tap
    n0 = R("tapcell", "ntap_y0")
    if n0 + h + sdm > R("tapcell", "psdm_y0"):
        raise ValueError("n tap implant overlaps the top psdm strip")
    c.rect("nsdm.drawing", 0, n0 - sdm, W, R("tapcell", "psdm_y0"))
    c.rect("psdm.drawing", 0, R("tapcell", "psdm_y0"), W, H)
    _tap(c, n0, h, "VPWR")
    return c
