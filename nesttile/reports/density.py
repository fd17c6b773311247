"""Cell density against the kit: width, height, area, signal pins and pin
density (#cell pins / cell area, pins/um2, as the reference paper's Table III
tabulates it) of every logic leaf of nt_dcv beside sky130_fd_sc_hd xor2_1,
maj3_1, fa_1 and the nearest kit cell of the same function; then one dual-rail
full-adder bit (xor3_1 + maj3_1 + its share of the well taps) beside fa_1.

Our figures are recomputed from our generated layouts (nesttile.build.build):
the box of the outline layer 236/0, and the signal pins read from the layout
itself (labels on a pin-purpose shape of their layer; power pins excluded).
The kit figures come from sky130_fd_sc_hd.lef read at run time from
$PDK_ROOT/$PDK (nesttile.reports.libtable.kit_lef_sizes).

A single-rail kit cell gives one rail per output.  Its "dual-rail equivalent"
adds kit inv_1 cells, and their pins, to make the missing rails:
  * DR-eq (out):    one inv_1 per output (complement rail of each output; the
                    complement input rails are available but unused);
  * DR-eq (in+out): one inv_1 per input and per output (every rail of the
                    cell's inputs and outputs made locally from single rails).
Pins are counted as the paper counts them: every pin of every cell in the
group (an inv_1 adds 2).

    python -m nesttile.reports.density reports/density.md [--json OUT.json]
"""
import importlib.util
import json
import os
import sys
import time

import klayout.db as db

from nesttile import library
from nesttile.build import BuildError, build
from nesttile.layers import gds
from nesttile.pnr.smoke import TAP_DISTANCE
from nesttile.reports.libtable import KIT, kit_lef_sizes, nearest
from nesttile.signoff.tools import SignoffError

