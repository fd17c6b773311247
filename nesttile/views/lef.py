"""LEF views: one MACRO per cell, and the tech LEF fragment holding our SITE.

Geometry comes from the built cell (nesttile.build.build):
  * li1 / met1 pin rects: the cell's pin list (c.pins), which records every
    li1.pin / met1.pin shape (signal pins and the VPWR/VGND met1 rails);
  * VPB / VNB: the nwell.pin (64/16) / pwell.pin (122/16) shapes, written as
    `LAYER nwell` / `LAYER pwell` ports like sky130_fd_sc_hd;
  * OBS: on li1 and met1, the merged drawing minus the merged pin shapes of
    that layer, decomposed into rectangles.
All numbers are microns with 3 decimals; every rect list is sorted, so the
output is byte-for-byte reproducible.

    python -m nesttile.views.lef CELL OUT.lef
    python -m nesttile.views.lef --tech OUT.lef
"""
import re
import sys

import klayout.db as db

from nesttile import library
from nesttile.build import build, BuildError
from nesttile.layers import gds
from nesttile.rules import R

SITE_NAME = f"{library.LIB}_site"
CLASS = {"CORE": "CORE", "SEQ": "CORE", "WELLTAP": "CORE WELLTAP", "SPACER": "CORE SPACER",
         "DECAP": "CORE SPACER", "TIE": "CORE",   # as sky130_fd_sc_hd: decap SPACER, conb CORE
         "CML": "CORE", "CMLBIAS": "CORE"}         # phase 2: CML cells and their bias generator
POWER = {  # pin -> (DIRECTION, USE)
    "VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND"),
    "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND"),
}
WELL_PIN = {"VPB": ("nwell", "nwell.pin"), "VNB": ("pwell", "pwell.pin")}
OBS_LAYERS = ("li1", "met1", "met2")
# The CML bias pin: USE SIGNAL (not ANALOG) so that OpenROAD's router joins the track across the
# tap cells of a CML row like any net; it carries no timing arc (Liberty: no timing groups).
BIAS_USE = "SIGNAL"


class LefError(ValueError):
    """A LEF view cannot be made (cell geometry disagrees with the registry),
    or a LEF text cannot be parsed."""


def um(v):
    """nm (int) -> micron string with 3 decimals."""
    v = int(v)
    sign = "-" if v < 0 else ""
    v = abs(v)
    return f"{sign}{v // 1000}.{v % 1000:03d}"


def _rect(b):
    return (b.left, b.bottom, b.right, b.top)


def _region_rects(region):
    """Merged region -> sorted list of (x0, y0, x1, y1) rectangles (nm)."""
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            out.append(_rect(poly.bbox()))
            continue
        if not poly.is_rectilinear():
            raise LefError(f"non-Manhattan polygon {poly} cannot be written as LEF RECTs")
        for p in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not p.is_box():
                raise LefError(f"polygon {poly} did not decompose into rectangles")
            out.append(_rect(p.bbox()))
    return sorted(out)


def _shapes_region(cell, layer_name):
    ln, dt = gds(layer_name)
    li = cell.layout.find_layer(ln, dt)
    reg = db.Region()
    if li is not None:
        reg.insert(cell.top.begin_shapes_rec(li))
    return reg


