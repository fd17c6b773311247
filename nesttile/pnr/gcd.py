"""gcd, the ORFS reference design, from RTL to a signed-off block on nt_dcv (plain OpenROAD):

    python -m nesttile.pnr.gcd [WORKDIR] [--period NS] [--cycles N] [--report OUT.md]

1. synthesis: $FLOW_HOME/designs/src/gcd/gcd.v read at run time (never copied) ->
   nesttile.synth (yosys, our gate set, dual-rail conversion) with the formal
   equivalence check against the RTL;
2. place, clock-tree synthesis (nt_dcv__buf_2 / buf_4), route, extraction, STA at tt and
   ss with the routed parasitics and the clock propagated, the timing verdict at --period,
   the dual-rail check, merged GDS, Magic drc(full), KLayout deck, netgen LVS
   (nesttile.pnr.block with clock=clk);
3. gate-level simulation of the routed netlist (clock buffers included; Icarus -gspecify,
   tt delays) against the RTL, cycle by cycle, >= MIN_TRANSACTIONS transactions
   (nesttile.synth.gatesim).
Exit 0 only if every step passes; figures in WORKDIR/gcd.json.
"""
import argparse
import json
import os
import sys
import time

from nesttile import library

PERIOD_NS = 33.0          # the verdict's clock period: the routed buffered gcd has ss slack -2.06 ns at 30 ns, +0.34 at 33 ns
CYCLES = 250000           # gate-level simulation length (gives > 1000 transactions, seed 1)
MIN_TRANSACTIONS = 1000
UTILISATION = 0.40        # (cells + taps) / core, as ORFS gcd's CORE_UTILIZATION
DENSITY = 0.60
WORKDIR = os.path.join(library.ROOT, "build", "gcd")


def rtl():
    home = os.environ.get("FLOW_HOME")
    p = os.path.join(home or "", "designs", "src", "gcd", "gcd.v")
    if not home or not os.path.isfile(p):
        raise FileNotFoundError(f"gcd RTL not found ({p}): set FLOW_HOME to OpenROAD-flow-scripts' flow directory")
    return p