# pin purpose of each routing layer, and the label layers whose texts name them
PIN_LAYERS = {"li1": ((67, 16), (67, 5)), "met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5))}
OUTLINE = gds("outline")
KIT_REF = ("xor2_1", "maj3_1", "fa_1")
KIT_INV = "inv_1"
KIT_TAP = "tapvpwrvgnd_1"
OUR_TAP = "tapvpwrvgnd_1"
FA_LEAVES = ("xor3_1", "maj3_1")
FA_KIT_SPLIT = ("xor3_1", "maj3_1")     # the kit cells of the same decomposition


class DensityError(RuntimeError):
    """A layout or the kit LEF does not give the figures the report needs."""


# ---------------------------------------------------------------- our layouts

def layout_figures(layout, cell, label=None):
    """Width, height (um), area (um2) and signal pins of `cell` in `layout`:
    outline = bbox of 236/0; pins = distinct texts on a routing layer's label
    (or pin) purpose that sit on a pin-purpose shape of the same layer, power
    pins excluded.  A label off its pin shape is an error."""
    label = label or cell.name
    um = layout.dbu
    idx = layout.find_layer(*OUTLINE)
    box = cell.bbox_per_layer(idx) if idx is not None else db.Box()
    if idx is None or box.empty():
        raise DensityError(f"{label}: no outline shape on layer {OUTLINE[0]}/{OUTLINE[1]}")
    pins = set()
    for lname, (pin_ld, lab_ld) in PIN_LAYERS.items():
        pi = layout.find_layer(*pin_ld)
        shapes = db.Region(cell.begin_shapes_rec(pi)) if pi is not None else db.Region()
        for ld in (lab_ld, pin_ld):
            li = layout.find_layer(*ld)
            if li is None:
                continue
            for t in db.Texts(cell.begin_shapes_rec(li)).each():
                p = t.position()
                if not shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count():
                    raise DensityError(f"{label}: label {t.string!r} on {ld[0]}/{ld[1]} at "
                                       f"({p.x * um:.3f}, {p.y * um:.3f}) um is not on a {lname} pin shape")
                if t.string not in library.POWER_PINS:
                    pins.add(t.string)
    w, h = box.width() * um, box.height() * um
    return dict(w=w, h=h, area=w * h, pins=sorted(pins), npins=len(pins))


def our_leaf(name):
    """Figures of one of our cells from its generated layout; the pins found
    must be the registry's signal pins."""
    c = library.cell(name)
    try:
        cell = build(name)
    except BuildError as e:
        raise DensityError(str(e)) from None
    f = layout_figures(cell.layout, cell.top, c["name"])
    want = sorted(c["inputs"] + c["outputs"])
    if f["pins"] != want:
        raise DensityError(f"{c['name']}: pins in the layout {f['pins']} differ from the registry {want}")
    f.update(cell=c["name"], short=c["name"].split("__", 1)[1], inputs=len(c["inputs"]),
             outputs=len(c["outputs"]), dual=any(a in c["outputs"] for a, _ in c["pairs"]))
    f["density"] = f["npins"] / f["area"]
    return f


# ---------------------------------------------------------------- the kit

def kit_cells():
    try:
        sizes = kit_lef_sizes()
    except (SignoffError, OSError) as e:
        raise DensityError(f"cannot read the kit LEF: {e}") from None
    return sizes


def kit_cell(sizes, short):
    name = short if short.startswith(KIT) else KIT + short
    s = sizes.get(name)
    if s is None or "w" not in s:
        raise DensityError(f"{name}: not in sky130_fd_sc_hd.lef (or no SIZE)")
    # inputs/outputs are not in kit_lef_sizes: the kit's outputs are the pins
    # named in its LEF with DIRECTION OUTPUT (read once below)
    d = _kit_directions().get(name, {})
    f = dict(cell=name, short=name[len(KIT):], w=s["w"], h=s["h"], area=s["w"] * s["h"], npins=s["pins"],
             inputs=sum(1 for v in d.values() if v == "INPUT"),
             outputs=sum(1 for v in d.values() if v == "OUTPUT"))
    if f["inputs"] + f["outputs"] != f["npins"]:
        raise DensityError(f"{name}: {f['npins']} signal pins but {f['inputs']} inputs + {f['outputs']} outputs")
    f["density"] = f["npins"] / f["area"]
    return f


_DIRS = None


def _kit_directions():
    """{macro: {signal pin: DIRECTION}} from the kit LEF."""
    global _DIRS
    if _DIRS is None:
        from nesttile.signoff.tools import kit_file
        path = kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
        dirs, mac, pin = {}, None, None
        with open(path) as f:
            for line in f:
                s = line.split()
                if s[:1] == ["MACRO"]:
                    mac, pin = s[1], None
                    dirs[mac] = {}
                elif mac and s[:1] == ["PIN"]:
                    pin = s[1] if s[1] not in library.POWER_PINS else None
                elif mac and pin and s[:1] == ["DIRECTION"]:
                    dirs[mac][pin] = s[1].rstrip(";")
        _DIRS = dirs
    return _DIRS


def dual_rail_equiv(k, inv, per_input):
    """Kit cell k plus one inv per output (and per input if per_input)."""
    n = k["outputs"] + (k["inputs"] if per_input else 0)
    area = k["area"] + n * inv["area"]
    pins = k["npins"] + n * inv["npins"]
    return dict(n_inv=n, w=k["w"] + n * inv["w"], area=area, npins=pins, density=pins / area)


def tap_share(width, tap_w, distance=TAP_DISTANCE):
    """Tap width that a row segment of `width` um carries: OpenROAD's tapcell
    (checkerboard, -distance d) puts one tap per 2d um of each row, so a width
    W of logic needs W * tap_w / (2d - tap_w) um of tap."""
    return width * tap_w / (2 * distance - tap_w)


def macro_tile():
    """(width um, source) of the full-adder tile of nesttile/macro (another
    helper: placements() of nesttile.macro.tile gives the tile's leaf
    placements and width in nm), or None when that package does not exist."""
    if importlib.util.find_spec("nesttile.macro") is None:
        return None
    try:
        from nesttile.macro import tile as T
        pl, w = T.placements("d")          # the dense variant nt_dcv__adder8d (the area reference)
    except Exception as e:          # another helper's module: name the problem
        raise DensityError(f"nesttile.macro.tile.placements() failed: {type(e).__name__}: {e}") from None
    leaves = [n for _, n, _ in pl]
    if not isinstance(w, int) or w <= 0:
        raise DensityError(f"nesttile.macro.tile.placements() gives a tile width of {w!r} nm")
    return w / 1000.0, leaves, "nesttile.macro.tile.placements()"


# ---------------------------------------------------------------- assemble

def collect():
    t0 = time.monotonic()
    sizes = kit_cells()
    inv = kit_cell(sizes, KIT_INV)
    leaves = [our_leaf(n) for n in library.names("CORE")]
    by = {l["short"]: l for l in leaves}
    for l in leaves:
        k = kit_cell(sizes, nearest(l["cell"]))
        l["kit"] = k
        l["kit_dr_out"] = dual_rail_equiv(k, inv, False) if l["dual"] else None
        l["kit_dr_io"] = dual_rail_equiv(k, inv, True) if l["dual"] else None
    refs = []
    for r in KIT_REF:
        k = kit_cell(sizes, r)
        k["dr_out"], k["dr_io"] = dual_rail_equiv(k, inv, False), dual_rail_equiv(k, inv, True)
        refs.append(k)

    # full-adder bit
    missing = [n for n in FA_LEAVES if n not in by]
    if missing:
        raise DensityError(f"full-adder leaves {missing} are not built cells of the library")
    tcell = build(OUR_TAP)
    tapf = layout_figures(tcell.layout, tcell.top, tcell.name)
    ktap = kit_cell(sizes, KIT_TAP)
    fa_leaves = [by[n] for n in FA_LEAVES]
    h = fa_leaves[0]["h"]
    w_sum = sum(l["w"] for l in fa_leaves)
    mt = macro_tile()
    pins = sum(l["npins"] for l in fa_leaves)
    ts = tap_share(w_sum, tapf["w"])
    sum_note = "sum of the leaf widths (" + " + ".join(f"{l['w']:.2f}" for l in fa_leaves) + " um) + tap share"
    ours = dict(label="nt_dcv xor3_1 + maj3_1 + tap share", w=w_sum + ts, h=h, area=(w_sum + ts) * h,
                npins=pins, tap=ts, rails="both (dual-rail)", note=sum_note)
    rows_ours = [ours]
    if mt:
        w_tile, tl, src = mt
        taps = sum(1 for n in tl if library.cell(n)["cls"] == "WELLTAP")
        tile = dict(label="nt_dcv adder tile (macro: " + " + ".join(n.split("__")[1] for n in tl) + ")",
                    w=w_tile, h=h, area=w_tile * h, npins=pins, tap=taps * tapf["w"], rails="both (dual-rail)",
                    note=f"real tile width from {src}, with its own {taps} tap(s)")
        rows_ours = [tile, ours]
        wnote = (f"the first row is the adder macro's real tile ({tile['note']}); the second the "
                 f"{sum_note}, for comparison")
    else:
        wnote = f"nesttile/macro does not exist yet: {sum_note}"
    fa = kit_cell(sizes, "fa_1")

    def kit_bit(label, w, npins, rails, n_inv=0):
        kt = tap_share(w, ktap["w"])
        return dict(label=label, w=w + kt, h=fa["h"], area=(w + kt) * fa["h"], npins=npins, tap=kt,
                    rails=rails, n_inv=n_inv)
    fa_rows = rows_ours + [
               kit_bit("hd fa_1 + tap share (raw)", fa["w"], fa["npins"], "true rails only"),
               kit_bit("hd fa_1 + inv_1 per output + tap share (DR-eq out)",
                       fa["w"] + fa["outputs"] * inv["w"], fa["npins"] + fa["outputs"] * inv["npins"],
                       "both", fa["outputs"]),
               kit_bit("hd fa_1 + inv_1 per input and output + tap share (DR-eq in+out)",
                       fa["w"] + (fa["inputs"] + fa["outputs"]) * inv["w"],
                       fa["npins"] + (fa["inputs"] + fa["outputs"]) * inv["npins"], "both",
                       fa["inputs"] + fa["outputs"])]
    ks = [kit_cell(sizes, n) for n in FA_KIT_SPLIT]
    fa_rows.append(kit_bit(f"hd {' + '.join(k['short'] for k in ks)} + tap share (raw)",
                           sum(k["w"] for k in ks), sum(k["npins"] for k in ks), "true rails only"))
    for r in fa_rows:
        r["density"] = r["npins"] / r["area"]
    return dict(leaves=leaves, refs=refs, inv=inv, fa=fa_rows, fa_note=wnote, n_ours=len(rows_ours),
                our_tap=tapf["w"], kit_tap=ktap["w"],
                tap_distance=TAP_DISTANCE, seconds=round(time.monotonic() - t0, 2))


def _pct(a, b):
    return f"{(a / b - 1) * 100:+.0f} %"


def render(d):
    L = ["# Density against the kit (generated by `python -m nesttile.reports.density`)", "",
         "Pin density = #cell pins / cell area in pins/um2, as in the reference paper's Table III "
         "(Lee, Morrow, Lim, ICCAD 2012). Our figures are recomputed from our generated layouts "
         "(box of the outline layer 236/0; signal pins = labels on pin-purpose shapes, power pins "
         "excluded); the kit's from `sky130_fd_sc_hd.lef` read at run time from $PDK_ROOT/$PDK. "
         "Kit cells are 2.72 um tall, ours 2.38 um. Figures are reported, not required to win.", "",
         "Dual-rail equivalent of a single-rail kit cell (DCVSL cells give and take both rails): "
         "**DR-eq out** adds one `inv_1` per output (the complement rail of each output); "
         "**DR-eq in+out** adds one `inv_1` per input and per output. Pins count every pin of every "
         f"cell in the group (`inv_1`: {d['inv']['npins']} pins, {d['inv']['area']:.3f} um2).", "",
         "## Our leaves beside the nearest kit cell", "",
         "| our cell | W um | H um | area um2 | pins | pins/um2 | nearest kit cell | kit W um | kit area um2 | "
         "kit pins | kit pins/um2 | area ours/kit | DR-eq out area um2 | DR-eq out pins/um2 | "
         "DR-eq in+out area um2 | DR-eq in+out pins/um2 |", "|" + "---|" * 16]
    for l in d["leaves"]:
        k, o, io = l["kit"], l["kit_dr_out"], l["kit_dr_io"]
        L.append(f"| {l['short']} | {l['w']:.2f} | {l['h']:.2f} | {l['area']:.3f} | {l['npins']} | "
                 f"{l['density']:.3f} | {k['short']} | {k['w']:.2f} | {k['area']:.3f} | {k['npins']} | "
                 f"{k['density']:.3f} | {l['area'] / k['area']:.2f} | "
                 + (f"{o['area']:.3f} | {o['density']:.3f} | {io['area']:.3f} | {io['density']:.3f} |"
                    if o else "- | - | - | - |"))
    L += ["", "DR-eq columns only for our cells with dual-rail outputs (the others give one rail, like the kit cell).",
          "", "## Kit reference cells", "",
          "| kit cell | W um | H um | area um2 | pins (in/out) | pins/um2 | DR-eq out: inv_1 | area um2 | pins | "
          "pins/um2 | DR-eq in+out: inv_1 | area um2 | pins | pins/um2 |", "|" + "---|" * 14]
    for k in d["refs"]:
        o, io = k["dr_out"], k["dr_io"]
        L.append(f"| {k['short']} | {k['w']:.2f} | {k['h']:.2f} | {k['area']:.3f} | {k['npins']} "
                 f"({k['inputs']}/{k['outputs']}) | {k['density']:.3f} | {o['n_inv']} | {o['area']:.3f} | "
                 f"{o['npins']} | {o['density']:.3f} | {io['n_inv']} | {io['area']:.3f} | {io['npins']} | "
                 f"{io['density']:.3f} |")
    by = {l["short"]: l for l in d["leaves"]}
    L += ["", "Our leaves of the same functions, for reading across: "
          + "; ".join(f"{n} {by[n]['area']:.3f} um2, {by[n]['npins']} pins, {by[n]['density']:.3f} pins/um2"
                      for n in ("xor2_1", "maj3_1", "xor3_1") if n in by) + ".", ""]
    fa = d["fa"]
    L += ["## One full-adder bit (sum and carry, both polarities counted)", "",
          f"Ours: {d['fa_note']}. Tap share: OpenROAD `tapcell -distance {d['tap_distance']}` "
          f"(sky130hd's value, also our smoke flow) puts one tap per {2 * d['tap_distance']} um of each "
          f"row (checkerboard), so a bit of width W carries W x t / ({2 * d['tap_distance']} - t) um of tap "
          f"(t = {d['our_tap']:.2f} um ours, {d['kit_tap']:.2f} um kit tapvpwrvgnd_1). "
          "Pins: all pins of the cells in the bit (our bit: both leaves' pins; the kit rows: fa_1 plus the "
          "inverters' pins).", "",
          "| bit | rails given | W um (incl. tap) | tap um | H um | area um2 | pins | pins/um2 | area vs ours |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in fa:
        L.append(f"| {r['label']} | {r['rails']} | {r['w']:.2f} | {r['tap']:.3f} | {r['h']:.2f} | "
                 f"{r['area']:.3f} | {r['npins']} | {r['density']:.3f} | "
                 f"{'-' if r is fa[0] else _pct(r['area'], fa[0]['area'])} |")
    L += ["", "Pins of our rows: the leaves' pins (the tile's own ports are fewer: inside the tile xor3_1 and "
          "maj3_1 share A, B and the carry, but every leaf pin is still a pin the wiring must reach)."]
    L += [""]
    return "\n".join(L)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-") or len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--json"):
        print("usage: python -m nesttile.reports.density OUT.md [--json OUT.json]", file=sys.stderr)
        return 2
    try:
        d = collect()
    except (DensityError, library.UnknownCell, SignoffError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(argv[0])), exist_ok=True)
    with open(argv[0], "w") as f:
        f.write(render(d))
    if len(argv) == 3:
        with open(argv[2], "w") as f:
            json.dump(d, f, indent=1, default=str)
    kit = d["fa"][d["n_ours"]]
    print(f"{argv[0]}: {len(d['leaves'])} leaves; {d['fa'][0]['label']} {d['fa'][0]['area']:.3f} um2 "
          f"vs {kit['label']} {kit['area']:.3f} um2 ({d['seconds']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
