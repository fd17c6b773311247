"""The rule table: every geometry number of the library, in nm (1 dbu = 1 nm).

Each entry is (value_nm, rule_id, source) where the rule id is the kit's
(sky130A.tech Magic drc section / sky130A_mr.drc KLayout deck). Template
entries (our own choices) carry the tag 'tmpl.*' and say what they derive from.
No geometry number may live anywhere else: the generator reads only R(...).
Consistency checks at the bottom run on import.
"""

class RuleError(KeyError):
    pass


# ---------------------------------------------------------------- kit rules
KIT = {
    # diffusion / tap
    ("diff", "width"):            (150, "difftap.1"),
    ("diff", "space"):            (270, "difftap.3"),
    ("diff", "nwell_space"):      (340, "difftap.9"),     # ndiff to nwell
    ("nwell", "enc_pdiff"):       (180, "difftap.8"),
    ("nwell", "enc_ntap"):        (180, "difftap.10"),
    ("ptap", "nwell_space"):      (130, "difftap.11"),
    ("tap", "butt_len"):          (290, "difftap.4"),
    ("tap", "min_area"):          (70110, "nsd.10b"),     # nm^2 (0.07011 um^2)
    # poly
    ("poly", "width"):            (150, "poly.1a"),
    ("poly", "space"):            (210, "poly.2"),
    ("poly", "diff_space"):       (75,  "poly.4"),
    ("poly", "diff_ext"):         (250, "poly.7"),        # diff past gate (S/D)
    ("poly", "endcap"):           (130, "poly.8"),
    # licon
    ("licon", "size"):            (170, "licon.1"),
    ("licon", "space"):           (170, "licon.2"),
    ("licon", "diff_enc"):        (40,  "licon.5a"),
    ("licon", "diff_enc_dir"):    (60,  "licon.5c"),
    ("licon", "tap_enc_dir"):     (120, "licon.7"),
    ("licon", "poly_enc"):        (50,  "licon.8"),
    ("licon", "poly_enc_dir"):    (80,  "licon.8a"),
    ("licon", "gate_space"):      (55,  "licon.11"),
    ("licon", "pc_diff_space"):   (190, "licon.14"),
    ("licon", "pc_pdiff_space"):  (235, "licon.9 + psdm.5a"),
    ("licon", "npc_enc"):         (45,  "licon.6"),      # npc enclosure of poly licon (deck); Magic grows 100
    # li1
    ("li", "width"):              (170, "li.1"),
    ("li", "space"):              (170, "li.3"),
    ("li", "licon_enc_dir"):      (80,  "li.5"),
    ("li", "min_area"):           (56100, "li.6"),       # nm^2 (0.0561 um^2)
    # mcon
    ("mcon", "size"):             (170, "ct.1"),
    ("mcon", "space"):            (190, "ct.2"),
    # met1
    ("m1", "width"):              (140, "met1.1"),
    ("m1", "space"):              (140, "met1.2"),
    ("m1", "mcon_enc"):           (30,  "met1.4"),
    ("m1", "mcon_enc_dir"):       (60,  "met1.5"),
    ("m1", "min_area"):           (83000, "met1.6"),     # nm^2 (0.083 um^2)
    # wells and implants
    ("nwell", "width"):           (840, "nwell.1"),
    ("nwell", "space"):           (1270, "nwell.2a"),
    ("hvtp", "width"):            (380, "hvtp.1"),
    ("hvtp", "space"):            (380, "hvtp.2"),
    ("sdm", "width"):             (380, "nsdm.2/psdm.2"),
    ("sdm", "space"):             (380, "nsdm.1/psdm.1"),
    ("sdm", "diff_enc"):          (125, "nsd.5a/psd.5a"),
    ("npc", "width"):             (270, "npc.1"),
    ("npc", "space"):             (270, "npc.2"),
    ("grid", "mfg"):              (5,   "x.1b"),
}

