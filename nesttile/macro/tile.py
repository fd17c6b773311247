"""Tile (one bit) and 8-bit array of the dual-rail ripple adder, by abutment,
for every variant of nesttile.macro.variant (nt_dcv__adder8d dense,
nt_dcv__adder8f fast).

Tile `<macro>_bit`, one row, left to right as variant.order says, e.g.
    dense: nt_dcv__tapvpwrvgnd_1 | xor3u_1 (sum) | maj3u_1 (carry)
    fast:  inv_1 inv_1 (sum rails) | xor3u_1 | tap | maj3u_1 | inv_1 inv_1 (carry rails)
No transistor is drawn here: the tile is placements of the leaf cells plus
their wiring above the cells:
  * via stacks onto the leaf pins: mcon + met1 pad + via1 on a pin's li1
    (where no leaf met1 is), or via1 + met1 patch on a pin's own met1;
  * met2 drops from each stack to its wire;
  * 4 horizontal met3 tracks: A, A_N, B_N, and one shared by S, S_N and B;
  * 2 horizontal met2 carry tracks over the rails: C (over VPWR) and C_N
    (over VGND); the carry-out rails of bit i run on them to the carry
    inputs of bit i+1's sum and carry cells, across the tile edge (abutment);
  * tile-local rails (fast: sum / carry cell -> its inverters) on free stretches
    of the met3 tracks (LEF: obstructions, not pins).
Which leaf pin goes to which tile net (variant.conn) and onto which track
(variant.tracks) is the variant's plan.
Array `<macro>`: 8 tiles abutted, a closing tap, CI/CI_N at the left
edge and CO/CO_N at the right edge on the met2 carry tracks.

Every number comes from rules.py / rules_macro.py; the via-stack places are
searched (geometry.Context) against the leaf geometry, then the result is
signed off with Magic drc(full) and the kit KLayout deck.

    python -m nesttile.macro.tile OUTDIR [--variant d|f]   (writes the GDS, prints the plan)
"""
import argparse
import os
import sys

import klayout.db as db

from .geometry import Context, leaf, layer_gds, GeometryError
from .rules_macro import R, via1_pad, via2_m2_pad, m3_tracks
from . import variant as V

NBITS = V.NBITS
TAP = V.TAP
TILE_PORTS = ["A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N"]
GRID_STEP = 20        # nm, candidate via-centre grid in the search (multiple of the 5 nm grid)
MAX_CAND = 1500


class TileError(GeometryError):
    pass


def placements(v=None):
    """[(instance key, leaf name, x)] of one tile of variant v (default: the current one)
    and the tile width (nm)."""
    v = V.get(v or V.current())
    out, x = [], 0
    for key, name in v.order:
        out.append((key, name, x))
        x += leaf(name)["W"]
    return out, x


def global_net(v, k, inst, pin):
    """Net of leaf pin `pin` of instance `inst` in tile k (carry chained)."""
    if pin in ("VPWR", "VGND"):
        return pin
    if (inst, pin) not in v.conn:
        raise TileError(f"{v.macro}: leaf pin {inst}.{pin} has no tile net in the variant's plan")
    return tile_net(k, v.conn[(inst, pin)])


def tile_net(k, local):
    """Global name of tile-local net `local` in tile k."""
    if local == "CO":
        return f"CI@{k + 1}"
    if local == "CO_N":
        return f"CI_N@{k + 1}"
    return f"{local}@{k}"


