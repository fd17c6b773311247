"""Stream a routed DEF to GDS with KLayout and put our cells' real layouts in it.

KLayout's LEF/DEF reader reads the tech LEF, our site/cell LEFs and the DEF
(routing, special routing, vias, pins, labels); every placed cell is resolved
to its GDS layout (built from source by nesttile.build, `macro_layouts`, LEF
geometry never used), so the output holds the cells as drawn and signed off.
A hard macro's GDS (e.g. build/adder8/gds/nt_dcv__adder8f.gds) is one more of
these files; the leaf cells it holds are checked equal to ours and taken once.

Layer mapping: LEF/DEF layer names are the kit's, so `<layer>.drawing /.pin
/.label` map to the kit GDS numbers below (sky130A.lyp). DEF pin shapes are
also copied to the drawing layer, so the top-level ports are real metal.

    python -m nesttile.pnr.merge DEF OUT.gds LEF... [--gds CELL.gds ...]

merge(def_path, lefs, cell_gds, out_gds, top=None) -> dict(top, cells, out)
"""
import os
import sys

import klayout.db as db

# kit numbers (sky130A.lyp) of the routing stack the DEF uses; nesttile.layers
# holds the device layers up to met1, these extend it to met5 for routed blocks
ROUTING = {
    "li1": (67, 20, 16, 5), "mcon": (67, 44, None, None),
    "met1": (68, 20, 16, 5), "via": (68, 44, None, None),
    "met2": (69, 20, 16, 5), "via2": (69, 44, None, None),
    "met3": (70, 20, 16, 5), "via3": (70, 44, None, None),
    "met4": (71, 20, 16, 5), "via4": (71, 44, None, None),
    "met5": (72, 20, 16, 5),
}
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")


class MergeError(RuntimeError):
    """The DEF cannot be streamed: a file is missing, a placed cell has no GDS, or a
    layer came out unmapped."""


def layer_map():
    lines = []
    for name, (ln, dt, pin, lab) in ROUTING.items():
        lines.append(f"'{name}.drawing' : {ln}/{dt}")
        if pin is not None:
            lines.append(f"'{name}.pin' : {ln}/{pin}")
            lines.append(f"'{name}.label' : {ln}/{lab}")
    return db.LayerMap.from_string("\n".join(lines))


def reader_options(lefs, macro_layout):
    opt = db.LoadLayoutOptions()
    c = opt.lefdef_config
    c.dbu = 0.001
    c.layer_map = layer_map()
    c.create_other_layers = True          # so an unmapped layer shows up (and is refused below)
    c.read_lef_with_def = False
    c.lef_files = [os.path.abspath(p) for p in lefs]
    c.macro_layouts = [macro_layout]
    c.macro_resolution_mode = 2           # never LEF geometry: always the GDS layout
    c.produce_routing = c.produce_special_routing = c.produce_via_geometry = True
    c.routing_suffix = c.special_routing_suffix = c.via_geometry_suffix = ".drawing"
    c.routing_datatype = c.special_routing_datatype = c.via_geometry_datatype = 20
    c.produce_pins = True
    c.pins_suffix, c.pins_datatype = ".pin", 16
    c.produce_labels = True
    c.labels_suffix, c.labels_datatype = ".label", 5
    c.produce_lef_pins = c.produce_lef_labels = False
    c.produce_obstructions = c.produce_blockages = c.produce_fills = False
    c.produce_cell_outlines = c.produce_placement_blockages = c.produce_regions = False
    return opt


def _need(path, what):
    if not os.path.isfile(path):
        raise MergeError(f"{what} {path} not found")
    return os.path.abspath(path)


def _cell_content(ly, cell):
    """Comparable content of one cell (not its children): per layer the merged
    polygons and the texts, and the child instances."""
    out = {}
    for li in ly.layer_indexes():
        sh = cell.shapes(li)
        if sh.is_empty():
            continue
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        r = db.Region(sh).merged()
        texts = sorted((s.text.string, s.text.x, s.text.y) for s in sh.each() if s.is_text())
        out[key] = (sorted(str(p) for p in r.each()), texts)
    insts = sorted((ly.cell(i.cell_index).name, str(i.cplx_trans), i.na, i.nb, str(i.a), str(i.b))
                   for i in cell.each_inst())
    return out, insts


