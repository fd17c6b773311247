"""Gate-level simulation of a (routed) dual-rail netlist against its RTL, cycle by cycle.

    python -m nesttile.synth.gatesim RTL.v TOP NETLIST.v --clock clk --reset reset
           [--cycles N] [--period NS] [--count VALID,READY] [--min-transactions N]

Both simulations (Icarus: the RTL alone; the netlist with the cells' Verilog models and
-gspecify, so every cell and clock buffer has its specify delays from our tt Liberty) run
the same testbench: reset high for RESET_CYCLES cycles, then every data input takes a new
random value (seeded, written once to a $readmemh file) DRIVE_AT of the period after each
rising clock edge, and every output is printed just before the next rising edge.  The two
transcripts must agree on every output bit the RTL defines (an x in the RTL is a don't
care; an x or z in the netlist where the RTL has 0/1 is a mismatch).  A transaction is a
cycle with both VALID (an output) and READY (an input) high (for gcd: resp_val and
resp_rdy); at least --min-transactions must complete.

The netlist has scalar ports (req_msg_0 ...); the wrapper <TOP>_bus written beside it by
nesttile.synth gives it the RTL's vector ports (the same wrapper text is regenerated here
from the RTL port list when it is missing).
"""
import argparse
import os
import random
import re
import subprocess
import sys

from nesttile import library

RESET_CYCLES = 4
DRIVE_AT = 0.2


class GateSimError(RuntimeError):
    pass


def rtl_ports(rtl_files, top, workdir):
    """[(name, direction, width)] of the RTL top, from yosys."""
    import json
    js = os.path.join(workdir, "rtl_ports.json")
    reads = " ".join(f"read_verilog -sv {os.path.abspath(f)};" for f in rtl_files)
    r = subprocess.run(["yosys", "-q", "-p", f"{reads} hierarchy -top {top}; proc; write_json {js}"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise GateSimError(f"yosys could not read {top}: {(r.stdout + r.stderr).strip()[-300:]}")
    m = json.load(open(js))["modules"][top]
    return [(p, d["direction"], len(d["bits"])) for p, d in m["ports"].items()]


def wrapper_text(top, ports):
    conns, L = [], [f"module {top}_bus ({', '.join(p for p, _, _ in ports)});"]
    for p, d, w in ports:
        L.append(f"    {d} wire {f'[{w - 1}:0] ' if w > 1 else ''}{p};")
        for i in range(w):
            conns.append(f".{p if w == 1 else f'{p}_{i}'}({p}{f'[{i}]' if w > 1 else ''})")
    L += [f"    {top} u ({', '.join(conns)});", "endmodule"]
    return "\n".join(L) + "\n"


def testbench(dut, ports, clock, reset, cycles, period, memfile):
    ins = [(p, w) for p, d, w in ports if d == "input" and p not in (clock, reset)]
    outs = [(p, w) for p, d, w in ports if d == "output"]
    width = sum(w for _, w in ins)
    L = ["`timescale 1ns / 1ps", "module nt_gatesim_tb;",
         f"    reg {clock} = 1'b0;", f"    reg {reset} = 1'b1;"]
    for p, w in ins:
        L.append(f"    reg {f'[{w - 1}:0] ' if w > 1 else ''}{p};")
    for p, w in outs:
        L.append(f"    wire {f'[{w - 1}:0] ' if w > 1 else ''}{p};")
    L.append(f"    reg [{width - 1}:0] stim [0:{cycles - 1}];")
    L.append("    integer k;")
    L.append(f"    {dut} dut ({', '.join(f'.{p}({p})' for p, _, _ in ports)});")
    L.append(f"    always #{period / 2:.4f} {clock} = ~{clock};")
    fmt = " ".join("%b" for _ in outs)
    L.append("    initial begin")
    L.append(f'        $readmemh("{memfile}", stim);')
    L.append(f"        {{{', '.join(p for p, _ in ins)}}} = stim[0];")
    L.append(f"        for (k = 0; k < {cycles}; k = k + 1) begin")
    L.append(f"            #{period * DRIVE_AT:.4f};")
    L.append(f"            {reset} = (k < {RESET_CYCLES});")
    L.append(f"            {{{', '.join(p for p, _ in ins)}}} = stim[k];")
    L.append(f"            #{period * (1 - DRIVE_AT) - 0.01:.4f};")
    L.append(f'            $display("C %0d {fmt}", k, {", ".join(p for p, _ in outs)});')
    L.append("            #0.01;")
    L.append("        end")
    L.append('        $display("GATESIM_END");')
    L.append("        $finish;")
    L.append("    end")
    L.append("endmodule")
    return "\n".join(L) + "\n", ins, outs


def _run(files, workdir, tag, specify):
    exe = os.path.join(workdir, f"{tag}.vvp")
    cmd = ["iverilog"] + (["-gspecify"] if specify else []) + ["-o", exe] + files
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise GateSimError(f"iverilog ({tag}) failed: {r.stderr.strip()[-500:]}")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, timeout=3000)
    if "GATESIM_END" not in r.stdout:
        raise GateSimError(f"vvp ({tag}) did not finish: {(r.stdout + r.stderr).strip()[-300:]}")
    with open(os.path.join(workdir, f"{tag}.log"), "w") as f:
        f.write(r.stdout)
    rows = {}
    for line in r.stdout.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0] == "C":
            rows[int(t[1])] = t[2:]
    return rows


