"""Function check of a sequential (cls SEQ) cell at one corner: ngspice on the
extracted netlist against the Verilog model (Icarus, -gspecify) against the
registry's next-state function.

    check_seq(name, spice_netlist, corner, workdir) -> dict(ok, rows, problems, ...)

Stimulus (both simulators, same times): CLK period PERIOD ns, low in the first
half.  Cycle k: the data pair takes bit d[k] at k*PERIOD + 0.1 ns (CLK low: the
master is transparent), the rising edge at k*PERIOD + PERIOD/2 captures it, and
at k*PERIOD + 0.75*PERIOD (CLK high: the master is opaque) the pair flips to
the other value, which must NOT reach the outputs.  The bits run every
transition (0->0, 0->1, 1->1, 1->0) twice.  Sampled per cycle: at 0.7*PERIOD
(after the edge: Q must equal d[k], Q_N its complement) and just before the
next edge (Q must still equal d[k] although D has flipped twice since).  Cycle
0 initialises the state and is not judged.  A SPICE output is 1 above
0.8*VDD, 0 below 0.2*VDD, else X (a failure); both rails must be
complementary.
"""
import os
import shutil
import time

from nesttile import library
from nesttile.sim import func as _f

PERIOD = 8.0            # ns: clock period (>> clock-to-Q at ss)
EDGE = 0.05             # ns: every input ramp
BITS = (0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0)
LOAD_FF = 2.0


class SeqCheckError(RuntimeError):
    pass


def events(c):
    """[(t ns, pin, value)] of the stimulus, and the sample times [(k, t, kind)]."""
    s = c["seq"]
    clk, d = s["clock"], s["next_state"]
    dn = dict(c["pairs"])[d]
    ev = [(0.0, clk, 0), (0.0, d, BITS[0]), (0.0, dn, 1 - BITS[0])]
    samples = []
    for k, b in enumerate(BITS):
        t0 = k * PERIOD
        if k:
            ev += [(t0 + 0.1, d, b), (t0 + 0.1, dn, 1 - b)]
        ev += [(t0 + PERIOD / 2, clk, 1), (t0 + PERIOD, clk, 0)]
        ev += [(t0 + 0.75 * PERIOD, d, 1 - b), (t0 + 0.75 * PERIOD, dn, b)]
        if k:
            samples.append((k, t0 + 0.7 * PERIOD, "after edge"))
            samples.append((k, t0 + PERIOD + PERIOD / 2 - 0.1, "before next edge"))
    return ev, samples


def _pwl(ev, pin, vdd):
    pts, last = [(0.0, 0.0)], None
    for t, p, v in sorted(e for e in ev if e[1] == pin):
        if t == 0.0:
            pts = [(0.0, v * vdd)]
            last = v
            continue
        if v != last:
            pts += [(t, last * vdd), (t + EDGE, v * vdd)]
            last = v
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts)


def spice_deck(c, sub, ports, netlist, corner, ev, samples):
    section, vdd, temp = _f.CORNERS[corner]
    L = [f"* nest-tile sequential function check: {c['name']} corner {corner}",
         f'.include "{_f._models(corner)}"',
         f'.include "{os.path.abspath(netlist)}"',
         f".temp {temp:g}", ".option num_threads=1", f"VVDD vdd 0 {vdd:g}"]
    conn = [_f.POWER_NODE.get(p.upper()) or _f._node(p.upper()) for p in ports]
    for i in c["inputs"]:
        L.append(f"V_{i.lower()} {_f._node(i)} 0 PWL({_pwl(ev, i, vdd)})")
    L.append(f"XDUT {' '.join(conn)} {sub}")
    for o in c["outputs"]:
        L.append(f"C_{o.lower()} {_f._node(o)} 0 {LOAD_FF:g}f")
    tstop = max(t for _, t, _ in samples) + 0.2
    L.append(f".tran 0.01n {tstop:g}n")
    for n, (k, t, _) in enumerate(samples):
        for j, o in enumerate(c["outputs"]):
            L.append(f".meas tran ntm_{n}_{j} FIND v({_f._node(o)}) AT={t:g}n")
    L.append(".end")
    return "\n".join(L) + "\n"