def load_cells(cell_gds):
    """All GDS files in one layout. A cell that more than one file holds (e.g. a leaf
    cell inside a hard macro's GDS and in its own) must be the same in both: it is
    then taken once; a cell that differs is refused (MergeError)."""
    lib = db.Layout()
    lib.dbu = 0.001
    origin = {}
    for g in cell_gds:
        g = _need(g, "cell GDS")
        new = db.Layout()
        new.read(g)
        if abs(new.dbu - lib.dbu) > 1e-12:
            raise MergeError(f"{g}: database unit {new.dbu} um (expected {lib.dbu})")
        for c in new.each_cell():
            old = lib.cell(c.name)
            if old is not None and _cell_content(lib, old) != _cell_content(new, c):
                raise MergeError(f"cell {c.name} in {g} differs from the cell of that name "
                                 f"in {origin[c.name]}")
            origin.setdefault(c.name, g)
        opt = db.LoadLayoutOptions()
        opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
        lib.read(g, opt)
    return lib


def merge(def_path, lefs, cell_gds, out_gds, top=None):
    """Stream def_path to out_gds with the cells of cell_gds (list of GDS files)."""
    def_path = _need(def_path, "DEF")
    lefs = [_need(p, "LEF") for p in lefs]
    lib = load_cells(cell_gds)
    lib_cells = {c.name for c in lib.each_cell()}

    ly = db.Layout()
    ly.dbu = 0.001
    opt = reader_options(lefs, lib)
    ly.read(def_path, opt)
    tops = [c for c in ly.top_cells()]
    if top is None:
        if len(tops) != 1:
            raise MergeError(f"DEF {def_path} gave {len(tops)} top cells: {[c.name for c in tops]}")
        topcell = tops[0]
    else:
        topcell = ly.cell(top)
        if topcell is None:
            raise MergeError(f"DEF {def_path} has no design {top!r}")
    # every placed cell must be one of ours (a GDS layout), not a LEF abstract
    placed = set()
    for inst in topcell.each_inst():
        placed.add(inst.cell.name)
    via_prefix = opt.lefdef_config.via_cellname_prefix
    masters = {n for n in placed if not n.startswith(via_prefix)}
    missing = sorted(n for n in masters if n not in lib_cells)
    if missing:
        raise MergeError(f"placed cell(s) with no GDS layout: {', '.join(missing)}")
    for n in masters:
        c = ly.cell(n)
        if c.bbox().empty():
            raise MergeError(f"cell {n} is empty after the merge")
    # refuse layers outside the map (e.g. a DEF layer we do not know): look at the
    # top cell and the via cells the reader made, not at our cells' own layers
    known = set()
    for ln, dt, pin, lab in ROUTING.values():
        known |= {(ln, dt), (ln, pin), (ln, lab)}
    mine = [topcell] + [ly.cell(n) for n in placed if n.startswith(via_prefix)]
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in known:
            continue
        if any(not c.shapes(li).is_empty() for c in mine):
            raise MergeError(f"DEF shapes on unmapped layer {info} (not in nesttile.pnr.merge.ROUTING)")
    # DEF pins: copy the pin shapes to the drawing layer (real metal under the port)
    for name in METALS:
        ln, dt, pin, _ = ROUTING[name]
        lp = ly.find_layer(ln, pin)
        if lp is None:
            continue
        ld = ly.layer(ln, dt)
        for s in topcell.shapes(lp).each():
            topcell.shapes(ld).insert(s)
    out = db.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(topcell.name)
    t.copy_tree(topcell)
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    out.write(out_gds)
    return dict(top=topcell.name, cells=sorted(masters), out=os.path.abspath(out_gds))


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nesttile.pnr.merge")
    ap.add_argument("def_path")
    ap.add_argument("out")
    ap.add_argument("lefs", nargs="+")
    ap.add_argument("--gds", nargs="+", required=True)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    try:
        r = merge(a.def_path, a.lefs, a.gds, a.out, a.top)
    except MergeError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"{r['out']}: top {r['top']}, {len(r['cells'])} cell masters")
    return 0


if __name__ == "__main__":
    sys.exit(main())
