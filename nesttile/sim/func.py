"""Function check of one cell at one corner: SPICE (ngspice + SKY130 models)
against the Verilog model (Icarus) against the registry function.

    check_function(name, spice_netlist, subckt_ports, corner, workdir)
        -> dict(ok=bool, rows=[...], problems=[...])

Every legal vector of `library.legal_vectors(name)` is applied for PERIOD ns
(complementary rails switch together, EDGE ns edges, starting EDGE_AT ns
into the period); every output is sampled at the end of the period.  A SPICE
output is 1 above 0.8*VDD, 0 below 0.2*VDD, otherwise X (a failure).

Bad input (unknown cell or corner, missing netlist, a port list that does not
match the netlist or the registry, missing tools) raises FuncCheckError.  A
cell that simulates wrongly, or a simulator run that produces no result, is
reported as ok=False with problems.
"""
import os
import re
import shutil
import subprocess

from nesttile import library
from nesttile.views.verilog import write_verilog

# corner -> (model .lib section, VDD [V], temperature [C]): the one corner list, nesttile.char.models
from nesttile.char.models import CORNERS as _MODEL_CORNERS  # noqa: E402
CORNERS = {k: v[:3] for k, v in _MODEL_CORNERS.items()}
PERIOD = 4.0      # ns per vector: > 2x the slowest settle measured (xor3 rising rail at ss, 1.8 ns)
EDGE = 0.05       # ns input rise/fall time
EDGE_AT = 0.1     # ns into the period when inputs start to switch
LOAD_FF = 2.0     # fF on every output
TSTEP = 0.01      # ns, .tran print step
HI, LO = 0.8, 0.2  # logic thresholds as fractions of VDD
SPICE_TIMEOUT = 300
VERILOG_TIMEOUT = 60

POWER_NODE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class FuncCheckError(RuntimeError):
    """The function check cannot run: bad arguments, bad netlist, missing tool."""


# ---------------------------------------------------------------- netlist

def _logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(";", 1)[0].rstrip() if ";" in s else s
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_subckts(path):
    """{subckt name (as written): [ports]} of a SPICE file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise FuncCheckError(f"cannot read SPICE netlist {path}: {e.strerror}") from None
    subs = {}
    for line in _logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise FuncCheckError(f"{path}: .subckt line without a name: {line!r}")
            subs[tok[1]] = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    return subs


def _resolve_ports(c, spice_netlist, subckt_ports):
    """Check the port list against the netlist and the registry; return
    (subckt name, ports as written)."""
    cname = c["name"]
    subs = read_subckts(spice_netlist)
    match = [s for s in subs if s.lower() == cname.lower()]
    if not match:
        raise FuncCheckError(
            f"{spice_netlist}: no .subckt named {cname} (found: {', '.join(subs) or 'no subckt at all'})")
    sub = match[0]
    file_ports = subs[sub]
    if subckt_ports is None:
        ports = file_ports
    else:
        ports = list(subckt_ports)
        if [p.upper() for p in ports] != [p.upper() for p in file_ports]:
            raise FuncCheckError(
                f"{cname}: port order given ({' '.join(ports)}) differs from the .subckt line in "
                f"{spice_netlist} ({' '.join(file_ports)})")
    up = [p.upper() for p in ports]
    dup = sorted({p for p in up if up.count(p) > 1})
    if dup:
        raise FuncCheckError(f"{cname}: duplicate subckt ports {', '.join(dup)}")
    known = {p.upper() for p in c["inputs"] + c["outputs"] + library.POWER_PINS}
    unknown = [p for p in ports if p.upper() not in known]
    if unknown:
        raise FuncCheckError(
            f"{cname}: subckt ports {', '.join(unknown)} are not pins of the cell "
            f"(registry pins: {' '.join(c['inputs'] + c['outputs'] + library.POWER_PINS)})")
    missing = [p for p in c["inputs"] + c["outputs"] + library.POWER_PINS if p.upper() not in up]
    if missing:
        raise FuncCheckError(f"{cname}: subckt in {spice_netlist} lacks the ports {', '.join(missing)}")
    return sub, ports


# ---------------------------------------------------------------- stimulus

def _vectors(c):
    vecs = list(library.legal_vectors(c["name"]))
    if not vecs:
        raise FuncCheckError(f"{c['name']}: the registry gives no legal vectors")
    for v in vecs:
        if set(v) != set(c["inputs"]):
            raise FuncCheckError(f"{c['name']}: legal vector {v} does not cover exactly the inputs {c['inputs']}")
    return vecs


def sample_time(k):
    """ns: end of vector k's period."""
    return (k + 1) * PERIOD


def _pwl(values, vdd):
    """PWL points (ns, V) for one input over all vectors."""
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * PERIOD + EDGE_AT
            pts.append((t0, values[k - 1] * vdd))
            pts.append((t0 + EDGE, values[k] * vdd))
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts)


def _node(pin):
    return "p_" + pin.lower()


