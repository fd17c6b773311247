"""Sign off a routed design in one command:

    python -m nesttile.signoff DESIGN.def|DESIGN.gds --netlist NETLIST.v [--top TOP]
                               [--lef EXTRA.lef ...] [--workdir DIR]

A DEF is first streamed to GDS with our cells' layouts (nesttile.pnr.merge: the kit tech
LEF, platform/nt_dcv/nt_dcv.lef and any --lef); a GDS is taken as it is.  Then Magic
drc(full) with the kit magicrc, the kit's KLayout deck (feol beol offgrid floating_met),
and netgen LVS of the Magic extraction against NETLIST (+ our cells' CDLs, wells tied to
the rails).  The netlist is the one that was routed: for a design through clock-tree
synthesis, the routed netlist written by OpenROAD (write_verilog), clock buffers
included; physical-only cells (taps, fillers, decaps) are ignored.
Exit 0 only with 0 Magic errors, 0 KLayout errors and an LVS match; results in
WORKDIR/signoff.json.
"""
import argparse
import json
import os
import sys
import time

from nesttile import library
from nesttile.signoff import kdrc, magic, tools


def signoff(design, netlist, top=None, lefs=(), workdir=None):
    from nesttile.pnr import block, dualrail, merge
    if not os.path.isfile(design):
        raise tools.SignoffError(f"design file {design} not found")
    if not os.path.isfile(netlist):
        raise tools.SignoffError(f"netlist {netlist} not found")
    nl = dualrail.read_verilog(netlist, top)
    top = nl["top"]
    workdir = os.path.abspath(workdir or os.path.join(library.ROOT, "build", "signoff", top))
    os.makedirs(workdir, exist_ok=True)
    res = dict(design=os.path.abspath(design), netlist=os.path.abspath(netlist), top=top, times_s={})
    t = time.time()
    ext = os.path.splitext(design)[1].lower()
    if ext == ".def":
        cell_gds = block.build_cells(os.path.join(workdir, "gds"))
        gds = os.path.join(workdir, f"{top}.gds")
        merge.merge(design, [tools.kit_file(*block.TECH_LEF), block.check_platform_lef()] + list(lefs),
                    list(cell_gds.values()), gds, top)
    elif ext in (".gds", ".gds2", ".gdsii"):
        gds = design
    else:
        raise tools.SignoffError(f"{design}: give a .def or a .gds file")
    res["gds"] = gds
    res["times_s"]["stream"] = round(time.time() - t, 1)
    t = time.time()
    md = magic.drc(gds, top, os.path.join(workdir, "magic_drc"), timeout=1800)
    res["times_s"]["magic_drc"] = round(time.time() - t, 1)
    t = time.time()
    kd = kdrc.drc(gds, top, os.path.join(workdir, "klayout_drc"), timeout=1800)
    res["times_s"]["klayout_drc"] = round(time.time() - t, 1)
    t = time.time()
    lv = block.lvs_block(gds, top, netlist, os.path.join(workdir, "lvs"))
    res["times_s"]["lvs"] = round(time.time() - t, 1)
    res.update(magic=md["count"], magic_rules=md["rules"], klayout=kd["count"], klayout_rules=kd["rules"],
               lvs=dict(match=lv["match"], reasons=lv["reasons"]))
    res["ok"] = md["count"] == 0 and kd["count"] == 0 and lv["match"]
    with open(os.path.join(workdir, "signoff.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.signoff", description=__doc__.split("\n\n")[0])
    ap.add_argument("design", help="routed DEF or merged GDS")
    ap.add_argument("--netlist", required=True, help="the routed gate-level netlist (structural Verilog)")
    ap.add_argument("--top")
    ap.add_argument("--lef", action="append", default=[])
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    from nesttile.pnr import block, dualrail, merge
    try:
        r = signoff(a.design, a.netlist, a.top, a.lef, a.workdir)
    except (tools.SignoffError, block.BlockError, dualrail.NetlistError, merge.MergeError,
            library.UnknownCell) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"{r['top']}: Magic drc(full) {r['magic']}, KLayout deck {r['klayout']}, "
          f"LVS {'match' if r['lvs']['match'] else 'MISMATCH ' + str(r['lvs']['reasons'])[:300]}")
    print(f"signoff: {'pass' if r['ok'] else 'FAIL'} ({r['times_s']})")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