def macro_data(name):
    """Everything a MACRO holds, from the built cell:
    dict(name, cls, W, H, pins={pin: dict(direction, use, layers={layer: [rects]})},
         obs={layer: [rects]}).  Rects in nm, sorted."""
    reg = library.cell(name)
    cname = reg["name"]
    if reg["cls"] not in CLASS:
        raise LefError(f"{cname}: class {reg['cls']!r} has no LEF CLASS mapping "
                       f"(known: {', '.join(sorted(CLASS))})")
    try:
        c = build(cname)
    except BuildError as e:
        raise LefError(str(e)) from None
    sig = {p: ("INPUT", "SIGNAL") for p in reg["inputs"]}
    sig.update({p: ("OUTPUT", "SIGNAL") for p in reg["outputs"]})
    if reg.get("bias"):
        sig[reg["bias"]] = ("OUTPUT" if reg["cls"] == "CMLBIAS" else "INPUT", BIAS_USE)
    pins = {}
    pin_regions = {lay: db.Region() for lay in OBS_LAYERS}
    for pname, layer, box in c.pins:
        if pname in sig:
            d, u = sig[pname]
        elif pname in POWER:
            d, u = POWER[pname]
        else:
            raise LefError(f"{cname}: layout has a pin '{pname}' that the registry does not list "
                           f"(inputs {reg['inputs']}, outputs {reg['outputs']}, power {library.POWER_PINS})")
        if layer not in OBS_LAYERS:
            raise LefError(f"{cname}: pin {pname} on layer {layer!r}; only {'/'.join(OBS_LAYERS)} pins are supported")
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise LefError(f"{cname}: pin {pname} has an empty shape {box}")
        p = pins.setdefault(pname, dict(direction=d, use=u, layers={}))
        p["layers"].setdefault(layer, []).append(_rect(box))
        pin_regions[layer].insert(box)
    for pname, (lef_layer, gds_layer) in WELL_PIN.items():
        rects = _region_rects(_shapes_region(c, gds_layer))
        if rects:
            d, u = POWER[pname]
            pins[pname] = dict(direction=d, use=u, layers={lef_layer: rects})
    missing = [p for p in list(sig) + ["VPWR", "VGND"] if p not in pins]
    if missing:
        raise LefError(f"{cname}: the layout has no pin shape for {', '.join(missing)}")
    for p in pins.values():
        for lay in p["layers"]:
            p["layers"][lay] = sorted(set(p["layers"][lay]))
    obs = {}
    for lay in OBS_LAYERS:
        rects = _region_rects(_shapes_region(c, f"{lay}.drawing") - pin_regions[lay])
        if rects:
            obs[lay] = rects
    return dict(name=cname, cls=reg["cls"], W=c.W, H=R("row", "height"), pins=pins, obs=obs,
                cell=c)


def _pin_order(reg, pins):
    sigs = [p for p in reg["inputs"] + reg["outputs"] if p in pins]
    if reg.get("bias") and reg["bias"] in pins and reg["bias"] not in sigs:
        sigs.append(reg["bias"])
    return sigs + [p for p in library.POWER_PINS if p in pins]


HEADER = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"


def write_lef(name):
    """A complete LEF file holding the one MACRO of cell `name` (the SITE is in
    write_tech_lef)."""
    return HEADER + macro_text(name) + "\nEND LIBRARY\n"


