"""A CML chain placed and routed by OpenROAD with the bias net connected, signed off (phase 2).

tests/cases/cml_chain.v (bias cell, five CML buffers, the CML xor2, the converter) goes
through the block flow's own OpenROAD script (nesttile/pnr/block.tcl: the platform's
tracks, taps and power grid, placement, fill, routing) with a LEF of our SITE, the CML
cells, the tap and the fills (written into the work directory; CML cells sit in rows of
their own, so no DCVSL cell is in this block).  The bias net BIAS (LEF USE SIGNAL) is
routed like any net: abutting bias tracks join by abutment, the router bridges taps,
fills and the flipped rows.  Then the merged GDS goes through Magic drc(full), the kit
KLayout deck and netgen against the netlist + the cells' hand-written CDLs.

    python -m nesttile.pnr.cmlchain [WORKDIR]      -> WORKDIR/result.json
"""
import json
import os
import sys
import time

from nesttile import library
from nesttile.build import build_gds
from nesttile.pnr import block, dualrail, merge
from nesttile.signoff import tools
from nesttile.views import lef

NETLIST = os.path.join(library.ROOT, "tests", "cases", "cml_chain.v")
TOP = "cml_chain"
WORKDIR = os.path.join(library.ROOT, "build", "cml_chain")


def cells():
    """The masters the chain's rows may hold: the CML cells, the tap, the fills."""
    return library.cml_names() + library.names("WELLTAP") + library.names("SPACER")


def lef_text():
    site = lef.write_tech_lef()
    parts = [lef.HEADER + site[site.index("SITE "):site.index("END LIBRARY")]]
    for n in cells():
        p = os.path.join(library.cell_dir(n), f"{n}.lef")
        t = open(p).read()
        parts.append(t[t.index("MACRO "):t.index("END LIBRARY")])
    return "".join(parts) + "END LIBRARY\n"


def reference(netlist, top, out):
    nl = dualrail.read_verilog(netlist, top)
    L = [f"* {top}: reference from {os.path.relpath(netlist, library.ROOT)} + the cells' CDLs"]
    ports = {}
    for n in cells():
        p = os.path.join(library.cell_dir(n), f"{n}.cdl")
        ports[n], text = block._cdl_ports(p, n)
        L.append(text.strip())
    L.append(f".subckt {nl['top']} {' '.join(nl['inputs'] + nl['outputs'])} VPWR VGND")
    for i in nl["instances"]:
        if i["cell"] not in ports:
            raise block.BlockError(f"instance {i['name']}: {i['cell']} is not a CML-row cell")
        nets = [block.POWER_NETS.get(p) or i["conn"].get(p) or f"nc_{i['name']}_{p}" for p in ports[i["cell"]]]
        L.append(f"X{i['name']} {' '.join(nets)} {i['cell']}")
    L.append(".ends")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    return out


def run(workdir=WORKDIR, netlist=NETLIST, top=TOP):
    from nesttile.signoff import kdrc, lvs, magic
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    nl = dualrail.read_verilog(netlist, top)
    lefp = os.path.join(workdir, "cml_cells.lef")
    with open(lefp, "w") as f:
        f.write(lef_text())
    sizes = {n: m["size"] for n, m in lef.parse_lef(open(lefp).read()).items()}
    die, core = block.floorplan(nl, sizes)
    fills = sorted(library.names("SPACER"), key=lambda n: -sizes[n][0])
    env = dict(NT_TECH_LEF=tools.kit_file(*block.TECH_LEF), NT_LEFS=lefp, NT_LIBS="",
               NT_VERILOG=os.path.abspath(netlist), NT_TOP=nl["top"], NT_SITE=lef.SITE_NAME,
               NT_DIE=block._box(die), NT_CORE=block._box(core), NT_PLATFORM=block.PLATFORM,
               TAP_CELL_NAME=library.names("WELLTAP")[0], NT_TAP_DISTANCE=str(block.TAP_DISTANCE),
               NT_FILLS=" ".join(fills), NT_DENSITY=str(block.DENSITY), NT_THREADS="1",
               NT_RCX_RULES=tools.kit_file(*block.RCX_RULES),
               NT_OUT_DEF=os.path.join(workdir, f"{top}.def"), NT_OUT_SPEF=os.path.join(workdir, f"{top}.spef"),
               NT_DRC_RPT=os.path.join(workdir, "route_drc.rpt"))
    try:
        log = tools.run(["openroad", "-exit", "-no_init", "-no_splash", block.TCL], cwd=workdir,
                        timeout=900, env=env, name="openroad")
    except tools.SignoffError as e:
        raise block.BlockError(f"OpenROAD failed: {e} (logs in {workdir})") from None
    r = block.parse_log(log)
    r.update(die=die, core=core, openroad_s=round(time.time() - t0, 1))
    d = block.read_def(env["NT_OUT_DEF"])
    r["bias_routed"] = _net_routed(env["NT_OUT_DEF"], "bias")
    r["placement_problems"] = block.check_legal(env["NT_OUT_DEF"], sizes)
    gdsdir = os.path.join(workdir, "gds")
    cell_gds = [build_gds(n, gdsdir)[0] for n in cells()]
    r["taps"] = block.check_taps(env["NT_OUT_DEF"], {n: os.path.join(gdsdir, f"{n}.gds") for n in cells()})
    gds = os.path.join(workdir, f"{top}.gds")
    merge.merge(env["NT_OUT_DEF"], [env["NT_TECH_LEF"], lefp], cell_gds, gds, top)
    md = magic.drc(gds, top, os.path.join(workdir, "magic_drc"), timeout=900)
    kd = kdrc.drc(gds, top, os.path.join(workdir, "klayout_drc"), timeout=900)
    r["drc"] = dict(magic=md["count"], magic_rules=md["rules"], klayout=kd["count"], klayout_rules=kd["rules"])
    sp = magic.extract_lvs(gds, top, os.path.join(workdir, "lvs", "ext"), timeout=900)
    ref = reference(netlist, top, os.path.join(workdir, "lvs", "reference.spice"))
    lv = lvs.lvs(sp, top, ref, top, os.path.join(workdir, "lvs"))
    r["lvs"] = dict(match=lv["match"], reasons=lv["reasons"])
    r["layout_spice"] = sp
    r["seconds"] = round(time.time() - t0, 1)
    r["cml_instances"] = sum(1 for i in nl["instances"] if i["cell"] in library.cml_names())
    r["ok"] = (r["drvs"] == 0 and not r["placement_problems"] and r["taps"]["ok"] and r["bias_routed"]
               and md["count"] == 0 and kd["count"] == 0 and lv["match"])
    with open(os.path.join(workdir, "result.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True, default=str)
    return r


def _net_routed(def_path, net):
    """True when the DEF's NETS section gives `net` routed wiring."""
    text = open(def_path).read()
    i = text.find("\nNETS ")
    if i < 0:
        return False
    body = text[i:text.find("END NETS", i)]
    for entry in body.split(";"):
        s = entry.strip()
        if s.startswith(f"- {net} ") or s.startswith(f"- {net}\n"):
            return "ROUTED" in s
    return False


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        r = run(argv[0] if argv else WORKDIR)
    except block.BlockError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    keys = ("ok", "instances", "cml_instances", "drvs", "bias_routed", "drc", "lvs", "seconds", "core_area_um2")
    print(json.dumps({k: r.get(k) for k in keys}, indent=1, default=str))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