def draw(rng, ins):
    """One cycle's input vector (the inputs concatenated, first port in the MSBs), every bit
    a fair coin."""
    v = 0
    for p, w in ins:
        v = (v << w) | rng.getrandbits(w)
    return v


def run(rtl_files, top, netlist, workdir, clock, reset, cycles=20000, period=20.0, seed=1, count=None,
        min_transactions=0, wrapper=None):
    os.makedirs(workdir, exist_ok=True)
    ports = rtl_ports(rtl_files, top, workdir)
    names = [p for p, _, _ in ports]
    for p in (clock, reset):
        if p not in names:
            raise GateSimError(f"{top} has no port {p} (ports: {', '.join(names)})")
    rng = random.Random(seed)
    ins = [(p, w) for p, d, w in ports if d == "input" and p not in (clock, reset)]
    width = sum(w for _, w in ins)
    mem = os.path.join(workdir, "stim.hex")
    stim = [draw(rng, ins) for _ in range(cycles)]
    with open(mem, "w") as f:
        for v in stim:
            f.write(f"{v:0{(width + 3) // 4}x}\n")
    wp = wrapper
    if wp is None or not os.path.isfile(wp):
        wp = os.path.join(workdir, f"{top}_bus.v")
        with open(wp, "w") as f:
            f.write(wrapper_text(top, ports))
    text = open(netlist).read()
    used = sorted(set(re.findall(rf"^\s*({library.LIB}__\w+)\s+\S+\s*\(", text, re.M)))
    # the committed cell views: their specify blocks carry the tt Liberty delays
    models = os.path.join(workdir, "cell_models.v")
    texts = []
    for u in used:
        p = os.path.join(library.cell_dir(u), f"{u}.v")
        if not os.path.isfile(p):
            raise GateSimError(f"no Verilog view {p} for {u} (run make update-views)")
        texts.append(open(p).read())
    with open(models, "w") as f:
        f.write("\n".join(texts))
    tb_rtl, _, outs = testbench(top, ports, clock, reset, cycles, period, mem)
    tb_gate, _, _ = testbench(f"{top}_bus", ports, clock, reset, cycles, period, mem)
    for name, t in (("tb_rtl.v", tb_rtl), ("tb_gate.v", tb_gate)):
        with open(os.path.join(workdir, name), "w") as f:
            f.write(t)
    gold = _run([os.path.abspath(x) for x in rtl_files] + [os.path.join(workdir, "tb_rtl.v")], workdir, "rtl", False)
    gate = _run([models, os.path.abspath(netlist), wp, os.path.join(workdir, "tb_gate.v")], workdir, "gate", True)
    mism = []
    for k in range(RESET_CYCLES, cycles):
        a, b = gold.get(k), gate.get(k)
        if a is None or b is None:
            mism.append(f"cycle {k}: missing sample")
            continue
        for (p, _w), va, vb in zip(outs, a, b):
            for bit, (x, y) in enumerate(zip(va, vb)):
                if x in "01" and x != y:
                    mism.append(f"cycle {k}: {p} RTL {va} netlist {vb}")
                    break
        if len(mism) > 20:
            break
    trans = 0
    if count:
        vo, ri = count
        oi = [p for p, _ in outs].index(vo)
        ii = [p for p, _ in ins]
        # READY is an input: read it from the stimulus of that cycle
        off = 0
        pos = {}
        for p, w in reversed(ins):
            pos[p] = (off, w)
            off += w
        o, w = pos[ri]
        for k in range(RESET_CYCLES, cycles):
            if gold.get(k) and gold[k][oi] == "1" and (stim[k] >> o) & 1:
                trans += 1
    ok = not mism and trans >= min_transactions
    return dict(ok=ok, cycles=cycles, period_ns=period, transactions=trans, mismatches=mism[:20], seed=seed,
                outputs=[p for p, _ in outs])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.synth.gatesim", description=__doc__.split("\n\n")[0])
    ap.add_argument("rtl")
    ap.add_argument("top")
    ap.add_argument("netlist")
    ap.add_argument("--clock", required=True)
    ap.add_argument("--reset", required=True)
    ap.add_argument("--cycles", type=int, default=20000)
    ap.add_argument("--period", type=float, default=20.0)
    ap.add_argument("--count", help="VALID,READY: count transactions")
    ap.add_argument("--min-transactions", type=int, default=0)
    ap.add_argument("--wrapper")
    ap.add_argument("--workdir", default=os.path.join(library.ROOT, "build", "gatesim"))
    a = ap.parse_args(argv)
    try:
        r = run([a.rtl], a.top, a.netlist, a.workdir, a.clock, a.reset, a.cycles, a.period,
                count=tuple(a.count.split(",")) if a.count else None, min_transactions=a.min_transactions,
                wrapper=a.wrapper)
    except GateSimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"gate-level simulation: {r['cycles']} cycles at {r['period_ns']} ns, {r['transactions']} transactions, "
          f"{len(r['mismatches'])} mismatches: {'pass' if r['ok'] else 'FAIL'}")
    for m in r["mismatches"]:
        print(f"  {m}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