def verilog_tb(c, ev, samples):
    ins, outs = c["inputs"], c["outputs"]
    items = [(t + (EDGE / 2 if t > 0 else 0), 0, f"{p} = 1'b{v};") for t, p, v in ev]
    fmt = " ".join(f"{o}=%b" for o in outs)
    items += [(t, 1, f'$display("NTV {n} {fmt}", {", ".join(outs)});') for n, (k, t, _) in enumerate(samples)]
    items.sort(key=lambda e: (e[0], e[1]))
    L = ["`timescale 1ns / 1ps", "module nt_seq_tb;"]
    L += [f"    reg {i};" for i in ins] + [f"    wire {o};" for o in outs]
    L.append(f"    {c['name']} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    L.append("    initial begin")
    now = 0.0
    for t, _, st in items:
        if t > now:
            L.append(f"        #{t - now:.4f};")
            now = t
        L.append(f"        {st}")
    L += ['        $display("NTV_END");', "        $finish;", "    end", "endmodule"]
    return "\n".join(L) + "\n"


def check_seq(name, spice_netlist, corner, workdir, subckt_ports=None):
    c = library.cell(name)
    if c["cls"] != "SEQ":
        raise SeqCheckError(f"{c['name']} is a {c['cls']} cell, not sequential")
    if corner not in _f.CORNERS:
        raise SeqCheckError(f"unknown corner '{corner}' (known: {', '.join(_f.CORNERS)})")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SeqCheckError(f"{tool} not found on PATH")
    try:
        sub, ports = _f._resolve_ports(c, spice_netlist, subckt_ports)
    except _f.FuncCheckError as e:
        raise SeqCheckError(str(e)) from None
    os.makedirs(workdir, exist_ok=True)
    ev, samples = events(c)
    deck = spice_deck(c, sub, ports, spice_netlist, corner, ev, samples)
    path = os.path.join(workdir, f"seq_{corner}.spice")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    t0 = time.monotonic()
    r = _f._run(["ngspice", "-b", os.path.basename(path)], workdir, _f.SPICE_TIMEOUT,
                dict(os.environ, OMP_WAIT_POLICY="PASSIVE"))
    t_spice = time.monotonic() - t0
    problems, volts = [], {}
    if r is None:
        problems.append(f"ngspice ({corner}) timed out")
    else:
        with open(os.path.join(workdir, f"seq_{corner}.log"), "w") as f:
            f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
        import re
        for m in re.finditer(r"^\s*ntm_(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
            volts[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
        want = {(n, j) for n in range(len(samples)) for j in range(len(c["outputs"]))}
        if r.returncode != 0 or set(volts) != want:
            problems.append(f"ngspice ({corner}) exit {r.returncode}, {len(want - set(volts))} samples missing: "
                            f"{_f._tail(r.stderr or r.stdout)}")
    # Verilog model
    mpath = os.path.join(workdir, f"{c['name']}.v")
    tpath = os.path.join(workdir, "seq_tb.v")
    with open(mpath, "w") as f:
        f.write(_f.write_verilog(c["name"]))
    with open(tpath, "w") as f:
        f.write(verilog_tb(c, ev, samples))
    exe = os.path.join(workdir, "seq_tb.vvp")
    vlog = {}
    rv = _f._run(["iverilog", "-gspecify", "-o", exe, mpath, tpath], workdir, _f.VERILOG_TIMEOUT)
    if rv is None or rv.returncode != 0:
        problems.append(f"iverilog failed: {_f._tail(rv.stderr if rv else 'timed out')}")
    else:
        rv = _f._run(["vvp", "-n", exe], workdir, _f.VERILOG_TIMEOUT)
        for line in (rv.stdout if rv else "").splitlines():
            tok = line.split()
            if len(tok) >= 2 and tok[0] == "NTV" and tok[1].isdigit():
                vlog[int(tok[1])] = dict(kv.split("=", 1) for kv in tok[2:])
        if len(vlog) != len(samples):
            problems.append(f"Verilog sim printed {len(vlog)} of {len(samples)} samples")
    vdd = _f.CORNERS[corner][1]
    rows = []
    q, qn = c["seq"]["q"], c["seq"]["qn"]
    for n, (k, t, kind) in enumerate(samples):
        exp = library.next_state(c["name"], {c["seq"]["next_state"]: BITS[k]})
        tag = f"[cycle {k} d={BITS[k]} {kind} t={t:g} ns]"
        got = {}
        for j, o in enumerate(c["outputs"]):
            v = volts.get((n, j))
            lv = None if v is None else _f.logic_level(v, vdd)
            got[o] = lv
            if v is not None and lv != exp[o]:
                problems.append(f"{tag} {o}: SPICE {v:.3f} V = {lv}, expected {exp[o]}")
            sv = vlog.get(n, {}).get(o, "?")
            if sv != str(exp[o]):
                problems.append(f"{tag} {o}: Verilog {sv}, expected {exp[o]}")
        if got.get(q) is not None and (got[q] == got[qn] or "X" in (got[q], got[qn])):
            problems.append(f"{tag} {q}/{qn} not complementary in SPICE")
        rows.append(dict(cycle=k, kind=kind, t=t, expected=exp, spice=got, verilog=vlog.get(n)))
    return dict(ok=not problems, rows=rows, problems=problems, corner=corner, vdd=vdd,
                spice_seconds=round(t_spice, 2))
