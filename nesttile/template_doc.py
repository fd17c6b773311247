"""Generate docs/template.md from the rule table: every band and edge of the
row template, and a to-scale text drawing of one row.

    python -m nesttile.template_doc [OUT.md]      (default: stdout)
"""
import sys

from .rules import R, TABLE

STEP = 60           # nm per text line


def bands():
    H = R("row", "height")
    lw, mw = R("rail", "li_width") // 2, R("rail", "m1_width") // 2
    b = [
        ("VGND met1 rail", -mw, mw, "rail.m1_width"),
        ("VGND li1 rail", -lw, lw, "rail.li_width"),
        ("nsdm", R("nsdm", "y0"), R("nsdm", "y1"), "nsdm.y0/y1"),
        ("ndiff (nfet, W <= wmax)", R("ndiff", "y0"), R("ndiff", "y0") + R("ndiff", "wmax"), "ndiff.y0/wmax"),
        ("n contact licon", R("ncon", "y0"), R("ncon", "y0") + R("licon", "size"), "ncon.y0"),
        ("met1 channel M0 (mcon)", R("m1ch", "M0"), R("m1ch", "M0") + R("mcon", "size"), "m1ch.M0"),
        ("met1 channel M1 (mcon)", R("m1ch", "M1"), R("m1ch", "M1") + R("mcon", "size"), "m1ch.M1"),
        ("npc", R("npc", "y0"), R("npc", "y1"), "npc.y0/y1"),
        ("gate contacts row 1 (nmos)", R("pc", "row1_y0"), R("pc", "row1_y0") + R("licon", "size"), "pc.row1_y0"),
        ("nwell (to row edge + ext)", R("nwell", "y0"), H + R("nwell", "top_ext"), "nwell.y0/top_ext"),
        ("hvtp", R("hvtp", "y0"), H + R("nwell", "top_ext"), "hvtp.y0"),
        ("gate contacts row 2 (pmos)", R("pc", "row2_y0"), R("pc", "row2_y0") + R("licon", "size"), "pc.row2_y0"),
        ("psdm", R("psdm", "y0"), R("psdm", "y1"), "psdm.y0/y1"),
        ("pdiff (pfet_01v8_hvt, W <= wmax)", R("pdiff", "y0"), R("pdiff", "y0") + R("pdiff", "wmax"), "pdiff.y0/wmax"),
        ("p contact licon", R("pcon", "y0"), R("pcon", "y0") + R("licon", "size"), "pcon.y0"),
        ("met1 channel M4 (mcon)", R("m1ch", "M4"), R("m1ch", "M4") + R("mcon", "size"), "m1ch.M4"),
        ("VPWR li1 rail", H - lw, H + lw, "rail.li_width"),
        ("VPWR met1 rail", H - mw, H + mw, "rail.m1_width"),
    ]
    return b


