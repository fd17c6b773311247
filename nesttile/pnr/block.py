"""The library in a routed block, signed off.

tests/cases/block.v (gate-level, every leaf cell of the library) is
floorplanned in our rows, tapped, powered, placed, filled and routed by plain
OpenROAD (nesttile/pnr/block.tcl, which sources platform/nt_dcv/*.tcl), then:

  taps     every diffusion within LU.2/LU.3's 15 um of a tap of its own row or
           of the neighbouring row that shares the well (check_taps, on the DEF
           and the cells' GDS)
  sta      OpenSTA with both corner Liberty files (scenes tt, ss) and the
           routed parasitics (OpenRCX, kit rules), worst slack per corner
  dualrail every dual-rail pair driven, connected and timed (nesttile.pnr.dualrail)
  gds      the routed DEF streamed by KLayout with our cells' GDS (merge.py)
  drc      Magic drc(full) and the kit KLayout deck (all flags) on the merged GDS
  lvs      Magic extraction of the merged GDS vs the block netlist + leaf CDLs (netgen)

The adder hard macro (macro/adder8: LEF, CDL; GDS from `python -m nesttile.macro.flow
gds` in build/adder8/gds; Liberty <macro>_<corner>.lib beside the LEF), when the
netlist instantiates it: fixed in core row MACRO_ROW (mirrored to match the row),
that row cut under it, the whole rows below and above powering its met1 rails by
their follow-pins; its cut shapes (missing from its LEF OBS) become router
obstructions; its GDS is merged, its CDL is in the LVS reference, its Liberty in STA.

    python -m nesttile.pnr.block [WORKDIR] [--netlist V --top T] [--report reports/block.md]

run_block(workdir, ...) -> dict of every figure (also WORKDIR/result.json).
"""
import glob
import json
import math
import os
import re
import sys
import time

import klayout.db as db

from nesttile import library
from nesttile.build import build_gds, BuildError
from nesttile.layers import gds as gds_layer
from nesttile.rules import R
from nesttile.signoff import tools
from nesttile.views import lef
from nesttile.pnr import dualrail, merge

ROOT = library.ROOT
HERE = os.path.dirname(os.path.abspath(__file__))
TCL = os.path.join(HERE, "block.tcl")
PLATFORM = os.path.join(ROOT, "platform", "nt_dcv")
PLATFORM_LEF = os.path.join(PLATFORM, "nt_dcv.lef")
NETLIST = os.path.join(ROOT, "tests", "cases", "block.v")
TOP = "nt_block"
WORKDIR = os.path.join(ROOT, "build", "block")
TECH_LEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
RCX_RULES = ("libs.tech", "openlane", "rules.openrcx.sky130A.nom.calibre")
MACRO_GLOB = os.path.join(ROOT, "macro", "adder8", "*.lef")

UTILISATION = 0.45          # (cells + taps) / core area for the floorplan
TAP_DISTANCE = 7            # tapcell -distance: a tap every 2*7 = 14 um in every row
LU_LIMIT_UM = 15.0          # kit LU.2 / LU.3: diffusion to tap < 15 um
MIN_CORE_W_UM = 16.6        # both met4 straps (VPWR at 6.9, VGND at 13.8, 1.6 wide) inside
MARGIN_SITES = 6
MARGIN_ROWS = 1
DENSITY = 0.6
MACRO_ROW = 1               # row index of the adder macro (0 = bottom core row)
MACRO_HALO_X = 2.0          # um of the macro's row left free at its left and right ends
MACRO_STD_UTILISATION = 0.35  # (cells + taps) / standard-cell rows when a macro sets the width:
                              # at 0.45 (3 rows of 115 um) detailed placement failed on 5 xor3s


class BlockError(RuntimeError):
    """The block flow could not run, or a figure it needs is missing."""


# ---------------------------------------------------------------- inputs
def cell_lefs():
    """Committed cell LEFs (CI proves they equal the regenerated views)."""
    out = []
    for n in library.names():
        p = os.path.join(library.cell_dir(n), f"{n}.lef")
        if not os.path.isfile(p):
            raise BlockError(f"cell LEF {p} is missing (run `make update-views`)")
        out.append(p)
    return out


def platform_lef_text():
    """platform/nt_dcv/nt_dcv.lef: our SITE (nesttile.views.lef) followed by the
    MACRO of every cell, cut from the committed cells/*/*.lef. ORFS takes a single
    SC_LEF, and block.tcl reads the same file."""
    site = lef.write_tech_lef()
    site = site[site.index("SITE "):site.index("END LIBRARY")]
    parts = [lef.HEADER + site]
    for p in cell_lefs():
        with open(p) as f:
            t = f.read()
        if "MACRO " not in t or "END LIBRARY" not in t:
            raise BlockError(f"{p} is not a one-MACRO LEF of ours")
        parts.append(t[t.index("MACRO "):t.index("END LIBRARY")])
    return "".join(parts) + "END LIBRARY\n"


def check_platform_lef():
    """The committed platform LEF must equal platform_lef_text() (else: regenerate)."""
    if not os.path.isfile(PLATFORM_LEF):
        raise BlockError(f"{PLATFORM_LEF} is missing (python -m nesttile.pnr.block --update-lef)")
    with open(PLATFORM_LEF) as f:
        if f.read() != platform_lef_text():
            raise BlockError(f"{PLATFORM_LEF} differs from the SITE + committed cell LEFs "
                             f"(regenerate: python -m nesttile.pnr.block --update-lef)")
    return PLATFORM_LEF