# ----------------------------------------------------------- our template
# Row: 2.38 um = 7 x 0.34 um met1 tracks; site 0.46 um = hd x pitch.
# y values are measured from the bottom (VGND) edge of an unflipped cell.
TEMPLATE = {
    ("row", "height"):            (2380, "tmpl.row: 7 x m1 pitch 340"),
    ("row", "site"):              (460,  "tmpl.site: hd li1/met1 x pitch"),
    ("track", "x0"):              (230,  "tmpl.track: hd li1 x offset"),
    ("track", "y0"):              (170,  "tmpl.track: hd li1 y offset"),
    ("track", "pitch_y"):         (340,  "tmpl.track: hd li1/met1 y pitch"),
    ("rail", "m1_width"):         (480,  "tmpl.rail: met1 rails 0.48 centred on cell edges"),
    ("rail", "li_width"):         (170,  "tmpl.rail: li1 rail = li.1"),
    ("rail", "mcon_pitch"):       (460,  "tmpl.rail: rail mcon every site (>= ct.2 + ct.1)"),
    # slots: gate columns at x0 + site*j (on the li1 x-tracks); diffusion contacts between
    ("cell", "diff_margin"):      (135,  "tmpl.cell: diff to cell edge = difftap.3/2"),
    ("cell", "poly_margin"):      (105,  "tmpl.cell: poly to cell edge = poly.2/2"),
    ("cell", "li_margin"):        (85,   "tmpl.cell: li to cell edge = li.3/2"),
    ("cell", "m1_margin"):        (70,   "tmpl.cell: met1 to cell edge = met1.2/2"),
    # nmos band
    ("ndiff", "y0"):              (235,  "tmpl.ndiff: gate endcap (poly.8) >= row edge + poly.2/2"),
    ("ndiff", "wmax"):            (420,  "tmpl.ndiff: top + licon.14 = pc row 1"),
    ("ndiff", "wmin"):            (360,  "diff/tap.2: transistor width in a standard cell"),
    ("ncon", "y0"):               (335,  "tmpl.ncon: licon bottom, li strap 255..585"),
    ("ncon", "mcon_y0"):          (410,  "tmpl.ncon: mcon bottom, met1 pad >= met1.2 from VGND rail"),
    # gate contact rows (poly licon bottoms)
    ("pc", "row1_y0"):            (845,  "tmpl.pc: ndiff top max + licon.14 (nmos gates, pads licon.8a in y)"),
    ("pc", "row2_y0"):            (1355, "tmpl.pc: row-1 poly pad top + poly.2 + licon.8 (pmos gates, pads licon.8a in x)"),
    # pmos band
    ("pdiff", "y0"):              (1715, "tmpl.pdiff: pc row 2 top + licon.14"),
    ("pdiff", "wmax"):            (420,  "tmpl.pdiff: gate endcap (poly.8) <= row edge - poly.2/2 (flipped neighbour)"),
    ("pdiff", "wmin"):            (360,  "diff/tap.2: transistor width in a standard cell"),
    ("pcon", "y0"):               (1800, "tmpl.pcon: licon bottom; li strap 1720..2050 >= li.3 from row-2 pads and VPWR li rail"),
    ("pcon", "mcon_y0"):          (1800, "tmpl.pcon: mcon bottom; met1 pad <= VPWR rail - met1.2"),
    # well / implant edges (stated, fixed for every cell)
    ("nwell", "y0"):              (1200, "tmpl.nwell: ndiff top max + difftap.9 <= y0 <= pdiff y0 - difftap.8"),
    ("nwell", "top_ext"):         (190,  "tmpl.nwell: above the row edge like hd (merges with flipped row)"),
    ("hvtp", "y0"):               (1200, "tmpl.hvtp: = nwell edge"),
    ("nsdm", "y0"):               (0,    "tmpl.nsdm: stops at the row edge so a tap in the flipped row never sees it"),
    ("nsdm", "y1"):               (780,  "tmpl.nsdm: ndiff top max + nsd.5a"),
    ("psdm", "y0"):               (1590, "tmpl.psdm: pdiff y0 - psd.5a"),
    ("psdm", "y1"):               (2380, "tmpl.psdm: stops at the row edge"),
    ("npc", "y0"):                (800,  "tmpl.npc: pc row1 - licon.6 (one band for both rows)"),
    ("npc", "y1"):                (1570, "tmpl.npc: pc row2 top + licon.6"),
    # met1 internal routing tracks inside the cell (centre lines)
    ("m1ch", "M0"):               (410,  "tmpl.m1: channel 0 mcon bottom (n contacts / row-1 li pulled down)"),
    ("m1ch", "M1"):               (780,  "tmpl.m1: channel 1 mcon bottom (inside row-1 li pad; pad >= met1.2 above M0 pads)"),
    ("m1ch", "M4"):               (1800, "tmpl.m1: channel 4 mcon bottom (p contacts); pad <= VPWR rail - met1.2"),
    # tap cell
    ("tapcell", "tap_w"):         (170,  "tmpl.tapcell: tap width in x = licon.1 (licon.7 in y)"),
    # the tap cell keeps nsdm at its bottom edge and psdm at its top edge, like every
    # other cell, so implants are continuous across row edges whatever the tap placement
    ("tapcell", "nsdm_y1"):       (380,  "tmpl.tapcell: bottom nsdm strip = nsdm.2 width"),
    ("tapcell", "psdm_y0"):       (1925, "tmpl.tapcell: top psdm strip, >= psdm.2 wide up to the row edge"),
    ("tapcell", "ntap_y0"):       (1380, "tmpl.tapcell: nwell y0 + difftap.10"),
}

