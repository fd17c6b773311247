"""Vector simulation of the extracted adder macro in ngspice, against its
Verilog model in Icarus and against integer addition.

Vector k of the exhaustive order (`vector(k)`), a 16-bit reflected Gray code
with the operand bits interleaved from the top:
    g = k ^ (k >> 1)                 (a permutation of 0..65535; g_k and g_k+1 differ in one bit)
    A[7-i] = g bit 2i, B[7-i] = g bit 2i+1   (every (A, B) pair exactly once)
    CI = (k >> 8) & 1                (CI toggles every 256 vectors)
so each vector changes exactly one operand bit (plus CI every 256th), and the
bits that change most often (g bit 0 every 2nd vector, bit 1 every 4th, ...)
are the top operand bits, whose change reaches only S[7] and CO: the circuit
switches 1.74 sum/carry nodes per vector on average against 2.95 when the low
bits toggle most (`ORDERS["gray-low"]`, the earlier order) and 9.2 for a
random order (`activity()`), and ngspice's cost per vector follows the
activity (reports/adder_exhaustive.md).  `coverage()` proves that every bit
position sees every (a_i, b_i, carry-in) combination.  All rails of a pair switch together: EDGE ns ramps starting
EDGE_AT ns into the period; outputs are sampled `phases` times per period
(the last sample, at the end of the period, decides the result; the earlier
ones measure how soon the vector had settled).

ngspice: one session per process (`--procs`): the vector range is cut into
contiguous slices, each simulated by one ngspice process in one transient
from its own operating point.  Options (`opts`): ACCURATE = gear, reltol 1e-3
(3e-3 with the default maximum step let glitching sum rails end at wrong
levels at ss: 4 of 160 vectors) for the CI subset, characterisation-style
runs; the exhaustive run uses exhaustive.FAST (trap, looser truncation and
Newton absolute tolerances, reltol kept at 1e-3), checked against ACCURATE
on the subset.  Always KLU, interp (samples only at the strobe times), only
the 18 outputs saved.
"""
import os
import re
import resource
import subprocess
import time

from nesttile.char.models import CORNERS as MODEL_CORNERS, model_include, ModelError

NBITS = 8
EDGE = 0.05           # ns input ramp
EDGE_AT = 0.1         # ns into the period when inputs start to switch
LOAD_FF = 2.0         # fF on every output rail
HI, LO = 0.8, 0.2     # logic thresholds as fractions of VDD
MULT = 40503
OUTS = [f"S[{i}]" for i in range(NBITS)] + [f"S_N[{i}]" for i in range(NBITS)] + ["CO", "CO_N"]
INS = ([f"A[{i}]" for i in range(NBITS)] + [f"A_N[{i}]" for i in range(NBITS)]
       + [f"B[{i}]" for i in range(NBITS)] + [f"B_N[{i}]" for i in range(NBITS)] + ["CI", "CI_N"])
POWER = {"VPWR": "vdd", "VGND": "0"}


class SimError(RuntimeError):
    """The simulation cannot run (bad input, missing tool or model, no result)."""


# ---------------------------------------------------------------- vectors
def vector(k):
    """Exhaustive order (module docstring): Gray code, top operand bits toggling most."""
    g = k ^ (k >> 1)
    a = b = 0
    for i in range(NBITS):
        a |= ((g >> (2 * i)) & 1) << (NBITS - 1 - i)
        b |= ((g >> (2 * i + 1)) & 1) << (NBITS - 1 - i)
    return a, b, (k >> 8) & 1


def vector_low(k):
    """The earlier Gray order (A = g & 0xff, B = g >> 8: the low bits of A toggle most);
    kept to measure the top-first order's speed-up against it."""
    g = k ^ (k >> 1)
    return g & 0xFF, g >> 8, (k >> 8) & 1


def random_vector(k):
    """The first, pseudo-random order (a permutation too); kept for the same reason."""
    v = (k * MULT) & 0xFFFF
    return v & 0xFF, v >> 8, bin(k).count("1") & 1


ORDERS = {
    "gray": ("g = k ^ (k >> 1), A[7-i] = g bit 2i, B[7-i] = g bit 2i+1, CI = (k >> 8) & 1 "
             "(16-bit Gray code, top operand bits toggling most)", vector),
    "gray-low": ("g = k ^ (k >> 1), A = g & 0xff, B = g >> 8, CI = (k >> 8) & 1 "
                 "(16-bit Gray code, low bits of A toggling most)", vector_low),
    "random": ("v = (k * 40503) mod 65536, A = v & 0xff, B = v >> 8, CI = popcount(k) & 1", random_vector),
}
ORDER = ORDERS["gray"][0]


