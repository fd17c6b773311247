"""Well tap: p+ tap to VGND at the bottom, n+ tap in the nwell to VPWR at the top."""
from nesttile.geom import Cell, half, snap, H
from nesttile.rules import R


def build(name="nt_dcv__tapvpwrvgnd_1"):
    c = Cell(name, 1)
    c.frame(devices=False)
    x = R("track", "x0")
    tw, hc = R("tapcell", "tap_w"), half(R("licon", "size"))
    enc, sdm = R("licon", "tap_enc_dir"), R("sdm", "diff_enc")
    tap_h = 2 * enc + R("licon", "size")
    while (tw * tap_h) < R("tap", "min_area"):   # nsd.10b / psd.10b
        tap_h += R("grid", "mfg")
    # p+ tap, inside the row so the implant never crosses the row edge
    y0 = R("nsdm", "y0") + sdm
    c.rect("tap.drawing", x - half(tw), y0, x + half(tw), y0 + tap_h)
    c.rect("psdm.drawing", 0, R("nsdm", "y0"), c.W, y0 + tap_h + sdm)
    cy = y0 + snap((tap_h - R("licon", "size")) // 2)
    c.rect("licon1.drawing", x - hc, cy, x + hc, cy + R("licon", "size"))
    c.li(x - hc, -half(R("rail", "li_width")), x + hc, cy + R("licon", "size") + R("li", "licon_enc_dir"))
    # n+ tap in the nwell
    y1 = R("psdm", "y1") - sdm
    c.rect("tap.drawing", x - half(tw), y1 - tap_h, x + half(tw), y1)
    c.rect("nsdm.drawing", 0, y1 - tap_h - sdm, c.W, R("psdm", "y1"))
    cy = y1 - tap_h + snap((tap_h - R("licon", "size")) // 2)
    c.rect("licon1.drawing", x - hc, cy, x + hc, cy + R("licon", "size"))
    c.li(x - hc, cy - R("li", "licon_enc_dir"), x + hc, H + half(R("rail", "li_width")))
    return c