def macro_text(name):
    """The MACRO ... END block of one cell."""
    d = macro_data(name)
    reg = library.cell(name)
    n = d["name"]
    L = [f"MACRO {n}",
         f"  CLASS {CLASS[d['cls']]} ;",
         f"  FOREIGN {n} 0 0 ;",
         "  ORIGIN 0 0 ;",
         f"  SIZE {um(d['W'])} BY {um(d['H'])} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {SITE_NAME} ;"]
    for p in _pin_order(reg, d["pins"]):
        pd = d["pins"][p]
        L += [f"  PIN {p}", f"    DIRECTION {pd['direction']} ;", f"    USE {pd['use']} ;"]
        if p in ("VPWR", "VGND"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for lay in sorted(pd["layers"]):
            L.append(f"      LAYER {lay} ;")
            L += [f"        RECT {' '.join(um(v) for v in r)} ;" for r in pd["layers"][lay]]
        L += ["    END", f"  END {p}"]
    if d["obs"]:
        L.append("  OBS")
        for lay in OBS_LAYERS:
            if lay in d["obs"]:
                L.append(f"      LAYER {lay} ;")
                L += [f"        RECT {' '.join(um(v) for v in r)} ;" for r in d["obs"][lay]]
        L.append("  END")
    L.append(f"END {n}")
    return "\n".join(L) + "\n"


def write_tech_lef():
    """Our SITE, to be read after the kit tech LEF."""
    return ("VERSION 5.7 ;\n"
            f"SITE {SITE_NAME}\n"
            "  CLASS CORE ;\n"
            "  SYMMETRY Y ;\n"
            f"  SIZE {um(R('row', 'site'))} BY {um(R('row', 'height'))} ;\n"
            f"END {SITE_NAME}\n"
            "END LIBRARY\n")


def write_cells_lef(names=None):
    """Header + every listed (default: every registered) MACRO + END LIBRARY."""
    names = library.names() if names is None else names
    return HEADER + "\n".join(macro_text(n) for n in names) + "\nEND LIBRARY\n"


# ---------------------------------------------------------------- parsing / checking
_NUM = re.compile(r"^-?\d+(\.\d+)?$")


def _nm(tok, ctx):
    if not _NUM.match(tok):
        raise LefError(f"{ctx}: '{tok}' is not a number")
    return int(round(float(tok) * 1000))


def parse_lef(text):
    """Minimal parser of the MACROs we write. Returns {macro: dict(cls, size, site,
    pins={pin: dict(direction, use, shape, layers)}, obs={layer: [rects]})}."""
    toks = text.replace(";", " ; ").split()
    i, macros = 0, {}

    def stmt():
        nonlocal i
        s = []
        while i < len(toks) and toks[i] != ";":
            s.append(toks[i])
            i += 1
        if i >= len(toks):
            raise LefError(f"LEF ends inside statement {' '.join(s)!r} (missing ';')")
        i += 1
        return s

    def geometry(ctx, end_words):
        nonlocal i
        layers, lay = {}, None
        while True:
            if i >= len(toks):
                raise LefError(f"{ctx}: LEF ends before END")
            if toks[i] in end_words:
                return layers
            s = stmt()
            if s[0] == "LAYER" and len(s) == 2:
                lay = s[1]
                layers.setdefault(lay, [])
            elif s[0] == "RECT":
                if lay is None:
                    raise LefError(f"{ctx}: RECT before any LAYER")
                if len(s) != 5:
                    raise LefError(f"{ctx}: RECT needs 4 numbers, got {' '.join(s[1:])!r}")
                x0, y0, x1, y1 = (_nm(t, ctx) for t in s[1:])
                layers[lay].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            else:
                raise LefError(f"{ctx}: unexpected statement {' '.join(s)!r}")

    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            name = toks[i + 1]
            i += 2
            m = dict(cls=None, size=None, site=None, pins={}, obs={})
            while True:
                if i >= len(toks):
                    raise LefError(f"MACRO {name}: no END {name}")
                t = toks[i]
                if t == "END":
                    if toks[i + 1] != name:
                        raise LefError(f"MACRO {name}: END {toks[i + 1]} does not close it")
                    i += 2
                    break
                if t == "PIN":
                    pname = toks[i + 1]
                    i += 2
                    p = dict(direction=None, use=None, shape=None, layers={})
                    ctx = f"MACRO {name} PIN {pname}"
                    while True:
                        if i >= len(toks):
                            raise LefError(f"{ctx}: no END")
                        if toks[i] == "END":
                            if toks[i + 1] != pname:
                                raise LefError(f"{ctx}: END {toks[i + 1]} does not close it")
                            i += 2
                            break
                        if toks[i] == "PORT":
                            i += 1
                            for lay, rs in geometry(ctx, ("END",)).items():
                                p["layers"].setdefault(lay, []).extend(rs)
                            i += 1      # END of PORT
                            continue
                        s = stmt()
                        key = s[0].lower()
                        if key in ("direction", "use", "shape") and len(s) == 2:
                            p[key] = s[1]
                    m["pins"][pname] = p
                    continue
                if t == "OBS":
                    i += 1
                    m["obs"] = geometry(f"MACRO {name} OBS", ("END",))
                    i += 1
                    continue
                s = stmt()
                if s[0] == "CLASS":
                    m["cls"] = " ".join(s[1:])
                elif s[0] == "SIZE":
                    if len(s) != 4 or s[2] != "BY":
                        raise LefError(f"MACRO {name}: bad SIZE {' '.join(s)!r}")
                    m["size"] = (_nm(s[1], name), _nm(s[3], name))
                elif s[0] == "SITE":
                    m["site"] = s[1]
            macros[name] = m
            continue
        if t in ("SITE",):
            name = toks[i + 1]
            i += 2
            while i < len(toks) and not (toks[i] == "END" and toks[i + 1] == name):
                i += 1
            if i >= len(toks):
                raise LefError(f"SITE {name}: no END {name}")
            i += 2
            continue
        if t == "END" and i + 1 < len(toks) and toks[i + 1] == "LIBRARY":
            break
        stmt()
    return macros


def check_lef_against_layout(lef_text, name):
    """Compare a LEF text with the cell's layout. Returns a list of problem strings
    (empty = the LEF matches). Raises LefError if the text cannot be parsed."""
    ref = macro_data(name)
    n = ref["name"]
    macros = parse_lef(lef_text)
    if n not in macros:
        return [f"{n}: no MACRO {n} in the LEF (has: {', '.join(sorted(macros)) or 'none'})"]
    m = macros[n]
    probs = []
    if m["cls"] != CLASS[ref["cls"]]:
        probs.append(f"{n}: CLASS {m['cls']!r}, expected {CLASS[ref['cls']]!r}")
    if m["size"] != (ref["W"], ref["H"]):
        probs.append(f"{n}: SIZE {m['size']}, layout is {(ref['W'], ref['H'])} nm")
    if m["site"] != SITE_NAME:
        probs.append(f"{n}: SITE {m['site']!r}, expected {SITE_NAME!r}")
    for p in sorted(set(m["pins"]) - set(ref["pins"])):
        probs.append(f"{n}: LEF pin {p} does not exist in the layout")
    for p, rp in sorted(ref["pins"].items()):
        lp = m["pins"].get(p)
        if lp is None:
            probs.append(f"{n}: pin {p} is missing from the LEF")
            continue
        for k in ("direction", "use"):
            if lp[k] != rp[k]:
                probs.append(f"{n}: pin {p} {k.upper()} {lp[k]}, expected {rp[k]}")
        want_shape = "ABUTMENT" if p in ("VPWR", "VGND") else None
        if lp["shape"] != want_shape:
            probs.append(f"{n}: pin {p} SHAPE {lp['shape']}, expected {want_shape}")
        for lay in sorted(set(lp["layers"]) | set(rp["layers"])):
            got = sorted(set(lp["layers"].get(lay, [])))
            want = rp["layers"].get(lay, [])
            for r in got:
                if r not in want:
                    probs.append(f"{n}: pin {p} {lay} RECT {' '.join(um(v) for v in r)} "
                                 f"is not a {lay} pin shape of the layout")
            for r in want:
                if r not in got:
                    probs.append(f"{n}: pin {p} {lay} pin shape {' '.join(um(v) for v in r)} "
                                 f"is missing from the LEF")
    # OBS: compare as regions (any rect split is fine)
    for lay in sorted(set(m["obs"]) | set(ref["obs"])):
        got = db.Region([db.Box(*r) for r in m["obs"].get(lay, [])])
        want = db.Region([db.Box(*r) for r in ref["obs"].get(lay, [])])
        extra, miss = got - want, want - got
        if not extra.is_empty():
            probs.append(f"{n}: OBS {lay} covers area with no drawing: {extra.bbox()}")
        if not miss.is_empty():
            probs.append(f"{n}: OBS {lay} misses drawn area: {miss.bbox()}")
    return probs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "--tech":
            text, out = write_tech_lef(), argv[1]
        elif len(argv) == 2 and not argv[0].startswith("-"):
            text, out = write_lef(argv[0]), argv[1]
        else:
            print("usage: python -m nesttile.views.lef CELL OUT.lef | --tech OUT.lef", file=sys.stderr)
            return 2
    except (library.UnknownCell, LefError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