def exhaustive(order="gray"):
    if order not in ORDERS:
        raise SimError(f"unknown vector order '{order}' (known: {', '.join(ORDERS)})")
    f = ORDERS[order][1]
    return [f(k) for k in range(1 << (2 * NBITS))]


def activity(vecs):
    """Mean number of sum bits and internal carries (c1..c8) that change from one
    vector to the next: the switching the order asks the circuit for."""
    prev, n = None, 0
    for a, b, ci in vecs:
        c, cs = ci, []
        for i in range(NBITS):
            c = (((a >> i) & 1) + ((b >> i) & 1) + c) >> 1
            cs.append(c)
        s = (a + b + ci) & 0xFF
        if prev is not None:
            n += bin(s ^ prev[0]).count("1") + sum(x != y for x, y in zip(cs, prev[1]))
        prev = (s, cs)
    return n / max(1, len(vecs) - 1)


def expected(a, b, ci):
    s = a + b + ci
    return s & 0xFF, s >> NBITS


def coverage(vecs):
    """{bit: {(a_i, b_i, c_i): count}} where c_i is the carry into bit i."""
    cov = {i: {} for i in range(NBITS)}
    for a, b, ci in vecs:
        c = ci
        for i in range(NBITS):
            ai, bi = (a >> i) & 1, (b >> i) & 1
            key = (ai, bi, c)
            cov[i][key] = cov[i].get(key, 0) + 1
            c = (ai + bi + c) >> 1
    return cov


def rails(a, b, ci):
    """Input rail values {port: 0/1} of one vector."""
    r = {}
    for i in range(NBITS):
        r[f"A[{i}]"] = (a >> i) & 1
        r[f"A_N[{i}]"] = 1 - r[f"A[{i}]"]
        r[f"B[{i}]"] = (b >> i) & 1
        r[f"B_N[{i}]"] = 1 - r[f"B[{i}]"]
    r["CI"], r["CI_N"] = ci, 1 - ci
    return r