def drawing():
    H = R("row", "height")
    top, bot = H + R("nwell", "top_ext"), -R("rail", "m1_width") // 2
    step = STEP
    bs = bands()
    cols = [("rails m1", ("VGND met1 rail", "VPWR met1 rail")),
            ("nsdm", ("nsdm",)), ("ndiff", ("ndiff (nfet, W <= wmax)",)),
            ("pc1", ("gate contacts row 1 (nmos)",)), ("npc", ("npc",)),
            ("pc2", ("gate contacts row 2 (pmos)",)), ("nwell", ("nwell (to row edge + ext)",)),
            ("hvtp", ("hvtp",)), ("psdm", ("psdm",)), ("pdiff", ("pdiff (pfet_01v8_hvt, W <= wmax)",))]
    rng = {n: (a, z) for n, a, z, _ in bs}
    out = ["   y um | " + " ".join(f"{c:^6}" for c, _ in cols)]
    for i in range((top - bot) // step + 1):
        y = top - i * step
        cells = []
        for _, names in cols:
            hit = any(rng[n][0] <= y < rng[n][1] for n in names)
            cells.append(("######" if hit else "      "))
        mark = "-- row edge" if abs(y - H) <= step // 2 or abs(y) <= step // 2 else ""
        out.append(f"{y / 1000:7.3f} | " + " ".join(cells) + " " + mark)
    return "\n".join(out)


def markdown():
    H, S = R("row", "height"), R("row", "site")
    L = ["# Row template (generated from nesttile/rules.py by `python -m nesttile.template_doc`)", "",
         f"Row height {H / 1000:.2f} um = 7 x {R('track', 'pitch_y') / 1000:.2f} um tracks; "
         f"site `nt_dcv_site` {S / 1000:.2f} um; cells abut left/right and flip (MX) between rows, "
         "so every band below is mirrored about the shared rail in the next row.",
         "Signal pins: li1, each containing a 0.17 um window centred on an hd track point "
         f"(x = {R('track', 'x0') / 1000:.2f} + {S / 1000:.2f} k, y = {R('track', 'y0') / 1000:.2f} + "
         f"{R('track', 'pitch_y') / 1000:.2f} m). areaid.standardc (81/4) and the outline (236/0) equal the cell box.",
         "Implants stop at the row edge (nsdm at the bottom, psdm at the top, in every cell including the tap),"
         " so they are continuous across rows whatever the tap placement.", "",
         "| band | y0 um | y1 um | rule table entry |", "|---|---|---|---|"]
    for n, a, z, k in bands():
        L.append(f"| {n} | {a / 1000:.3f} | {z / 1000:.3f} | `{k}` |")
    L += ["", "Drawing of one row (to scale in y; columns are layers):", "", "```", drawing(), "```", ""]
    L += speed()
    L += ["",
          "## Every entry of the rule table", "", "| key | value um | rule / derivation |", "|---|---|---|"]
    for (a, b), (v, tag) in TABLE.items():
        val = f"{v / 1e6:.4f} um2" if b == "min_area" else f"{v} (count)" if a == "pstack" else f"{v / 1000:.3f}"
        L.append(f"| {a}.{b} | {val} | {tag} |")
    return "\n".join(L) + "\n"


def speed():
    """Issue 14: can the nfets grow in this row?  Every number from the rule table."""
    H = R("row", "height")
    ny0, wmax = R("ndiff", "y0"), R("ndiff", "wmax")
    c14, c9 = R("licon", "pc_diff_space"), R("licon", "pc_pdiff_space")
    lic, pe, pd, ps = R("licon", "size"), R("licon", "poly_enc"), R("licon", "poly_enc_dir"), R("poly", "space")
    ec = R("poly", "endcap")
    L = ["## Speed: the ndiff band and the space beside the loads (issue 14)", ""]
    rows = []
    for w in (wmax, 650):
        top = ny0 + w
        pc1 = top + c14                                   # row-1 poly contacts above the nfets
        pad1_top = pc1 + lic + pd
        pc2 = pad1_top + ps + pe                          # row-2 contacts (pmos gates)
        pdy0 = pc2 + lic + c14
        ptop = pdy0 + R("pdiff", "wmax") + ec             # pmos gate endcap
        lim = H - ps // 2
        nw = max(top + R("diff", "nwell_space"), 0)
        rows.append(f"| {w / 1000:.2f} | {top / 1000:.3f} | {pc1 / 1000:.3f} | {pc2 / 1000:.3f} | "
                    f"{pdy0 / 1000:.3f} | {ptop / 1000:.3f} | {lim / 1000:.3f} | "
                    f"{'fits' if ptop <= lim and nw <= pdy0 - R('nwell', 'enc_pdiff') else 'does not fit'} |")
    L += ["The template stacks, bottom to top: ndiff (y0 = ndiff.y0), licon.14 to the row-1 gate contacts "
          "(nfet gates), poly.2 to the row-2 gate contacts (pfet gates), licon.14 to the pdiff, a 0.42 um "
          "pfet_01v8_hvt and its poly.8 endcap, which must stay poly.2/2 inside the row edge (flipped row "
          "above).  With both contact rows, the nfet width this row holds is:", "",
          "| nfet W um | ndiff top | row-1 contact | row-2 contact | pdiff y0 | pmos endcap top | "
          "limit (row edge - poly.2/2) | |", "|---|---|---|---|---|---|---|---|"] + rows + [
          "",
          f"So ndiff.wmax stays {wmax / 1000:.2f} um in the 2.38 um row (the template numbers are unchanged; "
          "every cell keeps its sign-off).  Two diffusion strips do not fit either (each needs its own "
          "contact band and the difftap.3 space between them).  Drive therefore grows in x: the "
          "issue-14 cells put a static output stage (nesttile.outstage: one inverter per rail, 1, 2 or 4 "
          "fingers of 0.42/0.42 um = the drive) beside the core, in the same bands -- its gate contacts "
          "in row 1 (a row-2 contact would lie under its own pdiff: licon.9 + psdm.5a = "
          f"{c9 / 1000:.3f} um), its inputs arriving on met1 channel M1 and at the row-2 contact level "
          "(the space beside and under the small loads, where the cores already run their cross-couple), "
          "its outputs as li1 columns on hd x-tracks.  Pull-down fingers (parallel nfets in x) would "
          "strengthen the ratio further; the drive-2/4 cells keep drive 1's core and loads.", ""]
    return L


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    text = markdown()
    if argv:
        with open(argv[0], "w") as f:
            f.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
