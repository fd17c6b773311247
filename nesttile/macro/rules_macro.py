"""Rule-table entries for the layers above met1 (via1, met2, via2, met3), in
the SAME format as nesttile/rules.py: (value_nm, kit rule id).  Meant to be
merged into rules.py by the lead; until then the macro generator reads them
through R() below, which falls back to the main table for every other entry.

Sources: Magic sky130A.tech drc section (via1/metal2/via2/metal3 blocks) and
the kit KLayout deck sky130A_mr.drc (`.output("via.2", ...)` lines).
Consistency checks run on import.
"""
from nesttile import rules as _base


class MacroRuleError(KeyError):
    pass


KIT_UPPER = {
    # via1 (68/44)
    ("via1", "size"):             (150, "via.1a"),        # exact cut size (via.1a_a min, via.1a_b max)
    ("via1", "space"):            (170, "via.2"),
    ("via1", "m1_enc"):           (55,  "via.4a"),        # met1 enclosure, all sides
    ("via1", "m1_enc_dir"):       (85,  "via.5a"),        # met1 enclosure, two adjacent (=one direction) sides
    # met2 (69/20)
    ("m2", "width"):              (140, "met2.1"),
    ("m2", "space"):              (140, "met2.2"),
    ("m2", "via1_enc"):           (55,  "met2.4"),
    ("m2", "via1_enc_dir"):       (85,  "met2.5"),
    ("m2", "min_area"):           (67600, "met2.6"),     # nm^2 (0.0676 um^2)
    # via2 (69/44)
    ("via2", "size"):             (200, "via2.1a"),
    ("via2", "space"):            (200, "via2.2"),
    ("via2", "m2_enc"):           (40,  "via2.4"),
    ("via2", "m2_enc_dir"):       (85,  "via2.5"),        # Magic: 45 beyond via2.4 in one direction
    # met3 (70/20)
    ("m3", "width"):              (300, "met3.1"),
    ("m3", "space"):              (300, "met3.2"),
    ("m3", "via2_enc"):           (65,  "met3.4"),
    ("m3", "min_area"):           (240000, "met3.6"),    # nm^2 (0.24 um^2)
}

# our own choices for the macro wiring, derived from the entries above
MACRO_TMPL = {
    ("m3trk", "width"):           (330, "tmpl.m3trk: via2.1a + 2 * met3.4 (a via2 may land anywhere on a track)"),
    ("m3trk", "pitch"):           (630, "tmpl.m3trk: m3trk.width + met3.2"),
    ("m3trk", "y0"):              (245, "tmpl.m3trk: centre of track 0; bottom via2 met2 pad >= met2.2 above the C_N met2 track"),
    ("m3trk", "count"):           (4,   "tmpl.m3trk: 4 horizontal met3 tracks over the row (A, A_N, B, B_N)"),
    ("m2trk", "width"):           (140, "tmpl.m2trk: met2 carry tracks = met2.1"),
    ("m2trk", "c_y"):             (2520, "tmpl.m2trk: carry (C) met2 track centre, over the VPWR rail"),
    ("m2trk", "cn_y"):            (-140, "tmpl.m2trk: carry (C_N) met2 track centre, over the VGND rail"),
    ("m2stub", "width"):          (140, "tmpl.m2stub: met2 drop between via pads = met2.1"),
}

TABLE = dict(KIT_UPPER)
TABLE.update(MACRO_TMPL)


def R(layer, what):
    """Value in nm: macro table first, then nesttile.rules."""
    if (layer, what) in TABLE:
        return TABLE[(layer, what)][0]
    try:
        return _base.R(layer, what)
    except _base.RuleError:
        raise MacroRuleError(f"neither the macro rule table nor rules.py has ({layer!r}, {what!r})") from None


def rule_id(layer, what):
    if (layer, what) in TABLE:
        return TABLE[(layer, what)][1]
    return _base.rule_id(layer, what)


# derived pad sizes (nm), used by the generator: (x, y) extents
def via1_pad(direction="y"):
    """met1/met2 pad around a via1: enc on all sides, enc_dir along `direction`."""
    s = R("via1", "size")
    e = max(R("via1", "m1_enc"), R("m2", "via1_enc"))
    ed = max(R("via1", "m1_enc_dir"), R("m2", "via1_enc_dir"))
    return (s + 2 * ed, s + 2 * e) if direction == "x" else (s + 2 * e, s + 2 * ed)


def via2_m2_pad(direction="y"):
    s = R("via2", "size")
    e, ed = R("via2", "m2_enc"), R("via2", "m2_enc_dir")
    return (s + 2 * ed, s + 2 * e) if direction == "x" else (s + 2 * e, s + 2 * ed)


def m3_tracks():
    """Centre lines (nm) of the met3 tracks."""
    return [R("m3trk", "y0") + k * R("m3trk", "pitch") for k in range(R("m3trk", "count"))]


def check():
    errs = []
    g = R("grid", "mfg")
    for k, (v, _) in TABLE.items():
        if k[1] in ("min_area", "count"):        # areas (nm^2) and counts are not lengths
            continue
        if v % g:
            errs.append(f"{k} = {v} is off the {g} nm grid")
    if R("m3trk", "width") < R("m3", "width"):
        errs.append("met3 track narrower than met3.1")
    if R("m3trk", "width") < R("via2", "size") + 2 * R("m3", "via2_enc"):
        errs.append("met3 track does not enclose via2 by met3.4")
    if R("m3trk", "pitch") - R("m3trk", "width") < R("m3", "space"):
        errs.append("met3 tracks closer than met3.2")
    # met2 pads around the lowest/highest via2 must clear the carry met2 tracks (met2.2)
    pw, ph = via2_m2_pad("x")
    tr = m3_tracks()
    hw = R("m2trk", "width") // 2
    if tr[0] - ph // 2 - (R("m2trk", "cn_y") + hw) < R("m2", "space"):
        errs.append("lowest via2 met2 pad too close to the C_N met2 track (met2.2)")
    if R("m2trk", "c_y") - hw - (tr[-1] + ph // 2) < R("m2", "space"):
        errs.append("highest via2 met2 pad too close to the C met2 track (met2.2)")
    # the carry tracks stay on the rails' met1 extent (inside the row's metal footprint)
    hr = R("rail", "m1_width") // 2
    if R("m2trk", "c_y") + hw > R("row", "height") + hr or R("m2trk", "cn_y") - hw < -hr:
        errs.append("carry met2 tracks stick out beyond the met1 rails")
    w, h = via1_pad("y")
    if w * h < max(R("m1", "min_area"), R("m2", "min_area")):
        errs.append("via1 pad smaller than met1.6/met2.6")
    if R("m2stub", "width") < R("m2", "width"):
        errs.append("met2 drop narrower than met2.1")
    if errs:
        raise MacroRuleError("macro rule table inconsistent: " + "; ".join(errs))


check()