def _box(cx, cy, w, h):
    return db.Box(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


def leaf_trans(v, key, x, dx=0):
    """Placement of leaf instance `key` at x (+ dx): as drawn (R0), or mirrored about
    its vertical axis (MY, variant.flip) so that its pins come nearer their wires."""
    if key in v.flip:
        return db.Trans(db.Trans.M90, dx + x + leaf(dict(v.order)[key])["W"], 0)
    return db.Trans(dx + x, 0)


def _context(v, tiles=(-1, 0, 1)):
    """Leaf geometry of several tiles with global nets."""
    ctx = Context()
    pl, W = placements(v)
    for k in tiles:
        for key, name, x in pl:
            lf = leaf(name)
            t = leaf_trans(v, key, x, k * W)
            for pin, regs in lf["nets"].items():
                net = global_net(v, k, key, pin)
                for layer, r in regs.items():
                    ctx.add(layer, net, r.transformed(t))
            for j, regs in enumerate(lf["internal"]):
                for layer, r in regs.items():
                    ctx.add(layer, f"int{k}.{key}.{j}", r.transformed(t))
    return ctx, pl, W


def _axis(lo, hi, step, extra=()):
    """5 nm grid values in [lo, hi], thinned to `step` (ends, middle and the
    `extra` values that fall inside kept)."""
    g = R("grid", "mfg")
    v = list(range(-(-lo // g) * g, hi + 1, g))
    if len(v) <= 3:
        return v
    keep = set(v[::step // g]) | {v[0], v[-1], v[len(v) // 2]}
    keep |= {e for e in extra if lo <= e <= hi and e % g == 0}
    return sorted(keep)


def _candidates(region, cut, pref, step=GRID_STEP, ys=()):
    """Via centres (x, y) on the grid where a square cut of size `cut` lies
    inside region, nearest to pref first (lazy)."""
    h = cut // 2
    band = region.sized(-(h - 3))           # centres whose cut may lie inside
    pts = set()
    boxes = [t.bbox() for poly in band.each() for t in poly.decompose_trapezoids()]
    for b in boxes:
        for x in _axis(b.left, b.right, step):
            for y in _axis(b.bottom, b.top, step, ys):
                pts.add((x, y))
    n = 0
    for q in sorted(pts, key=lambda q: (abs(q[0] - pref[0]) + abs(q[1] - pref[1]), q)):
        if (db.Region(db.Box(q[0] - h, q[1] - h, q[0] + h, q[1] + h)) - region).is_empty():
            yield q
            n += 1
            if n >= MAX_CAND:
                return


def _stack(kind, x, y, target, o1, o2, o3):
    """Shapes (layer -> [Box]) of one via stack at (x, y) to target.
    o1: met1 pad direction, o2: met2 via1-pad direction, o3: via2 met2-pad direction."""
    s = {}
    c = R("mcon", "size")
    v1 = R("via1", "size")
    if kind == "li":
        s["mcon"] = [_box(x, y, c, c)]
        # met1 pad: encloses the mcon (met1.4/met1.5) and the via1 (via.4a/via.5a)
    pw, ph = via1_pad(o1)
    s["met1"] = [_box(x, y, pw, ph)]
    s["via1"] = [_box(x, y, v1, v1)]
    qw, qh = via1_pad(o2)
    m2 = [_box(x, y, qw, qh)]
    hw = R("m2stub", "width") // 2
    if target[0] == "m3":
        yt = m3_tracks()[target[1]]
        v2 = R("via2", "size")
        rw, rh = via2_m2_pad(o3)
        p2 = _box(x, yt, rw, rh)
        m2.append(p2)
        s["via2"] = [_box(x, yt, v2, v2)]
        lo, hi = sorted((y, yt))
        if hi > lo:
            p1 = m2[0]
            gap = max(p2.bottom - p1.top, p1.bottom - p2.top)
            bw = 2 * hw
            if 0 < gap < R("m2", "space") or gap <= 0:
                bw = min(qw, rw)
            m2.append(_box(x, (lo + hi) // 2, bw, hi - lo))
    else:
        yt = R("m2trk", "c_y") if target[1] == "C" else R("m2trk", "cn_y")
        lo, hi = sorted((y, yt))
        m2.append(db.Box(x - hw, lo, x + hw, hi))
    s["met2"] = m2
    return s


def _check_stack(ctx, net, s, tracks=None):
    """Rule problems of stack s (net) against ctx; `tracks` (a Context holding the
    two met2 carry tracks over the whole tile row) is checked too for a stop that
    does not land on a carry track: its met2 must keep met2.2 from them."""
    probs = []
    for layer in ("mcon", "met1", "via1", "met2", "via2"):
        for b in s.get(layer, []):
            probs += ctx.problems(layer, net, b)
    if tracks is not None:
        for b in s.get("met2", []):
            probs += tracks.problems("met2", net, b)
    return probs


def _m3_free(stacks, net, target, x):
    """A stop of `net` at x onto met3 track `target` keeps the track's segments apart:
    the net's segment (its stops so far and x) holds no other net's stop, and x lies in
    no other net's segment (each enlarged by the via2 enclosure and met3.2)."""
    if target[0] != "m3":
        return True
    half, space = R("m3trk", "width") // 2, R("m3", "space")
    mine = [st["x"] for st in stacks if st["target"] == target and st["net"] == net] + [x]
    lo, hi = min(mine) - half, max(mine) + half
    others = {}
    for st in stacks:
        if st["target"] == target and st["net"] != net:
            others.setdefault(st["net"], []).append(st["x"])
    for xs in others.values():
        if max(xs) + half + space > lo and min(xs) - half - space < hi:
            return False
    return True


def _track_context(W, tiles=(-1, 0, 1)):
    """The met2 carry tracks (C over VPWR, C_N over VGND) over the full width of the
    tiles, as foreign nets: the search keeps every other stop's met2 clear of them."""
    tr = Context()
    hw = R("m2trk", "width") // 2
    for trk, y in (("C", R("m2trk", "c_y")), ("CN", R("m2trk", "cn_y"))):
        tr.add("met2", f"__track_{trk}", db.Box(min(tiles) * W, y - hw, (max(tiles) + 1) * W, y + hw))
    return tr


def _add(ctx, net_of_k, s, W, tiles=(-1, 0, 1)):
    for k in tiles:
        t = db.Trans(k * W, 0)
        for layer, boxes in s.items():
            for b in boxes:
                ctx.add(layer, net_of_k(k), db.Region(b).transformed(t))


def plan(v=None):
    """Search the via stacks of one tile of variant v; returns dict(W, placements,
    stacks=[...], m3=[(net, track, x0, x1)], m2=[(net, 'C'/'CN', x0, x1)])."""
    v = V.get(v or V.current())
    ctx, pl, W = _context(v)
    tracks = _track_context(W)
    xoff = {k: x for k, _, x in pl}
    lname = {k: n for k, n, _ in pl}
    stacks = []
    for inst, pin, kinds, pref in v.stops:
        local = v.conn[(inst, pin)]
        target = v.tracks[local]
        lf = leaf(lname[inst])
        if pin not in lf["nets"]:
            raise TileError(f"{lname[inst]} has no pin {pin}")
        regs = lf["nets"][pin]
        t = leaf_trans(v, inst, xoff[inst])
        net = tile_net(0, local)
        found = None
        tried = 0
        for kind in kinds:
            if kind == "li":
                region, cut = regs["li1"].transformed(t), R("mcon", "size")
            else:
                region, cut = regs["met1"].transformed(t), R("via1", "size")
            if region.is_empty():
                continue
            if pref is None or (kind == "li" and kinds[0] != "li"):
                pb = lf["cell"].pins
                box = [b for n, l, b in pb if n == pin and l == "li1"][0].transformed(t)
                p = ((box.left + box.right) // 2, (box.bottom + box.top) // 2)
            else:
                q = t * db.Point(*pref)
                p = (q.x, q.y)
            ys = m3_tracks() if target[0] == "m3" else ()
            # a carry-out stop lies right of every carry-in stop on its track, met2.2 apart:
            # the track is cut between them (CI from the left edge, CO to the right edge)
            xmin = None
            if local in ("CO", "CO_N"):
                xin = [st["x"] for st in stacks if st["target"] == target and st["net"] in ("CI", "CI_N")]
                if xin:
                    xmin = max(xin) + R("m2stub", "width") + R("m2", "space")
            for (x, y) in _candidates(region, cut, p, ys=ys):
                if xmin is not None and x < xmin:
                    continue
                if v.strict_tracks and not _m3_free(stacks, local, target, x):
                    continue
                for o1 in ("y", "x"):
                    for o2 in ("y", "x"):
                        for o3 in (("x", "y") if target[0] == "m3" else ("x",)):
                            tried += 1
                            s = _stack(kind, x, y, target, o1, o2, o3)
                            if not _check_stack(ctx, net, s, tracks if target[0] == "m3" else None):
                                found = (kind, x, y, o1, o2, o3, s)
                                break
                        if found:
                            break
                    if found:
                        break
                if found:
                    break
            if found:
                break
        if not found:
            raise TileError(f"no legal via stack for {inst}.{pin} ({local}) after {tried} tries")
        kind, x, y, o1, o2, o3, s = found
        _add(ctx, lambda k, local=local: tile_net(k, local), s, W)
        stacks.append(dict(inst=inst, pin=pin, net=local, kind=kind, x=x, y=y, target=target,
                           o=(o1, o2, o3), shapes=s))
    # met3 segments: one per net on its track, over its via2s, at least met3.6 in area
    tw = R("m3trk", "width")
    enc = (tw - R("via2", "size")) // 2 + R("via2", "size") // 2
    minlen = -(-R("m3", "min_area") // tw)
    minlen = -(-minlen // R("grid", "mfg")) * R("grid", "mfg")
    m3 = []
    by = {}
    for st in stacks:
        if st["target"][0] == "m3":
            by.setdefault((st["net"], st["target"][1]), []).append(st["x"])
    for (net, trk), xs in sorted(by.items(), key=lambda kv: min(kv[1])):
        x0, x1 = min(xs) - enc, max(xs) + enc
        if x1 - x0 < minlen:
            grow = minlen - (x1 - x0)
            x0 -= grow // 2
            x0 -= x0 % R("grid", "mfg")
            x1 = x0 + minlen
        m3.append((net, trk, x0, x1))
    for net, trk, x0, x1 in m3:
        y = m3_tracks()[trk]
        b = db.Box(x0, y - tw // 2, x1, y + tw // 2)
        for k in (-1, 0, 1):
            pr = ctx.problems("met3", tile_net(k, net), db.Region(b).transformed(db.Trans(k * W, 0)))
            if pr:
                raise TileError(f"met3 segment of {net} on track {trk}: {pr}")
            ctx.add("met3", tile_net(k, net), db.Region(b).transformed(db.Trans(k * W, 0)))
    # met2 carry tracks: CI from the tile's left edge to its last C stop, CO from the
    # maj3 Y stop to the right edge (it continues as CI of the next tile)
    hw = R("m2trk", "width") // 2
    m2 = []
    for trk, cin, cout in (("C", "CI", "CO"), ("CN", "CI_N", "CO_N")):
        xin = [st["x"] for st in stacks if st["net"] == cin]
        xout = [st["x"] for st in stacks if st["net"] == cout]
        m2.append((cin, trk, 0, max(xin) + R("m2stub", "width") // 2))
        m2.append((cout, trk, min(xout) - R("m2stub", "width") // 2, W))
    for net, trk, x0, x1 in m2:
        y = R("m2trk", "c_y") if trk == "C" else R("m2trk", "cn_y")
        b = db.Box(x0, y - hw, x1, y + hw)
        pr = ctx.problems("met2", tile_net(0, net), db.Region(b))
        if pr:
            raise TileError(f"met2 carry track {net}: {pr}")
        ctx.add("met2", tile_net(0, net), db.Region(b))
    return dict(W=W, placements=pl, stacks=stacks, m3=m3, m2=m2, variant=v.key)


# ---------------------------------------------------------------- GDS writing
PIN_LEN = 280          # nm: met2 carry pin at a tile/macro edge


def _layer(layout, name):
    return layout.layer(*layer_gds(name))


def _pin(cell, layout, layer, box, text):
    cell.shapes(_layer(layout, f"{layer}.pin")).insert(box)
    c = box.center()
    cell.shapes(_layer(layout, f"{layer}.label")).insert(db.Text(text, db.Trans(c.x, c.y)))


def pin_boxes(p, names=None):
    """Pin shapes of the tile (tile coordinates): {port: (layer, Box)} (tile-local nets
    on met3 are wires, not pins)."""
    names = names or {n: n for n in TILE_PORTS}
    out = {}
    tw = R("m3trk", "width")
    for net, trk, x0, x1 in p["m3"]:
        if net not in TILE_PORTS:
            continue
        y = m3_tracks()[trk]
        out[net] = ("met3", db.Box(x0, y - tw // 2, x1, y + tw // 2))
    hw = R("m2trk", "width") // 2
    for net, trk, x0, x1 in p["m2"]:
        y = R("m2trk", "c_y") if trk == "C" else R("m2trk", "cn_y")
        if net in ("CI", "CI_N"):
            out[net] = ("met2", db.Box(0, y - hw, PIN_LEN, y + hw))
        else:
            out[net] = ("met2", db.Box(p["W"] - PIN_LEN, y - hw, p["W"], y + hw))
    return out


def _rail_pins(cell, layout, W):
    hw = R("rail", "m1_width") // 2
    H = R("row", "height")
    for net, y in (("VGND", 0), ("VPWR", H)):
        _pin(cell, layout, "met1", db.Box(0, y - hw, W, y + hw), net)


def build_layout(p):
    """klayout Layout with the leaf cells, the tile cell and the macro cell of plan p."""
    v = V.get(p["variant"])
    layout = db.Layout()
    layout.dbu = 0.001
    leafs = {}
    for key, name, x in p["placements"]:
        src = leaf(name)["cell"]
        ci = layout.create_cell(src.name)
        ci.copy_tree(src.top)
        leafs[name] = ci
    W = p["W"]
    tile = layout.create_cell(v.tile)
    for key, name, x in p["placements"]:
        tile.insert(db.CellInstArray(leafs[name].cell_index(), leaf_trans(v, key, x)))
    for st in p["stacks"]:
        for layer, boxes in st["shapes"].items():
            lname = {"mcon": "mcon.drawing", "met1": "met1.drawing", "via1": "via1.drawing",
                     "met2": "met2.drawing", "via2": "via2.drawing"}[layer]
            for b in boxes:
                tile.shapes(_layer(layout, lname)).insert(b)
    tw = R("m3trk", "width")
    for net, trk, x0, x1 in p["m3"]:
        y = m3_tracks()[trk]
        tile.shapes(_layer(layout, "met3.drawing")).insert(db.Box(x0, y - tw // 2, x1, y + tw // 2))
    hw = R("m2trk", "width") // 2
    for net, trk, x0, x1 in p["m2"]:
        y = R("m2trk", "c_y") if trk == "C" else R("m2trk", "cn_y")
        tile.shapes(_layer(layout, "met2.drawing")).insert(db.Box(x0, y - hw, x1, y + hw))
    for net, (layer, b) in pin_boxes(p).items():
        _pin(tile, layout, layer, b, net)
    _rail_pins(tile, layout, W)

    # the 8-bit array: tiles abutted, closing tap, carry tracks to the right edge
    top = layout.create_cell(v.macro)
    for k in range(NBITS):
        top.insert(db.CellInstArray(tile.cell_index(), db.Trans(k * W, 0)))
    xe = NBITS * W
    top.insert(db.CellInstArray(leafs[TAP].cell_index(), db.Trans(xe, 0)))
    Wm = xe + leaf(TAP)["W"]
    for net, trk, x0, x1 in p["m2"]:
        if net in ("CO", "CO_N"):
            y = R("m2trk", "c_y") if trk == "C" else R("m2trk", "cn_y")
            top.shapes(_layer(layout, "met2.drawing")).insert(db.Box(xe, y - hw, Wm, y + hw))
    for name, (layer, b) in macro_pins(p).items():
        _pin(top, layout, layer, b, name)
    _rail_pins(top, layout, Wm)
    return layout, dict(tile=v.tile, macro=v.macro, tile_W=W, macro_W=Wm, variant=v.key)


def macro_pins(p):
    """Macro port name -> (layer, Box) in macro coordinates."""
    W = p["W"]
    tb = pin_boxes(p)
    out = {}
    for k in range(NBITS):
        t = db.Trans(k * W, 0)
        for net in ("A", "A_N", "B", "B_N", "S", "S_N"):
            layer, b = tb[net]
            out[f"{net}[{k}]"] = (layer, b.transformed(t))
    out["CI"] = tb["CI"]
    out["CI_N"] = tb["CI_N"]
    Wm = NBITS * W + leaf(TAP)["W"]
    for net in ("CO", "CO_N"):
        layer, b = tb[net]
        out[net] = (layer, db.Box(Wm - PIN_LEN, b.bottom, Wm, b.top))
    return out


def write_gds(path, p):
    """One GDS holding the leaf cells, the tile and the macro (hierarchical)."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout, info = build_layout(p)
    layout.write(path)
    return path, info


def write_flat_gds(path, p, top=None):
    """A flattened copy of `top` for R+C extraction: the subcells' texts are
    dropped before flattening (only the top's port labels remain), so every
    device and wire lands in one cell whose ports are the top's pins."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout, info = build_layout(p)
    tc = layout.cell(top or info["macro"])
    for ci in tc.called_cells():
        c = layout.cell(ci)
        for li in layout.layer_indexes():
            sh = c.shapes(li)
            texts = [x for x in sh.each() if x.is_text()]
            for x in texts:
                sh.erase(x)
    tc.flatten(-1, True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(tc.cell_index())
    layout.write(path, opt)
    return path, info


def describe(p):
    lines = [f"{V.get(p['variant']).macro}: tile width {p['W']} nm; placements " +
             ", ".join(f"{n}@{x}" for _, n, x in p["placements"])]
    for st in p["stacks"]:
        lines.append(f"  {st['inst']}.{st['pin']:4s} -> {st['net']:5s} {st['kind']:2s} via1 at "
                     f"({st['x']},{st['y']}) target {st['target']} pads {st['o']}")
    for net, trk, x0, x1 in p["m3"]:
        lines.append(f"  met3 track {trk} (y={m3_tracks()[trk]}): {net} {x0}..{x1}")
    for net, trk, x0, x1 in p["m2"]:
        lines.append(f"  met2 track {trk}: {net} {x0}..{x1}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.macro.tile")
    ap.add_argument("outdir")
    V.add_argument(ap)
    a = ap.parse_args(argv)
    try:
        v = V.use(a.variant) if a.variant else V.current()
        p = plan(v)
        print(describe(p))
        path, info = write_gds(os.path.join(a.outdir, f"{v.macro}.gds"), p)
        flat, _ = write_flat_gds(os.path.join(a.outdir, f"{v.macro}_flat.gds"), p)
    except (GeometryError, V.UnknownVariant) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(path, flat, info)
    return 0


if __name__ == "__main__":
    sys.exit(main())