# ------------------------------------------------------- design choices
# Kit model bins of pfet_01v8_hvt at W 0.42 um (phighvt_model.45-.48 cover W 0.42-0.55 um;
# sky130_fd_pr pfet_01v8_hvt subcircuit in libs.tech/combined/continuous/models_fet.spice):
# (lmin, lmax, bin), lmin <= L < lmax as ngspice-45 picks them (measured: .47 at L 0.18-0.24,
# .46 at L 0.25, .45 at L 0.50).
PFET_HVT_BINS_W420 = (
    (150, 180, "phighvt_model.48"),
    (180, 250, "phighvt_model.47"),
    (250, 500, "phighvt_model.46"),
    (500, 1000, "phighvt_model.45"),
)
# The load lengths whose model is valid at W 0.42: ngspice-45 with the BSIM4 parameter checks
# ON (no ng_nomodcheck), one device at tt 1.80 V 25 C and ss 1.60 V 100 C, L 0.15-0.28 in 0.01
# steps and at 0.30, 0.35, 0.40, 0.44, 0.45, 0.50 (Vgs = Vds = -VDD): no Fatal, no parameter
# warning, and the ss on-current below tt and falling with L, for L 0.15-0.27.  In bin .46 the ss
# corner warns (Pscbe2 < 0) from L 0.28, its on-current rises again from L 0.35 (0.40: 80 uA at
# ss vs 23.7 uA at tt), and from L 0.44 ngspice stops (Fatal: Dsub < 0, Pclm <= 0); bin .45
# (L 0.50) is Fatal at ss too.  tt is clean throughout.
PFET_HVT_VALID_W420 = (150, 270)
_STUDY = "issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion"
_FAULT = "while a 2x-wide load still fails"
_STACK = ("issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series "
          "L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; "
          "passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion")
