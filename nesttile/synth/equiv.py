"""Formal equivalence of a dual-rail netlist (read with the cells' own Verilog models,
nesttile.views.verilog) against the RTL it was synthesised from.

Method: yosys builds the miter of gold (the RTL: proc, flatten) and gate (netlist +
cell models: proc, flatten) with `miter -equiv -flatten` (outputs
compared bit by bit at every cycle); both designs' flops start at 0 (`write_aiger
-zinit`).  ABC (`yosys-abc`, on this AIG only, never on a Liberty) proves the miter's
output constant with `dprove` (sequential: register correspondence by induction, then
bounded model checking; our conversion keeps every RTL register as one flop, so the
correspondence is one to one).  The verdict is read from ABC's text:
"Networks are equivalent" passes; "NOT EQUIVALENT" / a counter-example fails; anything
else is an error, never a pass.
"""
import os
import re
import shutil
import subprocess

from nesttile import library
from nesttile.views.verilog import write_verilog


class EquivError(RuntimeError):
    pass


def cell_models(netlist_text):
    used = sorted(set(re.findall(rf"^\s*({library.LIB}__\w+)\s+\w+\s*\(", netlist_text, re.M)))
    for u in used:
        library.cell(u)      # unknown cell -> UnknownCell
    return used, "\n".join(write_verilog(u) for u in used)


def check(rtl_files, netlist, top, workdir, wrapper=None):
    """wrapper: Verilog of module <top>_bus giving the netlist the RTL's (vector) ports
    (nesttile.synth.convert.write_wrapper); without it the netlist's own ports are compared."""
    for t in ("yosys", "yosys-abc"):
        if shutil.which(t) is None:
            raise EquivError(f"{t} not found on PATH")
    os.makedirs(workdir, exist_ok=True)
    text = open(netlist).read()
    try:
        used, models = cell_models(text)
    except library.UnknownCell as e:
        raise EquivError(f"{netlist}: {e.args[0]}") from None
    mp = os.path.join(workdir, "cell_models.v")
    with open(mp, "w") as f:
        f.write(models)
    aig = os.path.abspath(os.path.join(workdir, "miter.aig"))
    reads = "\n".join(f"read_verilog -sv {os.path.abspath(f)}" for f in rtl_files)
    ys = f"""{reads}
hierarchy -check -top {top}
proc
flatten
opt_clean
rename {top} gold
design -stash gold
read_verilog {os.path.abspath(mp)}
read_verilog {os.path.abspath(netlist)}
{f"read_verilog {os.path.abspath(wrapper)}" if wrapper else ""}
hierarchy -check -top {top + "_bus" if wrapper else top}
proc
flatten
opt_clean
rename {top + "_bus" if wrapper else top} gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -ignore_gold_x gold gate miter
hierarchy -top miter
opt -fast
setundef -undriven -zero
setundef -zero -init
techmap
opt -fast
dffunmap
async2sync
dffunmap
aigmap
opt_clean
write_aiger -zinit {os.path.abspath(aig)}
"""
    yp = os.path.join(workdir, "equiv.ys")
    with open(yp, "w") as f:
        f.write(ys)
    log = os.path.join(workdir, "equiv_yosys.log")
    r = subprocess.run(["yosys", "-q", "-l", log, "-s", yp], capture_output=True, text=True)
    if r.returncode != 0:
        raise EquivError(f"yosys could not build the miter: {(r.stdout + r.stderr).strip().splitlines()[-1:]} (log {log})")
    r = subprocess.run(["yosys-abc", "-c", f"read_aiger {aig}; strash; dprove"], capture_output=True, text=True,
                       cwd=workdir, timeout=1200)
    out = r.stdout + r.stderr
    with open(os.path.join(workdir, "equiv_abc.log"), "w") as f:
        f.write(out)
    if "Networks are equivalent" in out or re.search(r"Property proved", out):
        return dict(ok=True, verdict="equivalent", cells=used, method="yosys miter + ABC dprove", log=out[-400:])
    if re.search(r"NOT EQUIVALENT|[Cc]ounter-?example|asserted|is SAT|failed", out):
        return dict(ok=False, verdict="NOT equivalent", cells=used, method="yosys miter + ABC dprove", log=out[-800:])
    raise EquivError(f"ABC gave no verdict (see {workdir}/equiv_abc.log): {out.strip()[-300:]}")
