"""Proof that no cell is a copy of a kit cell: KLayout XOR of diffusion, poly,
li1 and met1 between each of our cells and every sky130_fd_sc_hd cell of the
same width (read from the kit GDS at run time). A cell 'equals' a kit cell
when all four XORs are empty; the check reports the smallest XOR area seen.

    python -m nesttile.signoff.kitxor [OUT.md]
"""
import os
import sys

import klayout.db as db

from .. import library
from ..build import build
from ..layers import gds
from .tools import kit_file

LAYERS = ("diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing")


def _kit():
    L = db.Layout()
    L.read(kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"))
    return L


def _width(layout, cell):
    return cell.bbox_per_layer(layout.layer(*gds("areaid.sc"))).width()


def _regions(layout, cell):
    return {n: db.Region(cell.begin_shapes_rec(layout.layer(*gds(n)))).merged() for n in LAYERS}


def kit_by_width(kit):
    kcells = {}
    for c in kit.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            w = _width(kit, c)
            if w > 0:
                kcells.setdefault(int(round(w * kit.dbu * 1000)), []).append(c)
    return kcells


def closest(layout, cell, w, kit, kcells):
    """(kit cell name, XOR area nm^2) of the closest same-width kit cell, or None."""
    mine = _regions(layout, cell)
    best = None
    for kc in kcells.get(w, []):
        theirs = _regions(kit, kc)
        area = sum((mine[ln] ^ theirs[ln]).area() for ln in LAYERS)   # both in 1 nm dbu
        if best is None or area < best[1]:
            best = (kc.name, area)
    return best


def compare_all(names=None):
    kit = _kit()
    kcells = kit_by_width(kit)
    out = []
    for n in names or (library.names() + library.cml_names()):
        ours = build(n)
        w = ours.W
        same = kcells.get(w, [])
        best = closest(ours.layout, ours.top, w, kit, kcells)
        out.append(dict(cell=n, width_um=w / 1000, kit_cells_same_width=len(same),
                        closest=best[0] if best else None,
                        min_xor_um2=round(best[1] / 1e6, 3) if best else None,
                        equal=bool(best and best[1] == 0)))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rows = compare_all()
    L = ["| cell | width um | kit cells of that width | closest kit cell | XOR area um2 (diff+poly+li1+met1) | equal |",
         "|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['cell']} | {r['width_um']:.2f} | {r['kit_cells_same_width']} | {r['closest']} | "
                 f"{r['min_xor_um2']} | {'YES' if r['equal'] else 'no'} |")
    text = "\n".join(L) + "\n"
    if argv:
        with open(argv[0], "w") as f:
            f.write(text)
    print(text)
    return 1 if any(r["equal"] for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
