"""gcd through OpenROAD-flow-scripts on the kit's sky130hd platform and on ours, in one run:

    python -m nesttile.reports.gcd_compare OUT.md [--skip-orfs]

* sky130hd: ORFS's own design config ($FLOW_HOME/designs/sky130hd/gcd/config.mk: yosys +
  abc onto sky130_fd_sc_hd, the design's 1.1 ns constraint), `finish`;
* nt_dcv: `nesttile.synth` (the same RTL, read at run time; formal check vs the RTL), then
  platform/nt_dcv/gcd/config.mk (the netlist handed in, the same constraint file shape at
  NT_PERIOD_NS), `finish` (GDS through the KLayout tech generated from the kit's);
  both with WORK_HOME under build/ (nothing written into $FLOW_HOME), NUM_CORES=2.
Figures, the same way for both (OpenSTA on ORFS's 6_final.v with its extracted
6_final.spef, clock propagated):
* cell area after synthesis: the synthesised netlist's cells (Liberty areas);
* core and die area: ORFS's final floorplan (6_final.odb);
* minimum clock period met at tt and at ss: bisection (to 1 ps) on the clock period,
  input / output delay 20 % of it (the gcd constraint), worst setup slack >= 0;
* power at a common clock (COMMON_PERIOD_NS, met by both at ss) at tt: OpenSTA
  report_power, input activity 0.1, the clock toggling every cycle.
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import time

from nesttile import library
from nesttile.signoff import tools

ROOT = library.ROOT
NT_PERIOD_NS = 30.0
COMMON_PERIOD_NS = 30.0
HD_LIB = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
NT_LIB = {"tt": "nt_dcv_tt_025C_1v80.lib", "ss": "nt_dcv_ss_100C_1v60.lib"}


class CompareError(RuntimeError):
    pass


def flow_home():
    h = os.environ.get("FLOW_HOME")
    if not h or not os.path.isdir(h):
        raise CompareError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow directory")
    return h


def orfs(config, work, extra=(), log="run.log"):
    os.makedirs(work, exist_ok=True)
    t = time.time()
    cmd = ["make", "-C", flow_home(), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "NUM_CORES=2"] + list(extra) + ["finish"]
    with open(os.path.join(work, log), "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise CompareError(f"ORFS failed ({' '.join(cmd)}); log {os.path.join(work, log)}")
    return round(time.time() - t, 1)


def results(work, platform, nick):
    d = glob.glob(os.path.join(work, "results", platform, nick, "*"))
    if len(d) != 1:
        raise CompareError(f"no single ORFS results folder under {work}/results/{platform}/{nick}")
    return d[0]


def sta(netlist, spef, libs, workdir, tag, common):
    os.makedirs(workdir, exist_ok=True)
    tcl = os.path.join(workdir, f"{tag}.tcl")
    L = [f"read_liberty {{{l}}}" for l in libs]
    L += [f"read_verilog {{{netlist}}}", "link_design gcd", f"read_spef {{{spef}}}",
          "proc setclk {p} {",
          "  create_clock -name core_clock -period $p [get_ports clk]",
          "  set_input_delay [expr {0.2 * $p}] -clock core_clock [all_inputs -no_clocks]",
          "  set_output_delay [expr {0.2 * $p}] -clock core_clock [all_outputs]",
          "  set_propagated_clock [all_clocks]",
          "}",
          "set lo 0.01 ; set hi 200.0",
          "setclk $hi",
          "if {[sta::worst_slack_cmd max] < 0} { puts \"MINPERIOD none\" } else {",
          "  while {$hi - $lo > 0.001} {",
          "    set mid [expr {($lo + $hi) / 2.0}] ; setclk $mid",
          "    if {[sta::worst_slack_cmd max] >= 0} { set hi $mid } else { set lo $mid }",
          "  }",
          "  puts [format \"MINPERIOD %.4f\" $hi]",
          "}",
          f"setclk {common}",
          "set_power_activity -input -activity 0.1",
          "report_power -digits 6",
          "puts STA_DONE"]
    with open(tcl, "w") as f:
        f.write("\n".join(L) + "\n")
    log = tools.run(["sta", "-no_init", "-no_splash", "-exit", tcl], cwd=workdir, timeout=900, name=f"sta_{tag}")
    if "STA_DONE" not in log:
        raise CompareError(f"OpenSTA ({tag}) stopped early: {workdir}")
    m = re.search(r"^MINPERIOD (\S+)", log, re.M)
    p = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", log, re.M)
    return dict(min_period=None if (not m or m.group(1) == "none") else float(m.group(1)),
                power_w=float(p.group(4)) if p else None)


def odb_areas(odb, workdir, tag):
    os.makedirs(workdir, exist_ok=True)
    tcl = os.path.join(workdir, f"{tag}_area.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_db {{{odb}}}\nset b [ord::get_db_block]\nset u [$b getDbUnitsPerMicron]\n"
                "set c [$b getCoreArea]\nset d [$b getDieArea]\n"
                "puts [format \"CORE %.3f\" [expr {double([$c dx]) * [$c dy] / $u / $u}]]\n"
                "puts [format \"DIE %.3f\" [expr {double([$d dx]) * [$d dy] / $u / $u}]]\n"
                "set a 0.0\nforeach i [$b getInsts] { set m [$i getMaster]\n"
                "  if {![regexp {fill|decap|tap} [$m getName]] && [$m getType] ne \"CORE_SPACER\" && [$m getType] ne \"CORE_WELLTAP\"} {\n"
                "    set a [expr {$a + double([$m getWidth]) * [$m getHeight] / $u / $u}] } }\n"
                "puts [format \"LOGIC %.3f\" $a]\n")
    log = tools.run(["openroad", "-exit", "-no_init", "-no_splash", tcl], cwd=workdir, timeout=300, name=f"odb_{tag}")
    get = lambda k: float(re.search(rf"^{k} ([\d.]+)", log, re.M).group(1))
    return dict(core_um2=get("CORE"), die_um2=get("DIE"), placed_logic_um2=get("LOGIC"))


def synth_area_hd(work):
    rep = glob.glob(os.path.join(work, "reports", "sky130hd", "gcd", "*", "synth_stat.txt"))
    if not rep:
        raise CompareError(f"no synth_stat.txt under {work}/reports")
    text = open(rep[0]).read()
    m = (re.search(r"Chip area for top module '\\?gcd': ([\d.]+)", text)
         or re.search(r"Chip area for module '\\?gcd': ([\d.]+)", text))
    if not m:
        raise CompareError(f"{rep[0]}: no chip area line")
    return float(m.group(1))


def synth_area_ours(netlist):
    from nesttile.pnr import block, dualrail
    sizes = block.macro_sizes()
    nl = dualrail.read_verilog(netlist, "gcd")
    return sum(sizes[i["cell"]][0] * sizes[i["cell"]][1] / 1e6 for i in nl["instances"]), len(nl["instances"])


def run(out, skip_orfs=False):
    from nesttile.synth import __main__ as synth
    fh = flow_home()
    rtl = os.path.join(fh, "designs", "src", "gcd", "gcd.v")
    res, times = {}, {}
    w_hd = os.path.join(ROOT, "build", "orfs_hd")
    w_nt = os.path.join(ROOT, "build", "orfs_nt")
    t = time.time()
    s = synth.run([rtl], "gcd", os.path.join(ROOT, "build", "synth", "gcd", "gcd.v"),
                  os.path.join(ROOT, "build", "synth", "gcd"))
    times["nt_dcv synthesis + equivalence"] = round(time.time() - t, 1)
    if not s["equiv"]["ok"]:
        raise CompareError("our gcd netlist is not equivalent to the RTL")
    if not skip_orfs:
        times["ORFS sky130hd finish"] = orfs(os.path.join(fh, "designs", "sky130hd", "gcd", "config.mk"), w_hd)
        times["ORFS nt_dcv finish"] = orfs(os.path.join(ROOT, "platform", "nt_dcv", "gcd", "config.mk"), w_nt,
                                           [f"NT_CLOCK_PERIOD={NT_PERIOD_NS}"])
    r_hd, r_nt = results(w_hd, "sky130hd", "gcd"), results(w_nt, "nt_dcv", "gcd_nt_dcv")
    hd_libdir = tools.kit_file("libs.ref", "sky130_fd_sc_hd", "lib")
    t = time.time()
    for name, rd, libs in (("sky130hd", r_hd, {c: [os.path.join(hd_libdir, f)] for c, f in HD_LIB.items()}),
                           ("nt_dcv", r_nt, {c: [os.path.join(ROOT, "lib", f)] for c, f in NT_LIB.items()})):
        d = dict(odb_areas(os.path.join(rd, "6_final.odb"), os.path.join(ROOT, "build", "gcd_compare"), name))
        for c in ("tt", "ss"):
            st = sta(os.path.join(rd, "6_final.v"), os.path.join(rd, "6_final.spef"), libs[c],
                     os.path.join(ROOT, "build", "gcd_compare"), f"{name}_{c}", COMMON_PERIOD_NS)
            d[f"min_period_{c}"] = st["min_period"]
            if c == "tt":
                d["power_w"] = st["power_w"]
        d["gds"] = os.path.isfile(os.path.join(rd, "6_final.gds"))
        res[name] = d
    times["OpenSTA / areas"] = round(time.time() - t, 1)
    res["sky130hd"]["synth_cell_um2"] = synth_area_hd(w_hd)
    res["nt_dcv"]["synth_cell_um2"], res["nt_dcv"]["synth_cells"] = synth_area_ours(s["netlist"])
    res["times_s"] = times
    with open(os.path.join(ROOT, "build", "gcd_compare", "gcd_compare.json"), "w") as f:
        json.dump(res, f, indent=1)
    text = report(res)
    with open(out, "w") as f:
        f.write(text)
    return res, text


def _f(v, nd=2, scale=1.0):
    return "-" if v is None else f"{v * scale:.{nd}f}"


def report(r):
    hd, nt = r["sky130hd"], r["nt_dcv"]
    rows = [("cell area after synthesis (um2)", "synth_cell_um2", 1, 1.0),
            ("cell area after place and route (um2; no taps, fill, decaps)", "placed_logic_um2", 1, 1.0),
            ("core area (um2)", "core_um2", 1, 1.0),
            ("die area (um2)", "die_um2", 1, 1.0),
            ("minimum clock period met, tt (ns)", "min_period_tt", 3, 1.0),
            ("minimum clock period met, ss (ns)", "min_period_ss", 3, 1.0),
            (f"total power at {COMMON_PERIOD_NS:g} ns, tt (uW)", "power_w", 2, 1e6)]
    L = ["# gcd: ORFS on sky130hd and on nt_dcv, one run", "",
         "`make gcd-compare` (`python -m nesttile.reports.gcd_compare build/reports/gcd.md`): the ORFS reference "
         "design gcd (`$FLOW_HOME/designs/src/gcd/gcd.v`, read at run time) through OpenROAD-flow-scripts "
         "`finish` on the kit's sky130hd platform (ORFS's own config: yosys/abc, the 1.1 ns constraint) and on "
         f"platform/nt_dcv (our synthesis `nesttile.synth`, equivalence-checked, handed in; constraint "
         f"{NT_PERIOD_NS:g} ns). Minimum periods: OpenSTA bisection on ORFS's 6_final.v + 6_final.spef, "
         "clock propagated, input/output delay 20 % of the period; power: OpenSTA report_power, input "
         "activity 0.1.", "",
         "| figure | sky130hd | nt_dcv | nt_dcv / sky130hd |", "|---|---|---|---|"]
    for label, k, nd, sc in rows:
        a, b = hd.get(k), nt.get(k)
        ratio = f"{b / a:.2f}" if a and b else "-"
        L.append(f"| {label} | {_f(a, nd, sc)} | {_f(b, nd, sc)} | {ratio} |")
    L += [f"| GDS written by ORFS finish | {'yes' if hd['gds'] else 'no'} | {'yes' if nt['gds'] else 'no'} | |", "",
          f"nt_dcv netlist: {nt.get('synth_cells')} cells (s2d/d2s converters at every port bit included).", "",
          "Wall times (s, this run, NUM_CORES=2): " + ", ".join(f"{k} {v}" for k, v in r["times_s"].items()) + ".", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.reports.gcd_compare")
    ap.add_argument("out")
    ap.add_argument("--skip-orfs", action="store_true", help="reuse the ORFS results under build/")
    a = ap.parse_args(argv)
    try:
        _, text = run(a.out, a.skip_orfs)
    except (CompareError, tools.SignoffError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
