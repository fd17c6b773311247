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
        ("CML bias track, met1 (CML cells only)", R("bias", "m1_y0"), R("bias", "m1_y0") + R("bias", "m1_width"),
         "bias.m1_y0/m1_width"),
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
    cols = [("rails m1", ("VGND met1 rail", "VPWR met1 rail")), ("bias", ("CML bias track, met1 (CML cells only)",)),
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
    L += ["", *bias_section()]
    L += ["", "Drawing of one row (to scale in y; columns are layers):", "", "```", drawing(), "```", "",
          "## Every entry of the rule table", "", "| key | value um | rule / derivation |", "|---|---|---|"]
    for (a, b), (v, tag) in TABLE.items():
        val = f"{v / 1e6:.4f} um2" if b == "min_area" else f"{v} (count)" if a == "pstack" or (a, b) == ("bias", "track") else f"{v / 1000:.3f}"
        L.append(f"| {a}.{b} | {val} | {tag} |")
    return "\n".join(L) + "\n"


def bias_section():
    """How the CML bias track sits in the template (phase 2)."""
    b0, w = R("bias", "m1_y0"), R("bias", "m1_width")
    ty = R("track", "y0") + R("bias", "track") * R("track", "pitch_y")
    return [
        "## The CML bias track (phase 2)", "",
        f"Every current-mode (CML) cell carries one met1 strip, y {b0 / 1000:.3f}-{(b0 + w) / 1000:.3f} um "
        f"(`bias.m1_y0`, `bias.m1_width`), over its whole width like the rails, so the cells of a row abut into "
        f"one conductor: the tail bias `BIAS`, driven by one bias cell per row. It covers hd y-track "
        f"{R('bias', 'track')} (y {ty / 1000:.2f}) and sits on the template's met1 channel M1: the tail-gate "
        f"row-1 li pads reach it by one mcon at y {R('bias', 'mcon_y0') / 1000:.3f} (`bias.mcon_y0`). It keeps "
        f"met1.2 ({R('bias', 'm1_space') / 1000:.2f} um) from the M0 channel pads below and from a router wire on "
        "y-tracks 1 and 3, so a CML row gives up one of the five free met1 signal tracks (2) and keeps "
        "tracks 1, 3, 4, 5 for the router, less the internal met1 a cell declares as OBS.",
        "CML cells sit in their own rows, never beside DCVSL or static cells: the DCVSL cells use the M1 "
        "channel for internal wires that would short to the strip, and a strip ending at a cell edge next to "
        "their met1 (drawn met1.2/2 from the edge) would break met1.2. The standard tap and fill cells carry "
        "no strip; in a CML row the bias net is joined across them by the router (LEF pin `BIAS`, one net).",
    ]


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