# ---------------------------------------------------------------- netlist
def subckt_ports(path, name):
    try:
        text = open(path).read()
    except OSError as e:
        raise SimError(f"cannot read netlist {path}: {e.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            ports = [p for p in w[2:] if "=" not in p]
            want = set(INS + OUTS + list(POWER))
            if set(ports) != want:
                raise SimError(f"{path}: .subckt {name} ports {sorted(set(ports) ^ want)} differ "
                               f"from the adder's port list")
            return ports
    raise SimError(f"{path}: no .subckt {name}")


def node(port):
    return "n_" + port.lower().replace("[", "").replace("]", "")


def _pwl(values, vdd, period):
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * period + EDGE_AT
            pts.append((t0, values[k - 1] * vdd))
            pts.append((t0 + EDGE, values[k] * vdd))
    return "\n+ ".join(" ".join(f"{t:.4f}n {v:g}" for t, v in pts[i:i + 6]) for i in range(0, len(pts), 6))


def lump_rails(netlist, out):
    """Copy of an extracted netlist with the supply nets' own resistor mesh
    lumped: every VPWR.* / VGND.* node becomes VPWR / VGND, resistors between
    two rail nodes are dropped, every device, every signal-net resistor and
    every capacitor stays.  Returns (out, dropped resistors, kept resistors).
    Used by the exhaustive run only (its KLU factor time is dominated by the
    rail mesh); the CI subset runs the full netlist, and the report compares
    both on the subset."""
    try:
        text = open(netlist).read()
    except OSError as e:
        raise SimError(f"cannot read netlist {netlist}: {e.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    rx = re.compile(r"\b(" + "|".join(POWER) + r")\.[A-Za-z]*\d+\b")
    lines, dropped, kept = [], 0, 0
    for line in text.splitlines():
        line2 = rx.sub(r"\1", line)
        w = line2.split()
        if w and w[0][0] in "RrCc" and len(w) >= 4 and w[1] == w[2]:
            if w[0][0] in "Rr":
                dropped += 1
            continue
        if w and w[0][0] in "Rr":
            kept += 1
        lines.append(line2)
    if dropped == 0:
        raise SimError(f"{netlist}: no supply-net resistors to lump (not an R+C extraction?)")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return out, dropped, kept


ACCURATE = "method=gear reltol=1e-3"


def deck(netlist, sub, ports, corner, vecs, period, phases, outfile, extra="", tmax=None, threads=1, bypass=False,
         opts=ACCURATE):
    if corner not in MODEL_CORNERS:
        raise SimError(f"unknown corner '{corner}' (known: {', '.join(MODEL_CORNERS)})")
    _, vdd, temp, _ = MODEL_CORNERS[corner]
    try:
        models = model_include(corner)
    except ModelError as e:
        raise SimError(str(e)) from None
    rv = [rails(*v) for v in vecs]
    L = [f"* {sub} vectors, corner {corner}: {len(vecs)} vectors, period {period} ns",
         f'.include "{models}"',
         f'.include "{os.path.abspath(netlist)}"',
         f".temp {temp:g}",
         f".option {opts} interp num_threads={threads} klu" + (" bypass=1" if bypass else ""),
         f"VVDD vdd 0 {vdd:g}"]
    for p in INS:
        L.append(f"V{node(p)} {node(p)} 0 PWL({_pwl([r[p] for r in rv], vdd, period)})")
    L.append(f"XDUT {' '.join(POWER.get(p, node(p)) for p in ports)} {sub}")
    for o in OUTS:
        L.append(f"C{node(o)} {node(o)} 0 {LOAD_FF:g}f")
    L.append(extra)
    step = period / phases
    L += [".control",
          "save " + " ".join(node(o) for o in OUTS) + (" i(VVDD)" if "ivdd" in extra else ""),
          # one sample past the last strobe: interp may drop the final point(s) when the
          # last internal step lands a rounding error short of tstop
          f"tran {step:g}n {len(vecs) * period + step:g}n" + (f" 0 {tmax:g}n" if tmax else ""),
          f"wrdata {outfile} " + " ".join(f"v({node(o)})" for o in OUTS),
          "rusage all", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _spiceinit(workdir, threads=1):
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads={threads}\n")


def run(netlist, sub, corner, vecs, period, phases, workdir, procs=1, progress=None, timeout=7200,
        threads=1, tmax=None, bypass=False, opts=ACCURATE):
    """Simulate vecs in `procs` ngspice processes (contiguous slices).
    Returns dict(samples=[[ [V per output] per phase ] per vector], seconds, procs, logs)."""
    ports = subckt_ports(netlist, sub)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    _spiceinit(workdir, threads)
    n = len(vecs)
    procs = max(1, min(procs, n))
    cuts = [n * i // procs for i in range(procs + 1)]
    jobs = []
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", OMP_NUM_THREADS=str(threads))
    t0 = time.monotonic()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for i in range(procs):
        sl = vecs[cuts[i]:cuts[i + 1]]
        out = f"out_{corner}_{i}.txt"
        path = os.path.join(workdir, f"adder_{corner}_{i}.spice")
        with open(path, "w") as f:
            f.write(deck(netlist, sub, ports, corner, sl, period, phases, out, tmax=tmax, threads=threads,
                         bypass=bypass, opts=opts))
        for stale in (out,):
            if os.path.exists(os.path.join(workdir, stale)):
                os.remove(os.path.join(workdir, stale))
        log = open(os.path.join(workdir, f"adder_{corner}_{i}.log"), "w")
        try:
            p = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=workdir, stdout=log,
                                 stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SimError("ngspice not found on PATH") from None
        jobs.append(dict(p=p, log=log, out=os.path.join(workdir, out), n=len(sl),
                         tstop=len(sl) * period, logpath=log.name))
    done = set()
    last = 0.0
    while len(done) < len(jobs):
        time.sleep(2.0)
        for i, j in enumerate(jobs):
            if i not in done and j["p"].poll() is not None:
                done.add(i)
                j["log"].close()
        el = time.monotonic() - t0
        if el > timeout:
            for i, j in enumerate(jobs):
                if i not in done:
                    j["p"].kill()
            raise SimError(f"ngspice ({corner}) timed out after {timeout} s")
        if progress and (el - last >= 30 or len(done) == len(jobs)):
            last = el
            frac = [_progress(j) for j in jobs]
            sim_v = sum(f * j["n"] for f, j in zip(frac, jobs))
            progress(f"[{corner}] {el:7.0f} s  {sim_v:8.0f}/{n} vectors simulated "
                     f"({len(done)}/{len(jobs)} processes done)")
    seconds = time.monotonic() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    samples = []
    for i, j in enumerate(jobs):
        if j["p"].returncode != 0 or not os.path.isfile(j["out"]):
            raise SimError(f"ngspice ({corner}, slice {i}) failed with exit {j['p'].returncode}: "
                           f"see {j['logpath']}")
        samples += _split(j["out"], j["n"], phases, period, j["logpath"])
    stats = {}
    for j in jobs:
        for k, v in log_stats(j["logpath"]).items():
            stats[k] = stats.get(k, 0) + v
    return dict(samples=samples, seconds=seconds, procs=procs, cpu_seconds=cpu, stats=stats)


STATS = {"Transient iterations": "iterations", "Transient timepoints": "timepoints",
         "Rejected timepoints": "rejected", "Transient load time": "load_s", "Transient factor time": "factor_s",
         "Transient solve time": "solve_s"}


def log_stats(logpath):
    """ngspice's `rusage all` counters from a log: {name: number} (empty if absent)."""
    out = {}
    try:
        text = open(logpath, errors="replace").read()
    except OSError:
        return out
    for key, name in STATS.items():
        m = re.findall(rf"^{key} = ([-+0-9.eE]+)", text, re.M)
        if m:
            out[name] = float(m[-1])
    return out


def _progress(j):
    """Fraction done of one process, from ngspice's own progress lines or 1 if done."""
    if j["p"].poll() is not None:
        return 1.0
    try:
        with open(j["logpath"], "rb") as f:
            f.seek(0, 2)
            size = f.tell()
            f.seek(max(0, size - 4000))
            tail = f.read().decode(errors="replace")
    except OSError:
        return 0.0
    m = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", tail)
    if m:
        try:
            return min(1.0, float(m[-1]) * 1e9 / j["tstop"])
        except ValueError:
            return 0.0
    return 0.0


def read_wrdata(path, ncols):
    """An ngspice `wrdata` file of ncols vectors -> (times in s, [[values of column i] for i]).
    Lines that are not ncols (time, value) pairs of numbers are skipped."""
    times, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) < 2 * ncols:
                continue
            try:
                x = [float(v) for v in w]
            except ValueError:
                continue
            times.append(x[0])
            for i in range(ncols):
                cols[i].append(x[2 * i + 1])
    return times, cols


def _split(path, nvec, phases, period, logpath):
    """wrdata file -> [[ [V per output] for phase 1..phases ] per vector]."""
    times, cols = read_wrdata(path, len(OUTS))
    vals = [list(r) for r in zip(*cols)]
    step = period / phases
    want = nvec * phases + 1
    if len(times) < want:
        raise SimError(f"{path}: {len(times)} samples, expected {want} (see {logpath})")
    out = []
    for k in range(nvec):
        ph = []
        for j in range(1, phases + 1):
            idx = k * phases + j
            t = times[idx] * 1e9
            if abs(t - (k * period + j * step)) > step * 1e-3:
                raise SimError(f"{path}: sample {idx} at {t} ns, expected {k * period + j * step} ns")
            ph.append(vals[idx])
        out.append(ph)
    return out


# ---------------------------------------------------------------- checks
def logic(v, vdd):
    if v > HI * vdd:
        return 1
    if v < LO * vdd:
        return 0
    return None


def decode(volts, vdd):
    """(S, S_N, CO, CO_N) logic from one sample row; None where a rail is mid-level."""
    lv = [logic(v, vdd) for v in volts]
    def word(off):
        if any(x is None for x in lv[off:off + NBITS]):
            return None
        return sum(b << i for i, b in enumerate(lv[off:off + NBITS]))
    return word(0), word(NBITS), lv[2 * NBITS], lv[2 * NBITS + 1]


def check(vecs, samples, vdd, period, phases, vlog=None):
    """Per vector: final sample must equal a+b+ci, rails complementary, Verilog equal.
    Returns dict(problems, settle_ns (worst over vectors, from the edge start, at the
    phase resolution), settle_hist)."""
    problems = []
    worst = 0.0
    hist = {}
    step = period / phases
    for k, ((a, b, ci), ph) in enumerate(zip(vecs, samples)):
        s_exp, co_exp = expected(a, b, ci)
        s, sn, co, con = decode(ph[-1], vdd)
        tag = f"k={k} A={a} B={b} CI={ci}"
        if s != s_exp or co != co_exp:
            problems.append(f"{tag}: SPICE S={s} CO={co}, expected S={s_exp} CO={co_exp}")
        if s is None or sn is None or (s ^ sn) != 0xFF or co is None or con is None or co == con:
            problems.append(f"{tag}: rails not complementary at the strobe: S={s} S_N={sn} CO={co} CO_N={con}")
        if vlog is not None:
            vs = vlog.get(k)
            if vs is None or vs != (s_exp, 0xFF ^ s_exp, co_exp, 1 - co_exp):
                problems.append(f"{tag}: Verilog {vs}, expected S={s_exp} CO={co_exp} (and complements)")
        # settle: first phase from which every later sample is already the final, correct value
        good = [decode(p, vdd) == (s_exp, 0xFF ^ s_exp, co_exp, 1 - co_exp) for p in ph]
        first = phases
        for j in range(phases - 1, -1, -1):
            if good[j]:
                first = j
            else:
                break
        t = (first + 1) * step - EDGE_AT
        hist[first + 1] = hist.get(first + 1, 0) + 1
        worst = max(worst, t)
    return dict(problems=problems, settle_ns=worst, settle_hist=hist)


# ---------------------------------------------------------------- Verilog
VERILOG_TIMEOUT = 600


def verilog_run(vecs, period, workdir):
    """Same vectors and strobe times on the macro's structural Verilog model
    (leaf models, -gspecify) in Icarus.  Returns {k: (S, S_N, CO, CO_N)} with
    None for a value containing x/z."""
    from nesttile.macro import views, variant
    import shutil
    v = variant.current()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} not found on PATH")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vfile = os.path.join(workdir, "vectors.hex")
    with open(vfile, "w") as f:
        for a, b, ci in vecs:
            f.write(f"{(ci << 16) | (b << 8) | a:05x}\n")
    model = os.path.join(workdir, f"{v.macro}.v")
    with open(model, "w") as f:
        f.write(views.verilog(v))
    n = len(vecs)
    d0 = EDGE_AT + EDGE / 2
    tb = f"""`timescale 1ns / 1ps
module nt_adder_tb;
    reg [7:0] A, B;
    reg CI;
    wire [7:0] S, S_N;
    wire CO, CO_N;
    reg [16:0] mem [0:{n - 1}];
    integer k, f;
    {v.macro} dut (.A(A), .A_N(~A), .B(B), .B_N(~B), .CI(CI), .CI_N(~CI),
        .S(S), .S_N(S_N), .CO(CO), .CO_N(CO_N));
    initial begin
        $readmemh("{vfile}", mem);
        f = $fopen("{os.path.join(workdir, 'verilog_out.txt')}");
        {{CI, B, A}} = mem[0];
        for (k = 0; k < {n}; k = k + 1) begin
            if (k > 0) begin
                #({d0:.4f});
                {{CI, B, A}} = mem[k];
                #({period - d0:.4f});
            end else
                #({period:.4f});
            $fdisplay(f, "%0d %h %h %b %b", k, S, S_N, CO, CO_N);
        end
        $fclose(f);
        $display("NT_DONE");
        $finish;
    end
endmodule
"""
    tbf = os.path.join(workdir, "tb.v")
    with open(tbf, "w") as f:
        f.write(tb)
    exe = os.path.join(workdir, "tb.vvp")
    r = subprocess.run(["iverilog", "-gspecify", "-o", exe] + views.leaf_models(v) + [model, tbf],
                       cwd=workdir, capture_output=True, text=True, timeout=VERILOG_TIMEOUT)
    if r.returncode != 0:
        raise SimError(f"iverilog failed: {r.stderr.strip()[-800:]}")
    r = subprocess.run(["vvp", "-n", exe], cwd=workdir, capture_output=True, text=True,
                       timeout=VERILOG_TIMEOUT)
    if r.returncode != 0 or "NT_DONE" not in r.stdout:
        raise SimError(f"vvp failed: {(r.stderr + r.stdout).strip()[-800:]}")
    out = {}

    def val(s):
        try:
            return int(s, 16) if not re.search(r"[xXzZ]", s) else None
        except ValueError:
            return None
    with open(os.path.join(workdir, "verilog_out.txt")) as f:
        for line in f:
            w = line.split()
            if len(w) == 5:
                out[int(w[0])] = (val(w[1]), val(w[2]), val(w[3]), val(w[4]))
    if sorted(out) != list(range(n)):
        raise SimError(f"Icarus printed {len(out)} of {n} samples")
    return out