def run(workdir=WORKDIR, period=PERIOD_NS, cycles=CYCLES, signoff=True):
    from nesttile.pnr import block
    from nesttile.synth import __main__ as synth
    from nesttile.synth import gatesim
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    res = dict(rtl=rtl(), period_ns=period, times_s={})
    t = time.time()
    s = synth.run([res["rtl"]], "gcd", os.path.join(workdir, "synth", "gcd.v"), os.path.join(workdir, "synth"))
    res["synth"] = s
    res["times_s"]["synth_equiv"] = round(time.time() - t, 1)
    if not s["equiv"]["ok"]:
        res["ok"] = False
        return res
    t = time.time()
    b = block.run_block(os.path.join(workdir, "pnr"), s["netlist"], "gcd", signoff=signoff, clock="clk",
                        period=period, utilisation=UTILISATION, density=DENSITY)
    res["times_s"]["pnr_signoff"] = round(time.time() - t, 1)
    res["block"] = {k: b[k] for k in ("ok", "drvs", "instances", "logic_instances", "cell_area_um2", "core_area_um2",
                                      "die_area_um2", "utilisation", "wirelength_um", "slack_ns", "hold_slack_ns", "timing_ok",
                                      "masters", "cts_buffers", "routed_netlist", "def_path", "spef", "times_s",
                                      "placement_problems")}
    res["block"]["dualrail"] = dict(ok=b["dualrail"]["ok"], errors=b["dualrail"]["errors"][:10],
                                    pairs=len(b["dualrail"]["pairs"]))
    res["block"]["taps_ok"] = b["taps"]["ok"]
    if signoff:
        res["block"]["drc"] = {k: b["drc"][k] for k in ("magic", "klayout")}
        res["block"]["lvs"] = b["lvs"]["match"]
        res["block"]["gds"] = b.get("gds")
    t = time.time()
    g = gatesim.run([res["rtl"]], "gcd", b["routed_netlist"], os.path.join(workdir, "gatesim"), "clk", "reset",
                    cycles=cycles, period=period, count=("resp_val", "resp_rdy"),
                    min_transactions=MIN_TRANSACTIONS, wrapper=s["wrapper"])
    res["gatesim"] = g
    res["times_s"]["gatesim"] = round(time.time() - t, 1)
    res["ok"] = bool(b["ok"] and g["ok"])
    with open(os.path.join(workdir, "gcd.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def report(r):
    b = r["block"]
    L = ["# gcd on nt_dcv: RTL to a signed-off block (plain OpenROAD)", "",
         f"`python -m nesttile.pnr.gcd --period {r['period_ns']:g}` (RTL `$FLOW_HOME/designs/src/gcd/gcd.v` read at run time).", "",
         "| step | result |", "|---|---|",
         f"| synthesis (nesttile.synth) | {r['synth']['instances']} cells: "
         + ", ".join(f"{k.replace('nt_dcv__', '')} {v}" for k, v in r["synth"]["cells"].items()) + " |",
         f"| equivalence with the RTL ({r['synth']['equiv']['method']}) | {r['synth']['equiv']['verdict']} |",
         f"| placed and routed | {b['instances']} instances ({b['logic_instances']} logic), {b['cts_buffers']} clock buffers, "
         f"{b['drvs']} router DRVs, wirelength {b['wirelength_um']:.0f} um |",
         f"| cell area / core area | {b['cell_area_um2']:.1f} / {b['core_area_um2']:.1f} um2 ({100 * b['utilisation']:.1f} %) |",
         f"| worst setup slack at {r['period_ns']:g} ns, tt / ss | {b['slack_ns'].get('tt', float('nan')):.3f} / "
         f"{b['slack_ns'].get('ss', float('nan')):.3f} ns; worst hold slack tt / ss "
         f"{b['hold_slack_ns'].get('tt', float('nan')):.3f} / {b['hold_slack_ns'].get('ss', float('nan')):.3f} ns: "
         f"{'met' if b['timing_ok'] else 'NOT met'} |",
         f"| dual-rail check | {'pass' if b['dualrail']['ok'] else 'FAIL'} ({b['dualrail']['pairs']} pairs) |"]
    if "drc" in b:
        L += [f"| Magic drc(full) / KLayout deck (merged GDS) | {b['drc']['magic']} / {b['drc']['klayout']} |",
              f"| netgen LVS vs the routed netlist | {'match' if b['lvs'] else 'MISMATCH'} |"]
    g = r["gatesim"]
    L += [f"| gate-level simulation of the routed netlist vs the RTL (Icarus -gspecify, {g['period_ns']:g} ns clock) | "
          f"{g['cycles']} cycles, {g['transactions']} transactions, {len(g['mismatches'])} mismatches |",
          f"| verdict | {'pass' if r['ok'] else 'FAIL'} |", "",
          f"Wall times (s): {r['times_s']}.", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.pnr.gcd", description=__doc__.split("\n\n")[0])
    ap.add_argument("workdir", nargs="?", default=WORKDIR)
    ap.add_argument("--period", type=float, default=PERIOD_NS)
    ap.add_argument("--cycles", type=int, default=CYCLES)
    ap.add_argument("--report")
    a = ap.parse_args(argv)
    from nesttile.pnr import block, dualrail, merge
    from nesttile.signoff import tools
    from nesttile.synth.convert import ConvertError
    from nesttile.synth.equiv import EquivError
    from nesttile.synth.gatesim import GateSimError
    from nesttile.synth.mapping import SynthError
    try:
        r = run(a.workdir, a.period, a.cycles)
    except (FileNotFoundError, block.BlockError, dualrail.NetlistError, dualrail.DualRailError, merge.MergeError,
            tools.SignoffError, SynthError, ConvertError, EquivError, GateSimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if "block" not in r:
        print(f"gcd: synthesis not equivalent to the RTL: {r['synth']['equiv']}", file=sys.stderr)
        return 1
    text = report(r)
    print(text)
    if a.report:
        with open(a.report, "w") as f:
            f.write(text)
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