def macro_sizes():
    sizes = {}
    for p in cell_lefs():
        with open(p) as f:
            for name, m in lef.parse_lef(f.read()).items():
                sizes[name] = m["size"]
    return sizes


MACRO_GDS_DIR = os.path.join(ROOT, "build", "adder8", "gds")
MACRO_GDS_CMD = ".venv/bin/python -m nesttile.macro.flow gds"


def adder_macro(netlist=None, top=None):
    """The hard macro of macro/*/*.lef that the block netlist (default: NETLIST / TOP)
    instantiates, or None when it instantiates none (or no macro LEF exists):
    dict(lef, name, size, cls, cdl, gds).  The adder comes in variants (nt_dcv__adder8d,
    nt_dcv__adder8f, same ports); a block places at most one hard macro."""
    found = sorted(glob.glob(MACRO_GLOB))
    if not found:
        return None
    byname = {}
    for p in found:
        with open(p) as f:
            macros = lef.parse_lef(f.read())
        if len(macros) != 1:
            raise BlockError(f"{p}: expected one MACRO, found {sorted(macros)}")
        name, m = next(iter(macros.items()))
        byname[name] = (p, m)
    nl = dualrail.read_verilog(netlist or NETLIST, top or TOP)
    used = sorted({i["cell"] for i in nl["instances"]} & set(byname))
    if not used:
        return None
    if len(used) > 1:
        raise BlockError(f"{netlist or NETLIST} instantiates {len(used)} hard macros ({', '.join(used)}); "
                         "the block flow places one")
    name = used[0]
    path, m = byname[name]
    d = os.path.dirname(path)
    return dict(lef=path, name=name, size=m["size"], cls=m["cls"],
                cdl=os.path.join(d, f"{name}.cdl"),
                gds=os.path.join(MACRO_GDS_DIR, f"{name}.gds"))


def macro_gds(macro):
    """The macro's GDS (built by the macro flow), checked against its LEF: the top
    cell exists and its met1 rails span the LEF SIZE."""
    g = macro["gds"]
    if not os.path.isfile(g):
        raise BlockError(f"the block instantiates {macro['name']} but its GDS {os.path.relpath(g, ROOT)} "
                         f"does not exist (build it: {MACRO_GDS_CMD})")
    ly = db.Layout()
    ly.read(g)
    c = ly.cell(macro["name"])
    if c is None:
        raise BlockError(f"{g}: no cell {macro['name']}")
    li = ly.find_layer(*gds_layer("met1.drawing"))
    b = c.dbbox_per_layer(li) if li is not None else db.DBox()
    w, h = (v / 1000 for v in macro["size"])
    if b.empty() or abs(b.left) > 1e-6 or abs(b.right - w) > 1e-6:
        raise BlockError(f"{g}: the met1 of {macro['name']} spans x {b.left}..{b.right} um, the LEF "
                         f"SIZE is {w} um (stale GDS? rebuild: {MACRO_GDS_CMD})")
    return g


CUT_LAYERS = ("mcon", "via", "via2", "via3", "via4")


def macro_cut_obstructions(macro, gds, x_um, y_um, orient):
    """The macro's LEF has no cut layers in its OBS (mcon / via / via2 are missing),
    so the router would drop its own via2 beside the macro's via2 (via2.2). This
    adds the abstract's missing part: every cut of the macro's GDS, placed at
    (x_um, y_um) in orient (R0 or MX), as [(layer, x0, y0, x1, y1) nm]."""
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(macro["name"])
    h = macro["size"][1]
    if orient not in ("R0", "MX"):
        raise BlockError(f"macro orientation {orient} is not R0 or MX")
    x0, y0 = int(round(x_um * 1000)), int(round(y_um * 1000))
    scale = ly.dbu * 1000
    out = []
    for name in CUT_LAYERS:
        ln, dt = merge.ROUTING[name][:2]
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        for poly in db.Region(c.begin_shapes_rec(li)).merged().each():
            b = poly.bbox()
            bl, bb, br, bt = (int(round(v * scale)) for v in (b.left, b.bottom, b.right, b.top))
            if orient == "MX":
                bb, bt = h - bt, h - bb
            out.append((name, x0 + bl, y0 + bb, x0 + br, y0 + bt))
    return out


def write_obstruction_tcl(obs, path):
    """Tcl for OpenROAD: one odb obstruction per (layer, box nm)."""
    L = ["# cut-layer obstructions over the hard macro (written by nesttile.pnr.block)",
         "set nt_b [ord::get_db_block]",
         "if {[$nt_b getDbUnitsPerMicron] != 1000} { error \"obstructions are in nm, DEF units differ\" }",
         "set nt_t [[ord::get_db] getTech]"]
    for name in sorted({o[0] for o in obs}):
        L.append(f"set nt_L({name}) [$nt_t findLayer {name}]")
    for name, a, b, c, d in obs:
        L.append(f"odb::dbObstruction_create $nt_b $nt_L({name}) {a} {b} {c} {d}")
    L.append(f'puts "MACRO_CUT_OBSTRUCTIONS: {len(obs)}"')
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path


def strap_pitch():
    """Pitch (um) of the met4 straps, read from the platform's pdn.tcl (one source)."""
    p = os.path.join(PLATFORM, "pdn.tcl")
    try:
        m = re.search(r"-layer \{met4\}.*-pitch \{([\d.]+)\}", open(p).read())
    except OSError as e:
        raise BlockError(f"cannot read {p}: {e.strerror}") from None
    if not m:
        raise BlockError(f"{p}: no met4 stripe pitch found")
    return float(m.group(1))