def _models(corner):
    """The kit's nfet_01v8 / pfet_01v8(_hvt) models for `corner`, trimmed at run
    time from $PDK_ROOT (nesttile.char.models); raises FuncCheckError if absent."""
    from nesttile.char.models import ModelError, model_include
    try:
        return model_include(corner)
    except ModelError as e:
        raise FuncCheckError(str(e)) from None


def spice_deck(c, sub, ports, netlist, corner, vecs):
    section, vdd, temp = CORNERS[corner]
    pdk_root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise FuncCheckError("PDK_ROOT and PDK must be set to find the SKY130 models")
    lib = os.path.join(pdk_root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise FuncCheckError(f"SKY130 model library not found: {lib}")
    conn = []
    for p in ports:
        P = p.upper()
        conn.append(POWER_NODE[P] if P in POWER_NODE else _node(P))
    L = [f"* nest-tile function check: {c['name']} corner {corner} (VDD {vdd} V, {temp} C)",
         f'.include "{_models(corner)}"',      # trimmed kit models (same devices, 40x faster load)
         f'.include "{os.path.abspath(netlist)}"',
         f".temp {temp:g}",
         ".option num_threads=1",
         f"VVDD vdd 0 {vdd:g}"]
    for i in c["inputs"]:
        L.append(f"V_{i.lower()} {_node(i)} 0 PWL({_pwl([v[i] for v in vecs], vdd)})")
    L.append(f"XDUT {' '.join(conn)} {sub}")
    for o in c["outputs"]:
        L.append(f"C_{o.lower()} {_node(o)} 0 {LOAD_FF:g}f")
    tstop = sample_time(len(vecs) - 1) + EDGE_AT
    L.append(f".tran {TSTEP:g}n {tstop:g}n")
    for k in range(len(vecs)):
        for j, o in enumerate(c["outputs"]):
            L.append(f".meas tran ntm_{k}_{j} FIND v({_node(o)}) AT={sample_time(k):g}n")
    L.append(".end")
    return "\n".join(L) + "\n"


def _run(cmd, cwd, timeout, env=None):
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
    except FileNotFoundError:
        raise FuncCheckError(f"{cmd[0]} not found on PATH") from None
    except subprocess.TimeoutExpired:
        return None


def _tail(text, n=8):
    lines = [l for l in (text or "").splitlines() if l.strip()]
    return " | ".join(lines[-n:])


def run_spice(c, sub, ports, netlist, corner, vecs, workdir):
    """Run ngspice; return ({(k, j): volts}, problems)."""
    deck = spice_deck(c, sub, ports, netlist, corner, vecs)
    path = os.path.join(workdir, f"func_{corner}.spice")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    r = _run(["ngspice", "-b", os.path.basename(path)], workdir, SPICE_TIMEOUT, env)
    if r is None:
        return {}, [f"ngspice ({corner}) timed out after {SPICE_TIMEOUT} s"]
    with open(os.path.join(workdir, f"func_{corner}.log"), "w") as f:
        f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
    vals = {}
    for m in re.finditer(r"^\s*ntm_(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
        vals[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
    want = {(k, j) for k in range(len(vecs)) for j in range(len(c["outputs"]))}
    problems = []
    if r.returncode != 0 or set(vals) != want:
        miss = sorted(want - set(vals))
        problems.append(
            f"ngspice ({corner}) exit {r.returncode}, {len(miss)} of {len(want)} samples missing; "
            f"log {os.path.join(workdir, f'func_{corner}.log')}: {_tail(r.stderr or r.stdout)}")
    return vals, problems


# ---------------------------------------------------------------- verilog

def verilog_testbench(c, vecs):
    cname, ins, outs = c["name"], c["inputs"], c["outputs"]
    # events: (time ns, order, statement); order puts input changes before samples
    ev = []
    for i in ins:
        ev.append((0.0, 0, f"{i} = 1'b{vecs[0][i]};"))
    for k in range(1, len(vecs)):
        t = k * PERIOD + EDGE_AT + EDGE / 2          # SPICE edge midpoint
        for i in ins:
            if vecs[k][i] != vecs[k - 1][i]:
                ev.append((t, 0, f"{i} = 1'b{vecs[k][i]};"))
    fmt = " ".join(f"{o}=%b" for o in outs)
    for k in range(len(vecs)):
        ev.append((sample_time(k), 1, f'$display("NTV {k} {fmt}", {", ".join(outs)});'))
    ev.sort(key=lambda e: (e[0], e[1]))
    L = ["`timescale 1ns / 1ps", "module nt_func_tb;"]
    L += [f"    reg {i};" for i in ins]
    L += [f"    wire {o};" for o in outs]
    L.append(f"    {cname} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    L.append("    initial begin")
    now = 0.0
    for t, _, st in ev:
        if t > now:
            L.append(f"        #{t - now:.4f};")
            now = t
        L.append(f"        {st}")
    L.append('        $display("NTV_END");')
    L.append("        $finish;")
    L.append("    end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def run_verilog(c, vecs, workdir, model=None):
    """Simulate the Verilog model in Icarus; return ({k: {out: '0'|'1'|'x'|'z'}}, problems).
    model: Verilog text of the cell (default: write_verilog)."""
    model = write_verilog(c["name"]) if model is None else model
    mpath = os.path.join(workdir, f"{c['name']}.v")
    tpath = os.path.join(workdir, "func_tb.v")
    with open(mpath, "w") as f:
        f.write(model)
    with open(tpath, "w") as f:
        f.write(verilog_testbench(c, vecs))
    exe = os.path.join(workdir, "func_tb.vvp")
    r = _run(["iverilog", "-gspecify", "-o", exe, mpath, tpath], workdir, VERILOG_TIMEOUT)
    if r is None or r.returncode != 0:
        return {}, [f"iverilog failed: {_tail(r.stderr if r else 'timed out')}"]
    r = _run(["vvp", "-n", exe], workdir, VERILOG_TIMEOUT)
    if r is None or r.returncode != 0 or "NTV_END" not in r.stdout:
        return {}, [f"vvp failed: {_tail((r.stderr + r.stdout) if r else 'timed out')}"]
    res = {}
    for line in r.stdout.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0] == "NTV" and tok[1].isdigit():
            res[int(tok[1])] = dict(kv.split("=", 1) for kv in tok[2:])
    problems = []
    if sorted(res) != list(range(len(vecs))) or any(set(v) != set(c["outputs"]) for v in res.values()):
        problems.append(f"Verilog sim printed {len(res)} of {len(vecs)} samples or wrong outputs: "
                        f"{_tail(r.stdout)}")
    return res, problems


# ---------------------------------------------------------------- compare

def logic_level(v, vdd):
    if v > HI * vdd:
        return 1
    if v < LO * vdd:
        return 0
    return "X"


def compare(c, vecs, volts, vlog, vdd):
    """Rows and problems from SPICE volts {(k, j): V} and Verilog {k: {out: s}}."""
    rows, problems = [], []
    outs = c["outputs"]
    opairs = [(a, b) for a, b in c["pairs"] if a in outs and b in outs]
    for k, vec in enumerate(vecs):
        exp = library.evaluate(c["name"], vec)
        vs = "".join(f"{i}={vec[i]} " for i in c["inputs"]).strip()
        spice, ver = {}, {}
        for j, o in enumerate(outs):
            if (k, j) in volts:
                spice[o] = dict(v=volts[(k, j)], logic=logic_level(volts[(k, j)], vdd))
            else:
                spice[o] = dict(v=None, logic="X")
            s = vlog.get(k, {}).get(o, "?")
            ver[o] = int(s) if s in ("0", "1") else s
        for o in outs:
            sp = spice[o]
            if sp["v"] is None:
                problems.append(f"[{vs}] {o}: no SPICE sample")
            elif sp["logic"] != exp[o]:
                problems.append(f"[{vs}] {o}: SPICE {sp['v']:.3f} V = {sp['logic']}, expected {exp[o]}")
            if ver[o] != exp[o]:
                problems.append(f"[{vs}] {o}: Verilog {ver[o]}, expected {exp[o]}")
        for a, b in opairs:
            la, lb = spice[a]["logic"], spice[b]["logic"]
            if la == "X" or lb == "X" or la == lb:
                problems.append(f"[{vs}] {a}/{b} not complementary in SPICE: {a}={la} {b}={lb}")
            if not (ver[a] in (0, 1) and ver[b] in (0, 1) and ver[a] != ver[b]):
                problems.append(f"[{vs}] {a}/{b} not complementary in Verilog: {a}={ver[a]} {b}={ver[b]}")
        rows.append(dict(vector=dict(vec), expected=exp, spice=spice, verilog=ver))
    return rows, problems


def check_function(name, spice_netlist, subckt_ports, corner, workdir):
    """Check cell `name` in `spice_netlist` (a file with `.subckt <cell name> ...`)
    at `corner` ('tt' or 'ss').  subckt_ports: the port order of the .subckt line
    (None: read it from the file).  Scratch files go to `workdir`.

    Returns dict(ok, rows, problems, corner, vdd, temp, spice_seconds)."""
    import time
    c = library.cell(name)
    if corner not in CORNERS:
        raise FuncCheckError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    if not c["outputs"]:
        raise FuncCheckError(f"{c['name']} is a {c['cls']} cell with no outputs: no function to check")
    sub, ports = _resolve_ports(c, spice_netlist, subckt_ports)
    vecs = _vectors(c)
    try:
        os.makedirs(workdir, exist_ok=True)
    except OSError as e:
        raise FuncCheckError(f"cannot create workdir {workdir}: {e.strerror}") from None
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FuncCheckError(f"{tool} not found on PATH")
    t0 = time.monotonic()
    volts, p1 = run_spice(c, sub, ports, spice_netlist, corner, vecs, workdir)
    t_spice = time.monotonic() - t0
    vlog, p2 = run_verilog(c, vecs, workdir)
    vdd = CORNERS[corner][1]
    rows, p3 = compare(c, vecs, volts, vlog, vdd)
    problems = p1 + p2 + p3
    return dict(ok=not problems, rows=rows, problems=problems, corner=corner, vdd=vdd,
                temp=CORNERS[corner][2], spice_seconds=round(t_spice, 2))
