"""Static output stage of a DCVSL cell: one inverter (nfet_01v8 + pfet_01v8_hvt)
per output rail, so no external load hangs on the ratioed cross-coupled node.

One drawing, used by every buffered DCVSL cell (issue 14).  The stage is a
block of SITES whole sites placed beside the cell's core, on its right
(side='right': the core ends at x0) or on its left (side='left': the core
starts at x0, the block is the mirror image).  x-plan from the core side
outward (both diffusions, one strip each):

    | col_m  d_m  g_m  VGND/VPWR  g_t  d_t  col_t |

g_m: gate whose poly contact sits in row 1 (pc.row1_y0); its input arrives
     on met1 channel M1 (mcon on the row-1 li pad at m1ch.M1).
g_t: gate whose input arrives on met1 at the row-2 level: its poly contact
     sits in row 1 too (a row-2 contact would lie under the pdiff: licon.9),
     and its li1 pad rises to an mcon at pc.row2_y0.
Both runs come in from the core side over the block: the row-2 run passes
above g_m's M1 pad, the M1 run ends at g_m.  Each drain d_* ties through
li1 straps (contact bands) to its output column col_*, which sits on an hd
x-track and carries the li1 pin at y-track 3.  The middle contact is the
shared source (VGND below, VPWR above).

Distances (each from the rule table):
  col_m - g_m  = li.1 + li.3            (column clear of g_m's row-1 li pad)
  g_t - g_m    >= two row-1 pad half widths + poly.2 (and two contact-gate
                  distances); stretched so both columns land on x-tracks
  col_t - g_t  = li.1 + li.3            (column clear of g_t's li pad)
The caller draws the two met1 runs from its core nets to the returned gate
x positions (the mcons on the gate pads are drawn here).

Drives 2 and 4 (fingers=2 or 4 per inverter): one strip of contacts 2 x
(contact-gate distance) apart, sources and drains alternating, the middle
source shared by the two inverters; each inverter's gates are joined by a
row-1 poly bar carrying its one poly contact, which sits above a source:

  fingers 2:  | S(pad m) g D g S g D g S(pad t) |
  fingers 4:  | S g D g S(pad m) g D g S g D g S(pad t) g D g S |

Every drain gets its own li1 column; the two drain columns of a 4-finger
inverter are joined by a li1 bar above the row-1 pads (m) or on met1
channel M0 (t, whose pad rises to the row-2 level through the bar's band).
The output pin is a li1 flag from one drain column to the nearest x-track
on the side away from the inverter's pad (y-track 3 for m; for 2 fingers
y-track 2 for t, so the two flags never meet).
"""
import math
from .geom import Cell, half, SITE, contact_gate, diff_end, track_y
from .rules import R

WN = 420          # nfet_01v8 width of each inverter (ndiff.wmax)
WP = 420          # pfet_01v8_hvt width of each inverter (pdiff.wmax)
PIN_TRACK_Y = 3   # y-track of the output pins (1.19 um)