def floorplan(nl, sizes, macro=None):
    """(die, core) in um: core on the site/row grid, sized for UTILISATION incl. taps;
    a macro gets a row of its own (see below)."""
    site, row = R("row", "site") / 1000, R("row", "height") / 1000
    area = 0.0
    for i in nl["instances"]:
        if macro is not None and i["cell"] == macro["name"]:
            continue                  # the macro gets its own row segment (below)
        if i["cell"] not in sizes:
            raise BlockError(f"instance {i['name']}: no LEF for {i['cell']}")
        w, h = sizes[i["cell"]]
        area += w * h / 1e6
    side = math.sqrt(area / UTILISATION)
    w = max(MIN_CORE_W_UM, side)
    # taps: one per 2*TAP_DISTANCE per row, add their area and re-size once
    nrows = math.ceil(side / row)
    tap_area = nrows * (math.ceil(w / (2 * TAP_DISTANCE)) + 1) * site * row
    side = math.sqrt((area + tap_area) / UTILISATION)
    nsites = math.ceil(max(MIN_CORE_W_UM, side) / site)
    nrows = math.ceil(side / row)
    if macro is not None:
        # the macro takes a row segment of its own (MACRO_ROW, with MACRO_HALO_X left and
        # right); its met1 rails are the follow-pins of the whole rows below and above
        # it. The core is as wide as that segment (or the square, if wider), and has
        # the standard-cell rows for UTILISATION (incl. taps) plus the macro's row.
        mw, mh = macro["size"][0] / 1000, macro["size"][1] / 1000
        if abs(mh - row) > 1e-6:
            raise BlockError(f"macro {macro['name']} is {mh} um tall; only one-row macros "
                             f"({row} um) are supported (their rails abut the follow-pins)")
        nsites = max(nsites, math.ceil((mw + 2 * MACRO_HALO_X) / site))
        # whole met4 strap periods: a core that ends part-way into a period left the
        # follow-pins beyond the last VGND strap unconnected (PDN-0179 at 126 um)
        per = round(strap_pitch() / site)
        nsites = math.ceil(nsites / per) * per
        w = nsites * site
        nrows = 1
        while True:
            tap_area = nrows * (math.ceil(w / (2 * TAP_DISTANCE)) + 1) * site * row
            if nrows * w * row * MACRO_STD_UTILISATION >= area + tap_area:
                break
            nrows += 1
        nrows = max(nrows + 1, MACRO_ROW + 2)
    x0, y0 = MARGIN_SITES * site, MARGIN_ROWS * row
    core = (x0, y0, x0 + nsites * site, y0 + nrows * row)
    die = (0, 0, core[2] + x0, core[3] + y0)
    return tuple(round(v, 3) for v in die), tuple(round(v, 3) for v in core)


def _box(b):
    return " ".join(f"{v:.3f}" for v in b)