_B46 = "bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420)"
DESIGN = {
    # cross-coupled pfet_01v8_hvt load gate length (W stays 0.42) per cell and drain net;
    # with a pstack entry: the length of each gate of the series stack
    ("pload", "xor3u_1.Y"):        (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "xor3u_1.Y_N"):      (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "maj3u_1.Y"):        (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "maj3u_1.Y_N"):      (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    # buffered xor3_1 / maj3_1: the same loads on the internal rails q (= Y) and q_n (= Y_N)
    # (issue-14 speed study: two series L 0.15 gates stay the best choice with an output stage)
    ("pload", "xor3_1.q"):        (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "xor3_1.q_n"):      (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "maj3_1.q"):        (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "maj3_1.q_n"):      (150, f"design: {_STACK} {_FAULT}; bin phighvt_model.48 (L 0.15-0.18)"),
    # issue 14: xor2/and2/ao21/mux2 are buffered too; their loads (issue-5 lengths, chosen on the
    # unbuffered cells and re-checked by the Monte Carlo on the buffered ones) sit on q / q_n
    ("pload", "and2_1.q_n"):      (250, f"design: the load that fights the A-B series stack; {_STUDY} {_FAULT}; {_B46}"),
    ("pload", "and2_1.q"):        (150, "design: stays poly.1a; lengthening it too drops the 2x-load fault slowdown below 1.5 (study); bin phighvt_model.48 (L 0.15-0.18)"),
    ("pload", "ao21_1.q"):        (250, f"design: {_STUDY} {_FAULT}; {_B46}"),
    ("pload", "ao21_1.q_n"):      (250, f"design: {_STUDY} {_FAULT}; {_B46}"),
    ("pload", "mux2_1.q"):        (250, f"design: {_STUDY} {_FAULT}; {_B46}"),
    ("pload", "mux2_1.q_n"):      (250, f"design: {_STUDY} {_FAULT}; {_B46}"),
    ("pload", "xor2_1.q"):        (250, f"design: {_STUDY} {_FAULT}; {_B46}"),
    ("pload", "xor2_1.q_n"):      (250, f"design: {_STUDY} {_FAULT}; {_B46}"),
    # number of series gates (one gate net, shared pdiff, no contact between) per load; a count,
    # not a length (no pstack entry: one gate)
    ("pstack", "xor3u_1.Y"):       (2, f"design: {_STACK}"),
    ("pstack", "xor3u_1.Y_N"):     (2, f"design: {_STACK}"),
    ("pstack", "maj3u_1.Y"):       (2, f"design: {_STACK}"),
    ("pstack", "maj3u_1.Y_N"):     (2, f"design: {_STACK}"),
    ("pstack", "xor3_1.q"):       (2, f"design: {_STACK}"),
    ("pstack", "xor3_1.q_n"):     (2, f"design: {_STACK}"),
    ("pstack", "maj3_1.q"):       (2, f"design: {_STACK}"),
    ("pstack", "maj3_1.q_n"):     (2, f"design: {_STACK}"),
    # decap pfet_01v8_hvt gate length where the one drawn from the contact spacing has no valid
    # model: decap_3's 0.54 um is Fatal at ss (bin .45, Pclm <= 0; nesttile.char.modelcheck)
    ("pdecap", "decap_3"):        (250, f"design: pmos gate of decap_3, the longest in {_B46}; "
                                        "centred between its contacts"),
}

# drives 2 and 4 of the buffered DCVSL cells: the same core and loads as drive 1 (only the
# output stage grows, nesttile.outstage fingers), so the same entries
for (_layer, _what), _v in list(DESIGN.items()):
    _cell, _, _net = _what.partition(".")
    if _layer in ("pload", "pstack") and _cell.endswith("_1") and _net in ("q", "q_n"):
        for _d in (2, 4):
            DESIGN[(_layer, f"{_cell[:-2]}_{_d}.{_net}")] = (_v[0], f"{_v[1]}; drive {_d}: as drive 1")

TABLE = {}
TABLE.update(KIT)
TABLE.update(TEMPLATE)
TABLE.update(DESIGN)


def R(layer, what):
    """Value in nm of rule (layer, what). Unknown entry -> RuleError naming it."""
    try:
        return TABLE[(layer, what)][0]
    except KeyError:
        raise RuleError(f"rule table has no entry ({layer!r}, {what!r})") from None


def rule_id(layer, what):
    return TABLE[(layer, what)][1]


def pload(cell, net):
    """Gate length (nm) of the cross-coupled pfet_01v8_hvt load of `cell` (e.g. 'xor3_1')
    whose drain is `net` ('Y' or 'Y_N')."""
    return R("pload", f"{cell}.{net}")


def pstack(cell, net):
    """Number of series gates of that load (1 when the table has no pstack entry)."""
    return TABLE[("pstack", f"{cell}.{net}")][0] if ("pstack", f"{cell}.{net}") in TABLE else 1


def phvt_bin(l):
    """Kit pfet_01v8_hvt model bin (W 0.42 um) that ngspice picks for length l (nm), or None."""
    for lo, hi, name in PFET_HVT_BINS_W420:
        if lo <= l < hi:
            return name
    return None


def um(nm):
    return nm / 1000.0


def y_tracks():
    """Centre lines of the hd y-tracks inside one row."""
    y, out = R("track", "y0"), []
    while y < R("row", "height"):
        out.append(y)
        y += R("track", "pitch_y")
    return out


# ------------------------------------------------------- consistency checks
def check():
    errs = []
    H = R("row", "height")
    if H != 7 * R("track", "pitch_y"):
        errs.append("row height is not 7 y-tracks")
    for k, (v, _) in TABLE.items():
        if k[1] in ("min_area",) or k[0] in ("nsdm", "m1track", "pstack"):
            continue
        if v % R("grid", "mfg"):
            errs.append(f"{k} = {v} is off the {R('grid','mfg')} nm grid")
    ndtop = R("ndiff", "y0") + R("ndiff", "wmax")
    if R("pc", "row1_y0") - ndtop < R("licon", "pc_diff_space"):
        errs.append("pc row 1 too close to ndiff (licon.14)")
    pad2_bot = R("pc", "row2_y0") - R("licon", "poly_enc")
    pad1_top = R("pc", "row1_y0") + R("licon", "size") + R("licon", "poly_enc_dir")
    if pad2_bot - pad1_top < R("poly", "space"):
        errs.append("poly pads of rows 1 and 2 closer than poly.2")
    if R("pdiff", "y0") - (R("pc", "row2_y0") + R("licon", "size")) < R("licon", "pc_diff_space"):
        errs.append("pc row 2 too close to pdiff (licon.14)")
    if 2 * (H - R("pdiff", "y0") - R("pdiff", "wmax") - R("poly", "endcap")) < R("poly", "space"):
        errs.append("pmos gate endcap too close to the flipped row above (poly.2)")
    if 2 * (R("ndiff", "y0") - R("poly", "endcap")) < R("poly", "space"):
        errs.append("nmos gate endcap too close to the flipped row below (poly.2)")
    if R("nwell", "y0") - ndtop < R("diff", "nwell_space"):
        errs.append("nwell edge too close to ndiff (difftap.9)")
    if R("pdiff", "y0") - R("nwell", "y0") < R("nwell", "enc_pdiff"):
        errs.append("nwell does not enclose pdiff by difftap.8")
    if H + R("nwell", "top_ext") - R("nwell", "y0") < R("nwell", "width"):
        errs.append("nwell narrower than nwell.1")
    if R("nsdm", "y1") < ndtop + R("sdm", "diff_enc"):
        errs.append("nsdm does not enclose ndiff (nsd.5a)")
    if R("pdiff", "y0") - R("psdm", "y0") < R("sdm", "diff_enc"):
        errs.append("psdm does not enclose pdiff (psd.5a)")
    if R("psdm", "y0") < R("nsdm", "y1"):
        errs.append("nsdm and psdm bands overlap")
    if R("npc", "y1") - R("npc", "y0") < R("npc", "width"):
        errs.append("npc band narrower than npc.1")
    rail_li_top = R("rail", "li_width") // 2
    if R("ncon", "y0") - R("li", "licon_enc_dir") - rail_li_top < R("li", "space"):
        errs.append("n contact li strap too close to VGND li rail (li.3)")
    if R("ncon", "mcon_y0") - R("m1", "mcon_enc") - R("rail", "m1_width") // 2 < R("m1", "space"):
        errs.append("n mcon pad too close to VGND met1 rail (met1.2)")
    p_li_top = R("pcon", "y0") + R("licon", "size") + R("li", "licon_enc_dir")
    if H - rail_li_top - p_li_top < R("li", "space"):
        errs.append("p contact li strap too close to VPWR li rail (li.3)")
    p_m1_top = R("pcon", "mcon_y0") + R("mcon", "size") + R("m1", "mcon_enc")
    if H - R("rail", "m1_width") // 2 - p_m1_top < R("m1", "space"):
        errs.append("p mcon pad too close to VPWR met1 rail (met1.2)")
    m0top = R("m1ch", "M0") + R("mcon", "size") + R("m1", "mcon_enc")
    if R("m1ch", "M1") - R("m1", "mcon_enc") - m0top < R("m1", "space"):
        errs.append("met1 channels M0 and M1 pads closer than met1.2")
    if R("pc", "row2_y0") - (R("pc", "row1_y0") + R("licon", "size") + R("li", "licon_enc_dir")) < R("li", "space"):
        errs.append("row-1 and row-2 li pads closer than li.3")
    if R("pcon", "y0") - R("li", "licon_enc_dir") - (R("pc", "row2_y0") + R("licon", "size")) < R("li", "space"):
        errs.append("p contact li strap too close to row-2 li pads (li.3)")
    # long pmos loads: drawable, inside a model bin; the wide part (pdiff band plus its poly.8
    # endcaps) is drawn down to the row-2 pad top (geom.Cell.gate), which must not cut into the
    # endcap, so only the poly.1a neck runs through the row-2 band
    for (layer, what), (v, tag) in DESIGN.items():
        if layer != "pload":
            continue
        if v < R("poly", "width"):
            errs.append(f"pload {what} = {v} < poly.1a")
        if (v // 2) % R("grid", "mfg") or v % 2:
            errs.append(f"pload {what} = {v}: L/2 off the manufacturing grid")
        b = phvt_bin(v)
        if b is None or b not in tag:
            errs.append(f"pload {what} = {v} not in the model bin its tag names ({b})")
        if not PFET_HVT_VALID_W420[0] <= v <= PFET_HVT_VALID_W420[1]:
            errs.append(f"pload {what} = {v} outside the lengths whose model is valid at tt and ss "
                        f"{PFET_HVT_VALID_W420}")
    for (layer, what), (v, tag) in DESIGN.items():
        if layer == "pdecap" and not (PFET_HVT_VALID_W420[0] <= v <= PFET_HVT_VALID_W420[1]
                                      and phvt_bin(v) in tag):
            errs.append(f"pdecap {what} = {v}: outside the valid lengths {PFET_HVT_VALID_W420} or its tagged bin")
    for (layer, what), (v, tag) in DESIGN.items():
        if layer == "pstack" and (not isinstance(v, int) or v < 2 or ("pload", what) not in DESIGN):
            errs.append(f"pstack {what} = {v}: a stack needs an integer >= 2 and a pload entry")
    pad2_top = R("pc", "row2_y0") + R("licon", "size") + R("licon", "poly_enc")
    if R("pdiff", "y0") - R("poly", "endcap") < pad2_top:
        errs.append("long pmos gate (pdiff band + poly.8) reaches into the row-2 pads")
    if errs:
        raise RuleError("rule table inconsistent: " + "; ".join(errs))


check()
