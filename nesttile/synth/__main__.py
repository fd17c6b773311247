"""python -m nesttile.synth RTL [RTL ...] TOP [-o OUT.v] [--workdir DIR] [--plant-swap NET]

Synthesise RTL onto nt_dcv: yosys maps it to a single-rail gate set whose gates are our
DCVSL functions (nesttile.synth.mapping), the converter makes every net a rail pair
(nesttile.synth.convert), the structural dual-rail check (nesttile.pnr.dualrail rules: every
pair driven by one cell, no rail on its own) and the formal equivalence check against the
RTL (nesttile.synth.equiv) run on every synthesis.  Exit 0 only when both pass.

--plant-swap NET: swap the two rails of pair NET at its driver (a deliberate error, to show
the equivalence check failing); the netlist is then written with that error.
"""
import argparse
import json
import os
import re
import sys
import time

from nesttile import library
from nesttile.synth.convert import ConvertError, convert, write_verilog, write_wrapper
from nesttile.synth.equiv import EquivError, check
from nesttile.synth.mapping import SynthError, synthesize


def plant_swap(text, net):
    """Swap Y/Y_N (or Q/Q_N) of the cell driving pair `net`."""
    pat = re.compile(rf"\.(Y|Q)\({re.escape(net)}\), \.(Y_N|Q_N)\({re.escape(net)}_N\)")
    new, n = pat.subn(lambda m: f".{m.group(1)}({net}_N), .{m.group(2)}({net})", text)
    if n != 1:
        raise ConvertError(f"--plant-swap: no cell drives the pair {net}/{net}_N")
    return new


def run(rtl, top, out, workdir, plant=None):
    t0 = time.time()
    js, log = synthesize(rtl, top, workdir)
    N, ports = convert(js, top)
    text = write_verilog(N, ports)
    if plant:
        text = plant_swap(text, plant)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    wrapper = os.path.splitext(out)[0] + "_bus.v"
    with open(wrapper, "w") as f:
        f.write(write_wrapper(N, ports))
    eq = check(rtl, out, top, os.path.join(workdir, "equiv"), wrapper=wrapper)
    res = dict(top=top, rtl=rtl, netlist=out, wrapper=wrapper, cells=dict(sorted(N.count.items())),
               instances=sum(N.count.values()), equiv=dict(ok=eq["ok"], verdict=eq["verdict"], method=eq["method"]),
               planted_swap=plant, seconds=round(time.time() - t0, 1))
    with open(os.path.join(workdir, "synth.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.synth", description=__doc__.split("\n\n")[1])
    ap.add_argument("files", nargs="+", help="RTL files, then the top module name")
    ap.add_argument("-o", "--out", help="dual-rail netlist (default build/synth/<TOP>/<TOP>.v)")
    ap.add_argument("--workdir")
    ap.add_argument("--plant-swap", metavar="NET")
    a = ap.parse_args(argv)
    if len(a.files) < 2:
        ap.error("give the RTL file(s) and the top module name")
    rtl, top = a.files[:-1], a.files[-1]
    wd = a.workdir or os.path.join(library.ROOT, "build", "synth", top)
    out = a.out or os.path.join(wd, f"{top}.v")
    try:
        r = run(rtl, top, out, wd, a.plant_swap)
    except (SynthError, ConvertError, EquivError, library.UnknownCell) as e:
        print(f"error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 1
    print(f"synth {top}: {r['instances']} cells {r['cells']}")
    print(f"equivalence with the RTL ({r['equiv']['method']}): {r['equiv']['verdict']}")
    print(f"netlist: {out}")
    return 0 if r["equiv"]["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