# ---------------------------------------------------------------- DEF
def read_def(path):
    """Minimal DEF reader: dict(units, die, rows=[(name, x, y, orient)], comps=[(inst, master, x, y, orient)])."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS")
    units = int(m.group(1))
    rows = [(n, int(x), int(y), o) for n, x, y, o in
            re.findall(r"^ROW (\S+) \S+ (-?\d+) (-?\d+) (\S+)", text, re.M)]
    # row extents (x0, x1, y, orient): a row cut around a macro is two DEF ROWs at one y
    spans = [(int(x), int(x) + int(n) * int(s), int(y), o) for x, y, o, n, s in
             re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not sec:
        raise BlockError(f"{path}: no COMPONENTS section")
    comps = []
    for stmt in sec.group(1).split(";"):
        mm = re.search(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                       stmt, re.S)
        if mm:
            comps.append((mm.group(1), mm.group(2), int(mm.group(3)), int(mm.group(4)), mm.group(5)))
        elif stmt.strip():
            raise BlockError(f"{path}: unplaced component {' '.join(stmt.split())!r}")
    return dict(units=units, rows=rows, spans=spans, comps=comps)


def check_legal(def_path, sizes):
    """Our own placement legality check on the DEF (OpenROAD's detailed placement
    treats CLASS CORE SPACER cells, i.e. our decaps, as fillers and warns DPL-0037):
    every instance of ours on a row, on the site grid, in the row's orientation,
    and no two instances overlap. Returns a list of problems."""
    d = read_def(def_path)
    site = R("row", "site") * d["units"] // 1000
    probs, boxes = [], []
    for inst, master, x, y, o in d["comps"]:
        if master not in sizes:
            probs.append(f"{inst}: master {master} has no LEF size")
            continue
        w, h = (v * d["units"] // 1000 for v in sizes[master])
        boxes.append((x, y, x + w, y + h, inst))
        if master not in library.CELLS:
            continue                  # a hard macro: fixed by the flow, overlaps checked below
        seg = [r for r in d["spans"] if r[2] == y and r[0] <= x and x + w <= r[1]]
        if not seg:
            probs.append(f"{inst} ({master}) at ({x}, {y}) is not inside a row")
            continue
        x0, _, _, ro = seg[0]
        if (x - x0) % site:
            probs.append(f"{inst} ({master}) at x={x} is off the site grid")
        if o != ro:
            probs.append(f"{inst} ({master}) orientation {o} in a {ro} row")
    boxes.sort()
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if b[0] >= a[2]:
                break
            if a[1] < b[3] and b[1] < a[3]:
                probs.append(f"{a[4]} overlaps {b[4]}")
    return probs


def macro_pins_routed(def_path, inst):
    """Pins of instance inst that are on a net with routed wiring in the DEF."""
    with open(def_path) as f:
        text = f.read()
    sec = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    if not sec:
        raise BlockError(f"{def_path}: no NETS section")
    out = set()
    for stmt in sec.group(1).split(";"):
        pins = re.findall(r"\(\s*" + re.escape(inst) + r"\s+(\S+)\s*\)", stmt)
        if pins and re.search(r"\+ ROUTED\s+met[1-5]\b", stmt):
            out |= set(pins)
    return sorted(out)


# ---------------------------------------------------------------- taps (LU.2 / LU.3)
def _regions(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cells()[0]

    def reg(name):
        li = ly.find_layer(*gds_layer(name))
        r = db.Region()
        if li is not None:
            r.insert(top.begin_shapes_rec(li))
        return r.merged()
    diff, tap = reg("diff.drawing"), reg("tap.drawing")
    nsdm, psdm = reg("nsdm.drawing"), reg("psdm.drawing")
    return dict(ndiff=diff & nsdm, pdiff=diff & psdm, ptap=tap & psdm, ntap=tap & nsdm)


_ORIENT = {"N": (0, False), "FS": (0, True), "S": (2, False), "FN": (2, True)}


def _trans(x, y, orient, w, h):
    if orient not in _ORIENT:
        raise BlockError(f"cell orientation {orient} is not one of {sorted(_ORIENT)}")
    rot, mir = _ORIENT[orient]
    dx = x + (w if rot == 2 else 0)
    dy = y + (h if (rot == 2) != mir else 0)
    return db.Trans(rot, mir, dx, dy)


def _box_dist(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def check_taps(def_path, cell_gds, limit_um=LU_LIMIT_UM):
    """Every n-diff needs a p-tap and every p-diff an n-tap within limit_um, counting
    only taps of its own row or of the adjacent row across the edge where this
    row's well of that type lies (flipped rows share that well).
    Returns dict(ok, worst_um, worst_own_row_um, problems)."""
    d = read_def(def_path)
    scale = 1000.0 / d["units"]                   # DEF units -> nm
    geo = {n: _regions(p) for n, p in cell_gds.items()}
    sizes = {}
    for n, p in cell_gds.items():
        ly = db.Layout()
        ly.read(p)
        sizes[n] = (ly.top_cells()[0].bbox_per_layer(ly.find_layer(*gds_layer("areaid.sc"))))
    H = R("row", "height")
    rows = sorted({(int(round(y * scale)), o) for _, _, y, o in d["rows"]})   # cut rows: one y
    if len({y for y, _ in rows}) != len(rows):
        raise BlockError(f"{def_path}: rows of one y with different orientations")
    row_of = {y: (i, o) for i, (y, o) in enumerate(rows)}
    shapes = {}            # (row, kind) -> [boxes nm]
    for inst, master, x, y, o in d["comps"]:
        if master not in geo:
            if master not in library.CELLS:
                continue              # a hard macro has its own taps
            raise BlockError(f"no GDS for placed cell {master}")
        x, y = int(round(x * scale)), int(round(y * scale))
        if y not in row_of:
            raise BlockError(f"instance {inst} at y={y / 1000} um is not on a row")
        b = sizes[master]
        t = _trans(x, y, o, b.width(), H)
        for kind, reg in geo[master].items():
            for poly in reg.each():
                shapes.setdefault((row_of[y][0], kind), []).append(t * poly.bbox())
    need = {"ndiff": ("ptap", "pwell"), "pdiff": ("ntap", "nwell")}
    problems, worst, worst_own = [], 0.0, 0.0
    for (r, kind), boxes in sorted(shapes.items()):
        if kind not in need:
            continue
        tapkind, well = need[kind]
        orient = rows[r][1]
        # N rows: nwell at the top, pwell at the bottom; FS rows the other way round
        up = (well == "nwell") == (orient in ("N", "FN"))
        share = r + 1 if up else r - 1
        own = shapes.get((r, tapkind), [])
        other = shapes.get((share, tapkind), [])
        for b in boxes:
            d_own = min((_box_dist(b, t) for t in own), default=math.inf)
            d_any = min([d_own] + [_box_dist(b, t) for t in other])
            worst_own = max(worst_own, d_own)
            worst = max(worst, d_any)
            if not d_any < limit_um * 1000:
                problems.append(f"row {r}: {kind} at ({b.left / 1000:.2f}, {b.bottom / 1000:.2f}) um is "
                                f"{d_any / 1000:.2f} um from the nearest {tapkind} (limit {limit_um} um)")
    if not shapes:
        raise BlockError(f"{def_path}: no placed cell with diffusion")
    # None = some row has no tap of its own (it relies on the neighbouring row's taps)
    own = None if math.isinf(worst_own) else round(worst_own / 1000, 3)
    return dict(ok=not problems, worst_um=round(worst / 1000, 3) if not math.isinf(worst) else None,
                worst_own_row_um=own, limit_um=limit_um, problems=problems)


# ---------------------------------------------------------------- LVS reference
def _cdl_ports(path, name):
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BlockError(f"{path}: no .subckt {name}")
    return [w for w in m.group(1).split() if "=" not in w], text


POWER_NETS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def macro_cdl_text(macro, leaf_cdls):
    """The macro's hand-written CDL without its .include lines; every included file
    must be one of the leaf CDLs the reference already holds (leaf_cdls, abs paths)."""
    p = macro["cdl"]
    if not os.path.isfile(p):
        raise BlockError(f"macro {macro['name']}: its CDL {p} is missing (LVS reference)")
    with open(p) as f:
        lines = f.read().splitlines()
    out = []
    for l in lines:
        m = re.match(r"^\s*\.include\s+\"?([^\s\"]+)", l, re.I)
        if m:
            inc = os.path.normpath(os.path.join(os.path.dirname(p), m.group(1)))
            if inc not in leaf_cdls:
                raise BlockError(f"{p} includes {m.group(1)}, which is not a leaf CDL of the library")
            out.append(f"* (included: {os.path.relpath(inc, ROOT)}, above)")
            continue
        out.append(l)
    return "\n".join(out).strip()


def reference_spice(netlist, top, out):
    """The block netlist as SPICE for netgen: every leaf CDL, the CDL of every hard
    macro it instantiates (macro/adder8/*.cdl), then the top subckt (ports: block
    ports + VPWR VGND; wells tied to the rails, as global_connect does)."""
    nl = dualrail.read_verilog(netlist, top)
    L = [f"* {nl['top']}: reference netlist from {os.path.relpath(netlist, ROOT)} + leaf CDLs "
         f"(written by nesttile.pnr.block)"]
    ports, leaf_cdls = {}, set()
    for n in library.names():
        p = os.path.join(library.cell_dir(n), f"{n}.cdl")
        ports[n], text = _cdl_ports(p, n)
        leaf_cdls.add(os.path.normpath(p))
        L.append(text.strip())
    macro = adder_macro(netlist, top)
    if macro is not None:
        text = macro_cdl_text(macro, leaf_cdls)
        L.append(f"* hard macro {macro['name']}: {os.path.relpath(macro['cdl'], ROOT)}")
        L.append(text)
        ports[macro["name"]], _ = _cdl_ports(macro["cdl"], macro["name"])
    L.append(f".subckt {nl['top']} {' '.join(nl['inputs'] + nl['outputs'])} VPWR VGND")
    for i in nl["instances"]:
        if i["cell"] not in ports:
            raise BlockError(f"instance {i['name']}: no CDL for {i['cell']}")
        nets = []
        for p in ports[i["cell"]]:
            if p in POWER_NETS:
                nets.append(POWER_NETS[p])
            else:
                nets.append(i["conn"].get(p) or f"nc_{i['name']}_{p}".replace("[", "_").replace("]", ""))
        L.append(f"X{i['name']} {' '.join(nets)} {i['cell']}")
    L.append(".ends")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    return out


# ---------------------------------------------------------------- run
_FIG = {"instances": (r"^INSTANCES: (\d+)$", int),
        "logic_instances": (r"^LOGIC_INSTANCES: (\d+)$", int),
        "cell_area_um2": (r"^CELL_AREA_UM2: ([\d.]+)$", float),
        "core_area_um2": (r"^CORE_AREA_UM2: ([\d.]+)$", float),
        "die_area_um2": (r"^DIE_AREA_UM2: ([\d.]+)$", float),
        "wirelength_um": (r"^Total wire length = ([\d.]+) um", float),
        "vias": (r"^Total number of vias = (\d+)", int),
        "drvs": (r"^DRVS: (\d+)$", int)}


def parse_log(log):
    out = {}
    for key, (pat, conv) in _FIG.items():
        m = re.findall(pat, log, re.M)
        if not m:
            raise BlockError(f"OpenROAD log has no line matching {pat!r} ({key}); "
                             f"the flow stopped before the end?")
        out[key] = conv(m[-1])
    masters = {}
    for name, _t in re.findall(r"^MASTER: (\S+) (\S+)$", log, re.M):
        masters[name] = masters.get(name, 0) + 1
    out["masters"] = dict(sorted(masters.items()))
    return out


def build_cells(gdsdir):
    out = {}
    for n in library.names():
        try:
            out[n], _ = build_gds(n, gdsdir)
        except BuildError as e:
            raise BlockError(str(e)) from None
    return out


def pnr(workdir, netlist, top, macro=None, threads=None):
    nl = dualrail.read_verilog(netlist, top)
    sizes = macro_sizes()
    die, core = floorplan(nl, sizes, macro)
    fills = sorted(library.names("SPACER"), key=lambda n: -sizes[n][0])
    lefs = [check_platform_lef()] + ([macro["lef"]] if macro else [])
    env = dict(NT_TECH_LEF=tools.kit_file(*TECH_LEF), NT_LEFS=" ".join(lefs),
               NT_LIBS=os.path.join(ROOT, "lib", f"{dualrail.SCENES['tt']}.lib"), NT_VERILOG=os.path.abspath(netlist), NT_TOP=nl["top"],
               NT_SITE=lef.SITE_NAME, NT_DIE=_box(die), NT_CORE=_box(core),
               NT_PLATFORM=PLATFORM, TAP_CELL_NAME=library.names("WELLTAP")[0],
               NT_TAP_DISTANCE=str(TAP_DISTANCE), NT_FILLS=" ".join(fills),
               NT_DENSITY=str(DENSITY), NT_THREADS=str(threads or min(2, os.cpu_count() or 1)),
               NT_RCX_RULES=tools.kit_file(*RCX_RULES),
               NT_OUT_DEF=os.path.join(workdir, f"{nl['top']}.def"),
               NT_OUT_SPEF=os.path.join(workdir, f"{nl['top']}.spef"),
               NT_DRC_RPT=os.path.join(workdir, "route_drc.rpt"))
    if macro is not None:
        # HOOK: the macro must be instantiated in the netlist under the name NT_MACRO_INST
        inst = [i["name"] for i in nl["instances"] if i["cell"] == macro["name"]]
        if len(inst) != 1:
            raise BlockError(f"macro {macro['name']} ({macro['lef']}) exists but {netlist} instantiates it "
                             f"{len(inst)} times (need exactly 1)")
        # rows alternate N (row 0), FS, ...: in an FS row the macro is mirrored (MX), so
        # its VGND / VPWR rails lie on the follow-pins of the same nets
        site, row = R("row", "site") / 1000, R("row", "height") / 1000
        x = core[2] - MACRO_HALO_X - macro["size"][0] / 1000
        x = core[0] + math.floor(round((x - core[0]) / site, 6)) * site
        y = core[1] + MACRO_ROW * row
        orient = "R0" if MACRO_ROW % 2 == 0 else "MX"
        obs = macro_cut_obstructions(macro, macro_gds(macro), x, y, orient)
        try:      # the macro's tt Liberty for OpenROAD too, when it exists (STA needs it: dualrail)
            env["NT_LIBS"] += " " + dualrail.macro_libs(dualrail.macros()[macro["name"]])["tt"]
        except (dualrail.DualRailError, KeyError):
            pass
        env.update(NT_MACRO_INST=inst[0], NT_MACRO_XY=f"{x:.3f} {y:.3f}", NT_MACRO_ORIENT=orient,
                   NT_MACRO_HALO_X=f"{MACRO_HALO_X:g}",
                   NT_MACRO_OBS=write_obstruction_tcl(obs, os.path.join(workdir, "macro_obs.tcl")))
    t0 = time.time()
    try:
        log = tools.run(["openroad", "-exit", "-no_init", "-no_splash", TCL], cwd=workdir,
                        timeout=900, env=env, name="openroad")
    except tools.SignoffError as e:
        raise BlockError(f"OpenROAD failed: {e}\n(logs in {workdir})") from None
    if re.search(r"^\[ERROR ", log, re.M):
        first = re.search(r"^\[ERROR .*$", log, re.M).group(0)
        raise BlockError(f"OpenROAD reported an error: {first}")
    res = parse_log(log)
    res.update(die=die, core=core, seconds=round(time.time() - t0, 2),
               def_path=env["NT_OUT_DEF"], spef=env["NT_OUT_SPEF"], lefs=lefs,
               tech_lef=env["NT_TECH_LEF"], tap_distance=TAP_DISTANCE)
    for k in ("def_path", "spef"):
        if not os.path.isfile(res[k]):
            raise BlockError(f"OpenROAD did not write {res[k]}")
    return res


def run_block(workdir=WORKDIR, netlist=NETLIST, top=TOP, signoff=True, threads=None):
    """The whole block flow; returns the figures (also written to workdir/result.json)."""
    from nesttile.signoff import kdrc, lvs, magic
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    times = {}
    t = time.time()
    nl = dualrail.read_verilog(netlist, top)
    top = nl["top"]
    # the adder hard macro (issue 7): placed when the netlist instantiates it; its
    # pins are read from its LEF by dualrail, its GDS goes into the merge, its CDL
    # into the LVS reference, its Liberty files into STA
    macro = adder_macro(netlist, top)
    macro_note = f"none: {os.path.relpath(netlist, ROOT)} instantiates no hard macro of macro/*/*.lef"
    cell_gds = build_cells(os.path.join(workdir, "gds"))
    extra_gds = [macro_gds(macro)] if macro is not None else []
    times["cell_gds"] = time.time() - t

    t = time.time()
    r = pnr(workdir, netlist, top, macro, threads)
    times["openroad"] = time.time() - t
    if macro is not None:
        inst = [c for c in read_def(r["def_path"])["comps"] if c[1] == macro["name"]]
        if len(inst) != 1:
            raise BlockError(f"the routed DEF has {len(inst)} instances of {macro['name']}")
        units = read_def(r["def_path"])["units"]
        r["macro_placed"] = dict(inst=inst[0][0], master=macro["name"], x_um=inst[0][2] / units,
                                 y_um=inst[0][3] / units, orient=inst[0][4])
        pins = macro_pins_routed(r["def_path"], inst[0][0])
        want = dualrail.macros()[macro["name"]]
        r["macro_pins"] = dict(routed=len(pins), signal=len(want["inputs"]) + len(want["outputs"]))
        r["macro"] = (f"{macro['name']} ({os.path.relpath(macro['lef'], ROOT)}) placed as "
                      f"{inst[0][0]} at ({inst[0][2] / units:g}, {inst[0][3] / units:g}) um {inst[0][4]}, "
                      f"{len(pins)} of its {r['macro_pins']['signal']} signal pins on routed nets")
    else:
        r["macro"] = macro_note
    r["utilisation"] = round(r["cell_area_um2"] / r["core_area_um2"], 4)

    t = time.time()
    sizes = macro_sizes()
    if macro is not None:
        sizes[macro["name"]] = macro["size"]
    r["placement_problems"] = check_legal(r["def_path"], sizes)
    r["taps"] = check_taps(r["def_path"], cell_gds)
    times["tap_check"] = time.time() - t

    t = time.time()
    r["period_ns"] = dualrail.PERIOD_NS
    try:
        dr = dualrail.check(netlist, top, os.path.join(workdir, "sta"), spef=r["spef"])
        r["sta_error"] = None
    except dualrail.DualRailError as e:
        # e.g. a macro Liberty file missing: no timing, the structural check still runs,
        # the physical sign-off still runs, the block fails with this message
        _, errs = dualrail.structure(nl)
        dr = dict(ok=False, errors=errs + [f"STA: {e}"], pairs=[], slack={}, paths={})
        r["sta_error"] = str(e)
    r["slack_ns"] = dr["slack"]
    r["sta_paths"] = dr["paths"]
    r["dualrail"] = dict(ok=dr["ok"], errors=dr["errors"], pairs=dr["pairs"])
    times["sta_dualrail"] = time.time() - t

    if signoff:
        t = time.time()
        gds = os.path.join(workdir, f"{top}.gds")
        m = merge.merge(r["def_path"], [r["tech_lef"]] + r["lefs"], list(cell_gds.values()) + extra_gds,
                        gds, top)
        r["gds"] = m["out"]
        times["merge"] = time.time() - t
        t = time.time()
        md = magic.drc(gds, top, os.path.join(workdir, "magic_drc"), timeout=900)
        times["magic_drc"] = time.time() - t
        t = time.time()
        kd = kdrc.drc(gds, top, os.path.join(workdir, "klayout_drc"), timeout=900)
        times["klayout_drc"] = time.time() - t
        r["drc"] = dict(magic=md["count"], magic_rules=md["rules"],
                        klayout=kd["count"], klayout_rules=kd["rules"])
        t = time.time()
        r["lvs"] = lvs_block(gds, top, netlist, os.path.join(workdir, "lvs"))
        times["lvs"] = time.time() - t
    r["times_s"] = {k: round(v, 2) for k, v in times.items()}
    r["ok"] = (r["drvs"] == 0 and not r["sta_error"] and not r["placement_problems"] and r["taps"]["ok"] and r["dualrail"]["ok"]
               and (not signoff or (r["drc"]["magic"] == 0 and r["drc"]["klayout"] == 0
                                    and r["lvs"]["match"])))
    with open(os.path.join(workdir, "result.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    return r


def lvs_block(gds, top, netlist, workdir, layout_spice=None):
    """Magic extraction of the merged GDS (reused if layout_spice is given) vs
    the netlist -> dict(match, reasons, layout_spice, reference)."""
    from nesttile.signoff import lvs, magic
    os.makedirs(workdir, exist_ok=True)
    sp = layout_spice or magic.extract_lvs(gds, top, os.path.join(workdir, "ext"), timeout=900)
    ref = reference_spice(netlist, top, os.path.join(workdir, "reference.spice"))
    res = lvs.lvs(sp, top, ref, dualrail.read_verilog(netlist, top)["top"], workdir)
    return dict(match=res["match"], reasons=res["reasons"], layout_spice=sp, reference=ref)


# ---------------------------------------------------------------- report
def _slack(r, scene):
    if scene in r["slack_ns"]:
        text = r["sta_paths"].get(scene, "")
        sp = re.search(r"^Startpoint: (\S+)", text, re.M)
        ep = re.search(r"^Endpoint: (\S+)", text, re.M)
        arr = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", text, re.M)
        through = [m for m in re.findall(r"^\s.*?[v^] (\S+) \((\S+)\)$", text, re.M)
                   if "/" in m[0] and m[1] not in library.CELLS]          # hard macro pins
        path = ""
        if sp and ep and arr:
            via = f" through {', '.join(x[0] for x in through)}" if through else ""
            path = f" (worst path {sp.group(1)} -> {ep.group(1)}{via}, arrival {float(arr.group(1)):.3f} ns)"
        return f"{r['slack_ns'][scene]:.3f} ns{path}"
    return f"NOT TIMED ({r.get('sta_error')})"


def report_md(r, adder=None, out="reports/block.md"):
    """The block report; `adder`: the adder variant swapped in by --adder (None: as block.v names it)."""
    swap = f" with the adder macro swapped for {adder}" if adder else ""
    L = [f"# Routed block: nt_block (tests/cases/block.v{swap})", "",
         f"Generated by `python -m nesttile.pnr.block{' --adder ' + adder if adder else ''} --report {out}` "
         "(plain OpenROAD, nesttile/pnr/block.tcl with platform/nt_dcv/*.tcl).", "",
         "| figure | value |", "|---|---|"]
    L += [f"| die / core (um) | {' '.join(f'{v:g}' for v in r['die'])} / {' '.join(f'{v:g}' for v in r['core'])} |",
          f"| core area | {r['core_area_um2']:.2f} um2 |",
          f"| cell area (all but fillers) | {r['cell_area_um2']:.2f} um2 |",
          f"| utilisation | {100 * r['utilisation']:.1f} % |",
          f"| instances (logic incl. tie) | {r['instances']} ({r['logic_instances']}) |",
          f"| routed wirelength | {r['wirelength_um']:.0f} um, {r['vias']} vias |",
          f"| router DRVs | {r['drvs']} |",
          f"| placement (rows, site grid, orientation, overlaps; our check on the DEF) | "
          f"{'legal' if not r['placement_problems'] else str(len(r['placement_problems'])) + ' problems'} |",
          f"| tap distance (LU.2/LU.3 < {r['taps']['limit_um']} um) | worst {r['taps']['worst_um']} um "
          f"(own-row taps only: {r['taps']['worst_own_row_um'] if r['taps']['worst_own_row_um'] is not None else 'a row without taps'} um), "
          f"tapcell -distance {r['tap_distance']} |",
          f"| worst slack tt (1.80 V 25 C) | {_slack(r, 'tt')} |",
          f"| worst slack ss (1.60 V 100 C) | {_slack(r, 'ss')} |",
          f"| dual-rail check | {'pass' if r['dualrail']['ok'] else 'FAIL'}, {len(r['dualrail']['pairs'])} pairs |"]
    if "drc" in r:
        L += [f"| Magic drc(full), merged GDS | {r['drc']['magic']} |",
              f"| KLayout sky130A_mr.drc (feol beol offgrid floating_met) | {r['drc']['klayout']} |",
              f"| netgen LVS vs block.v + leaf CDLs{' + macro CDL' if r.get('macro_placed') else ''} | "
              f"{'match' if r['lvs']['match'] else 'MISMATCH'} |"]
    L += [f"| adder macro | {r['macro']} |", "",
          f"STA: OpenSTA, scenes tt and ss from lib/*.lib"
          f"{' and the macro Liberty files (macro/adder8/*.lib)' if r.get('macro_placed') else ''}, parasitics from OpenRCX (kit nom rules), "
          f"virtual clock {r['period_ns']} ns, input/output delay 0, input slew {dualrail.INPUT_SLEW_NS} ns, "
          f"output load {dualrail.OUTPUT_LOAD_PF * 1000:g} fF.", "",
          "Cells used:", "", "| cell | count |", "|---|---|"]
    L += [f"| {n} | {c} |" for n, c in r["masters"].items()]
    L += ["", "Dual-rail pairs (arrival of the pair = the later rail):", "",
          "| pair | tt ns | ss ns |", "|---|---|---|"]
    for p in r["dualrail"]["pairs"]:
        if "constant" in p:
            L.append(f"| {p['true']} / {p['comp']} | constant {p['constant']} | constant {p['constant']} |")
        else:
            a = p["arrival"]
            L.append(f"| {p['true']} / {p['comp']} | {a['tt']['pair']:.3f} ({a['tt']['later_rail']}) | "
                     f"{a['ss']['pair']:.3f} ({a['ss']['later_rail']}) |")
    L.append("")
    return "\n".join(L)


def swap_adder(netlist, name, workdir):
    """A copy of `netlist` in workdir with every instance of an adder macro variant
    (nesttile.macro.variant) replaced by the variant `name` (same ports: a user picks
    area or speed as one picks a drive strength).  Returns its path."""
    from nesttile.macro import variant
    try:
        v = variant.get(name)
    except variant.UnknownVariant as e:
        raise BlockError(str(e)) from None
    names = [x.macro for x in variant.all_variants()]
    with open(netlist) as f:
        text = f.read()
    new, n = re.subn(r"\b(" + "|".join(map(re.escape, names)) + r")\b(?=\s+\w+\s*\()", v.macro, text)
    if n == 0:
        raise BlockError(f"{netlist} instantiates no adder macro variant ({', '.join(names)}) to swap")
    os.makedirs(workdir, exist_ok=True)
    out = os.path.join(os.path.abspath(workdir), f"{v.macro}__{os.path.basename(netlist)}")
    with open(out, "w") as f:
        f.write(new)
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nesttile.pnr.block")
    ap.add_argument("workdir", nargs="?", default=WORKDIR)
    ap.add_argument("--netlist", default=NETLIST)
    ap.add_argument("--top", default=TOP)
    ap.add_argument("--adder", help="place this adder macro variant (nt_dcv__adder8d / nt_dcv__adder8f, "
                                    "or d / f) instead of the one the netlist names")
    ap.add_argument("--report")
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--update-lef", action="store_true",
                    help=f"write {os.path.relpath(PLATFORM_LEF, ROOT)} and stop")
    a = ap.parse_args(argv)
    if a.update_lef:
        try:
            text = platform_lef_text()
        except (BlockError, library.UnknownCell) as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        with open(PLATFORM_LEF, "w") as f:
            f.write(text)
        print(PLATFORM_LEF)
        return 0
    t0 = time.time()
    try:
        netlist = swap_adder(a.netlist, a.adder, a.workdir) if a.adder else a.netlist
        r = run_block(a.workdir, netlist, a.top, signoff=not a.no_signoff)
    except (BlockError, dualrail.NetlistError, dualrail.DualRailError, merge.MergeError,
            tools.SignoffError, lef.LefError, library.UnknownCell) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if a.report:
        from nesttile.macro import variant
        with open(a.report, "w") as f:
            f.write(report_md(r, variant.get(a.adder).macro if a.adder else None,
                              os.path.join("reports", os.path.basename(a.report))))
    for k in ("drvs", "instances", "utilisation", "wirelength_um", "slack_ns", "drc", "macro"):
        if k in r:
            v = r[k] if k != "drc" else {x: r[k][x] for x in ("magic", "klayout")}
            print(f"{k}: {v}")
    print(f"placement: {r['placement_problems'] or 'legal'}")
    print(f"taps: worst {r['taps']['worst_um']} um ({'ok' if r['taps']['ok'] else 'FAIL'})")
    print(f"dualrail: {'pass' if r['dualrail']['ok'] else 'FAIL'} {r['dualrail']['errors']}")
    if r.get("sta_error"):
        print(f"error: {r['sta_error']}", file=sys.stderr)
    if "lvs" in r:
        print(f"lvs: {'match' if r['lvs']['match'] else 'MISMATCH ' + str(r['lvs']['reasons'])}")
    print(f"seconds: {time.time() - t0:.1f} {r['times_s']}")
    print(f"block: {'pass' if r['ok'] else 'FAIL'}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