def _plan():
    """Offsets (nm) from the stage's core-side edge, measured outward (1 finger)."""
    hl, hc = half(R("li", "width")), half(R("licon", "size"))
    cg = contact_gate()
    li_clear = 2 * hl + R("li", "space")                        # column to a gate's li pad
    pad1 = hc + R("licon", "poly_enc")                          # row-1 poly pad half width
    col_m = R("track", "x0")                                    # first x-track of the block
    if col_m - hl < R("cell", "li_margin"):
        raise ValueError("output stage: first column closer than li.3/2 to the block edge")
    g_m = col_m + li_clear
    d_m = g_m - cg
    if d_m - diff_end() < R("cell", "diff_margin"):
        raise ValueError("output stage: diffusion closer than difftap.3/2 to the block edge")
    gt_min = g_m + max(2 * pad1 + R("poly", "space"),           # the two row-1 poly pads
                       2 * cg)                                  # the shared source contact between
    ct_off = li_clear                                           # g_t to its column
    k = -(-(gt_min + ct_off - col_m) // SITE)                   # columns k sites apart
    col_t = col_m + k * SITE
    g_t = col_t - ct_off
    d_t = g_t + cg
    s = (g_m + g_t) // 2
    s -= s % R("grid", "mfg")
    if s - g_m < cg or g_t - s < cg:
        raise ValueError("output stage: no room for the shared source contact")
    right = max(col_t + hl + R("cell", "li_margin"), d_t + diff_end() + R("cell", "diff_margin"))
    sites = -(-right // SITE)
    return dict(col_m=col_m, d_m=d_m, g_m=g_m, s=s, g_t=g_t, d_t=d_t, col_t=col_t, sites=sites)


def _track_toward(x, direction):
    """Nearest x-track at or beyond x in direction +1 / -1 (offsets from a site edge)."""
    t0 = R("track", "x0")
    k = (x - t0) / SITE
    k = math.ceil(k) if direction > 0 else math.floor(k)
    return t0 + k * SITE


def _fplan(f):
    """Offsets (nm) from the core-side edge for f = 2 or 4 fingers per inverter."""
    if f not in (2, 4):
        raise ValueError(f"output stage: {f} fingers (1, 2 or 4 are drawn)")
    cg, de = contact_gate(), diff_end()
    c0 = R("cell", "diff_margin") + de
    cs = [c0 + 2 * cg * i for i in range(2 * f + 1)]
    gates = [x + cg for x in cs[:-1]]
    pm, pt = (cs[0], cs[4]) if f == 2 else (cs[2], cs[6])
    dm = [cs[i] for i in range(1, f + 1, 2)]
    dt = [cs[i] for i in range(f + 1, 2 * f + 1, 2)]
    # pin flags: from a drain column away from the inverter's pad
    if f == 2:
        fm, ft = (dm[0], +1, 3), (dt[0], -1, 2)
    else:
        fm, ft = (dm[0], -1, 3), (dt[-1], +1, 3)
    flags = [(d, _track_toward(d, sgn), ty) for d, sgn, ty in (fm, ft)]
    right = max(cs[-1] + de + R("cell", "diff_margin"),
                max(t for _, t, _ in flags) + half(R("li", "width")) + R("cell", "li_margin"))
    return dict(cs=cs, gm=gates[:f], gt=gates[f:], pm=pm, pt=pt, dm=dm, dt=dt, flags=flags,
                sites=-(-right // SITE))


def sites(fingers=1):
    """Whole sites the stage adds to a cell."""
    return _plan()["sites"] if fingers == 1 else _fplan(fingers)["sites"]


SITES = sites(1)


def draw(c, x0, side, out_m, out_t, fingers=1):
    """Draw the stage into Cell c; x0 = the core-side edge of the block (a
    multiple of the site).  out_m / out_t: the output pin driven by the gate
    fed on M1 / at the row-2 level.  fingers: 1, 2 or 4 per inverter.
    Returns dict with the absolute x of g_m, g_t (the callers' met1 runs end
    there), the block's outer edge, and the y of the two input levels."""
    if side not in ("right", "left"):
        raise ValueError(f"output stage side {side!r}: 'right' or 'left'")
    if x0 % SITE:
        raise ValueError(f"output stage edge {x0} is not on the site grid")
    if fingers != 1:
        return _draw_fingers(c, x0, side, out_m, out_t, fingers)
    p = _plan()
    sg = 1 if side == "right" else -1
    X = {k: x0 + sg * v for k, v in p.items() if k != "sites"}
    outer = x0 + sg * p["sites"] * SITE
    if not (0 <= min(x0, outer) and max(x0, outer) <= c.W):
        raise ValueError(f"{c.name}: output stage [{min(x0, outer)}, {max(x0, outer)}] outside the cell")
    de = diff_end()
    lo, hi = sorted((X["d_m"], X["d_t"]))
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, lo - de, hi + de, w)
        c.dcon(k, X["s"], w, rail=True)
        c.dcon(k, X["d_m"], w)
        c.dcon(k, X["d_t"], w)
    for g in (X["g_m"], X["g_t"]):
        c.cmos_gate(g, WN, WP)
    c.pad(X["g_m"], 1)
    y2 = R("pc", "row2_y0")
    c.pad(X["g_t"], 1, li_ext=(Cell.pad_bottom(1), y2 + R("mcon", "size")))   # li up to the row-2 mcon
    c.mcon(X["g_m"], R("m1ch", "M1"))
    c.mcon(X["g_t"], y2)
    ty = track_y(PIN_TRACK_Y)
    for out, d, col in ((out_m, X["d_m"], X["col_m"]), (out_t, X["d_t"], X["col_t"])):
        b = c.drain_column(d, col)
        c.track_pin(out, (b.left, b.bottom, b.right, b.top), col, ty)
    return dict(g_m=X["g_m"], g_t=X["g_t"], outer=outer, y_m=R("m1ch", "M1"), y_t=R("pc", "row2_y0"))


def _draw_fingers(c, x0, side, out_m, out_t, f):
    p = _fplan(f)
    sg = 1 if side == "right" else -1

    def X(v):
        return x0 + sg * v
    outer = X(p["sites"] * SITE)
    if not (0 <= min(x0, outer) and max(x0, outer) <= c.W):
        raise ValueError(f"{c.name}: output stage [{min(x0, outer)}, {max(x0, outer)}] outside the cell")
    de, hl, hp = diff_end(), half(R("li", "width")), half(R("poly", "width"))
    cs = [X(v) for v in p["cs"]]
    sources = set(cs[0::2])
    lo, hi = min(cs), max(cs)
    for k, w in (("n", WN), ("p", WP)):
        c.diff(k, lo - de, hi + de, w)
        for x in cs:
            c.dcon(k, x, w, rail=x in sources)
    for g in p["gm"] + p["gt"]:
        c.cmos_gate(X(g), WN, WP)
    # one row-1 poly bar per inverter, over its gates and its pad
    for gs, pad in ((p["gm"], p["pm"]), (p["gt"], p["pt"])):
        xs = [X(g) for g in gs] + [X(pad)]
        c.rect("poly.drawing", min(xs) - hp, Cell.pad_bottom(1), max(xs) + hp, Cell.pad_top(1))
    y2 = R("pc", "row2_y0")
    c.pad(X(p["pm"]), 1)
    c.pad(X(p["pt"]), 1, li_ext=(Cell.pad_bottom(1), y2 + R("mcon", "size")))
    c.mcon(X(p["pm"]), R("m1ch", "M1"))
    c.mcon(X(p["pt"]), y2)
    cols = {d: c.drain_column(X(d), X(d)) for d in p["dm"] + p["dt"]}
    if f == 4:
        e = R("li", "licon_enc_dir")
        by0 = R("pc", "row1_y0") + R("licon", "size") + e + R("li", "space")   # row-1 li pad top + li.3
        a, b = sorted(X(d) for d in p["dm"])
        c.li(a - hl, by0, b + hl, by0 + R("li", "width"))                         # m drains: li bar
        m0 = R("m1ch", "M0")
        for d in p["dt"]:
            c.mcon(X(d), m0)
        a, b = sorted(X(d) for d in p["dt"])
        c.m1_h(m0 + half(R("mcon", "size")), a, b)                                # t drains: M0
    for out, (d, t, ty) in zip((out_m, out_t), p["flags"]):
        y = track_y(ty)
        a, b = sorted((X(d), X(t)))
        box = (a - hl, y - hl, b + hl, y + hl)
        c.li(*box)
        c.track_pin(out, box, X(t), y)
        col = cols[d]
        c.pin(out, (col.left, col.bottom, col.right, col.top), label=False)
    return dict(g_m=X(p["pm"]), g_t=X(p["pt"]), outer=outer, y_m=R("m1ch", "M1"), y_t=y2)
