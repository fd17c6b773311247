"""Stated DC / small-signal test for cells without logic inputs (TIE, DECAP),
run by the flow's func step on the extracted R+C netlist.

    check(name, spice_netlist, corner, workdir) -> dict(ok, problems, figures)

Corners as the function check: tt = 1.80 V 25 C, ss = 1.60 V 100 C, models
from `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice` (section tt / ss).
VPWR and VPB are driven by the supply, VGND and VNB are ground.

TIE (every output, registry function "1" or "0"), ngspice .op:
  * unloaded: the output must be at its level (HI > 0.9*VDD, LO < 0.1*VDD)
    and the supply current must stay below TIE_LEAK_MAX;
  * loaded: LOAD_A (1 uA) pulls the output the wrong way (out of HI to
    ground, into LO from the supply side); the output must still be
    HI > 0.9*VDD / LO < 0.1*VDD.
  Two copies of the cell sit in one deck, each on its own supply source, so
  the unloaded supply current is the cell's own leakage.

DECAP, ngspice .op then .ac at AC_FREQ:
  * capacitance VPWR-VGND C = Im(I_supply) / (2 pi f) at the corner's VDD
    bias must exceed CAP_FRACTION * COX_FF_UM2 * sum(W*L) over every MOS
    device of the netlist (both channels are inverted when the gates are
    tied right, so the gate capacitance is close to Cox*W*L; a device wired
    with its gate on its own source/drain rail is not inverted and its
    capacitance falls far below);
  * the DC supply current must stay below DECAP_LEAK_MAX.

Bad input (unknown cell, class or corner, missing netlist or subckt, ports
that do not match the registry, PDK not set, ngspice missing) raises
DCCheckError. A cell that measures wrongly, or a simulator run that gives no
result, is reported as ok=False with problems.
"""
import math
import os
import re
import shutil
import subprocess

from nesttile import library

# corner -> (model .lib section, VDD [V], temperature [C]): the one corner list, nesttile.char.models
from nesttile.char.models import CORNERS as _MODEL_CORNERS  # noqa: E402
CORNERS = {k: v[:3] for k, v in _MODEL_CORNERS.items()}
LOAD_A = 1e-6            # A, load current pulling a tie output the wrong way
TIE_HI, TIE_LO = 0.9, 0.1  # fractions of VDD
TIE_LEAK_MAX = 1e-9      # A, supply current of an unloaded tie cell
DECAP_LEAK_MAX = 1e-9    # A, DC supply current of a decap cell
# gate oxide capacitance of nfet_01v8 / pfet_01v8_hvt: eps_ox / toxe with
# toxe = 4.148 nm (sky130 1.8 V devices): 3.9 * 8.854e-12 / 4.148e-9 F/m2
COX_FF_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e15 / 1e12
CAP_FRACTION = 0.8       # measured capacitance must exceed this share of Cox*sum(W*L)
AC_FREQ = 1e6            # Hz
SPICE_TIMEOUT = 120

POWER_NODE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
       "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__special_pfet_01v8_hvt")


class DCCheckError(RuntimeError):
    """The DC check cannot run: bad arguments, bad netlist, missing tool."""


# ---------------------------------------------------------------- netlist

def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


def spice_number(s):
    """A SPICE number with an optional scale suffix (e.g. '0.42', '420000u', '1meg')."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", s.strip())
    if not m:
        raise DCCheckError(f"not a SPICE number: {s!r}")
    v, suf = float(m.group(1)), m.group(2).lower()
    for k in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(k):
            return v * _SCALE[k]
    return v


def read_netlist(path, cname):
    """(subckt name as written, [ports], [device lines]) of `.subckt cname`."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DCCheckError(f"cannot read SPICE netlist {path}: {e.strerror}") from None
    subs, cur = {}, None
    for line in _logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise DCCheckError(f"{path}: .subckt line without a name: {line!r}")
            cur = tok[1]
            subs[cur] = ([t for t in tok[2:] if "=" not in t and t.lower() != "params:"], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(line)
    match = [s for s in subs if s.lower() == cname.lower()]
    if not match:
        raise DCCheckError(f"{path}: no .subckt named {cname} (found: {', '.join(subs) or 'no subckt at all'})")
    return match[0], subs[match[0]][0], subs[match[0]][1]


def gate_area_um2(devices):
    """sum(W*L*m) in um^2 over MOS instances (X cards) of a device list; W, L in um
    as Magic writes them (a value < 1e-3 is taken as metres)."""
    total, n = 0.0, 0
    for line in devices:
        tok = line.split()
        if not tok[0].upper().startswith("X"):
            continue
        model = next((t for t in tok[1:] if "=" not in t and t.lower() in MOS), None)
        if model is None:
            continue
        p = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        if "w" not in p or "l" not in p:
            raise DCCheckError(f"MOS instance without w= / l=: {line!r}")
        w, l = spice_number(p["w"]), spice_number(p["l"])
        w, l = (w * 1e6 if w < 1e-3 else w), (l * 1e6 if l < 1e-3 else l)
        mult = spice_number(p.get("m", p.get("mult", "1")))
        total += w * l * mult
        n += 1
    return total, n


def _ports(c, path):
    sub, ports, devices = read_netlist(path, c["name"])
    up = [p.upper() for p in ports]
    dup = sorted({p for p in up if up.count(p) > 1})
    if dup:
        raise DCCheckError(f"{c['name']}: duplicate subckt ports {', '.join(dup)}")
    want = c["outputs"] + library.POWER_PINS
    unknown = [p for p in ports if p.upper() not in {w.upper() for w in want}]
    if unknown:
        raise DCCheckError(f"{c['name']}: subckt ports {', '.join(unknown)} are not pins of the cell "
                           f"(registry pins: {' '.join(want)})")
    missing = [p for p in want if p.upper() not in up]
    if missing:
        raise DCCheckError(f"{c['name']}: subckt in {path} lacks the ports {', '.join(missing)}")
    return sub, ports, devices


# ---------------------------------------------------------------- decks

def _models(corner):
    from nesttile.char.models import ModelError, model_include
    try:
        return model_include(corner)
    except ModelError as e:
        raise DCCheckError(str(e)) from None


def _header(c, corner, netlist):
    section, vdd, temp = CORNERS[corner]
    pdk_root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise DCCheckError("PDK_ROOT and PDK must be set to find the SKY130 models")
    lib = os.path.join(pdk_root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise DCCheckError(f"SKY130 model library not found: {lib}")
    return [f"* nest-tile DC check: {c['name']} corner {corner} (VDD {vdd} V, {temp} C)",
            f'.include "{_models(corner)}"',   # trimmed kit models (nesttile.char.models)
            f'.include "{os.path.abspath(netlist)}"',
            f".temp {temp:g}"]


def _conn(ports, supply, outnode):
    out = []
    for p in ports:
        P = p.upper()
        if P in POWER_NODE:
            out.append(supply if POWER_NODE[P] == "vdd" else "0")
        else:
            out.append(outnode(P))
    return " ".join(out)


def tie_deck(c, sub, ports, netlist, corner):
    vdd = CORNERS[corner][1]
    L = _header(c, corner, netlist)
    ctl = [".control", "op"]
    for tag in ("u", "l"):                 # unloaded, loaded copy
        L.append(f"V{tag}dd {tag}vdd 0 {vdd:g}")
        L.append(f"X{tag}dut {_conn(ports, f'{tag}vdd', lambda P: f'{tag}_{P.lower()}')} {sub}")
        ctl.append(f"let ntdc_i{tag} = -i(v{tag}dd)")
        ctl.append(f'echo "NTDC i_{tag} $&ntdc_i{tag}"')
    for o in c["outputs"]:
        if c["functions"][o] == "1":       # pull HI towards ground
            L.append(f"Il_{o.lower()} l_{o.lower()} 0 DC {LOAD_A:g}")
        else:                              # push current into LO
            L.append(f"Il_{o.lower()} 0 l_{o.lower()} DC {LOAD_A:g}")
        for tag in ("u", "l"):
            ctl.append(f"let ntdc_{tag}_{o.lower()} = v({tag}_{o.lower()})")
            ctl.append(f'echo "NTDC v_{tag}_{o} $&ntdc_{tag}_{o.lower()}"')
    return "\n".join(L + ctl + ["quit", ".endc", ".end"]) + "\n"


def decap_deck(c, sub, ports, netlist, corner):
    vdd = CORNERS[corner][1]
    L = _header(c, corner, netlist)
    L.append(f"Vdd vdd 0 DC {vdd:g} AC 1")
    L.append(f"Xdut {_conn(ports, 'vdd', None)} {sub}")
    ctl = [".control", "op",
           "let ntdc_i = -i(vdd)", 'echo "NTDC i $&ntdc_i"',
           f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
           f"let ntdc_c = imag(-i(vdd)) / (2 * pi * {AC_FREQ:g})",
           'echo "NTDC c $&ntdc_c"',
           "quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def _run_spice(deck, workdir, corner):
    path = os.path.join(workdir, f"dc_{corner}.spice")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    log = os.path.join(workdir, f"dc_{corner}.log")
    try:
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                           text=True, timeout=SPICE_TIMEOUT, env=env)
    except FileNotFoundError:
        raise DCCheckError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        return {}, [f"ngspice ({corner}) timed out after {SPICE_TIMEOUT} s"]
    with open(log, "w") as f:
        f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
    vals = {}
    for m in re.finditer(r"^NTDC (\S+) ([-+0-9.eE]+)\s*$", r.stdout, re.M):
        vals[m.group(1)] = float(m.group(2))
    probs = []
    if r.returncode != 0:
        tail = " | ".join([l for l in (r.stderr or r.stdout).splitlines() if l.strip()][-6:])
        probs.append(f"ngspice ({corner}) exit {r.returncode}; log {log}: {tail}")
    return vals, probs


# ---------------------------------------------------------------- checks

def _tie(c, sub, ports, netlist, corner, workdir):
    vdd = CORNERS[corner][1]
    vals, probs = _run_spice(tie_deck(c, sub, ports, netlist, corner), workdir, corner)
    need = ["i_u", "i_l"] + [f"v_{t}_{o}" for o in c["outputs"] for t in ("u", "l")]
    miss = [k for k in need if k not in vals]
    if miss:
        return probs + [f"ngspice ({corner}) gave no value for {', '.join(miss)}"], vals
    if not all(math.isfinite(v) for v in vals.values()):
        return probs + [f"ngspice ({corner}) gave non-finite values {vals}"], vals
    for o in c["outputs"]:
        hi = c["functions"][o] == "1"
        for t, what in (("u", "unloaded"), ("l", f"with {LOAD_A * 1e6:g} uA load")):
            v = vals[f"v_{t}_{o}"]
            if hi and not v > TIE_HI * vdd:
                probs.append(f"{o} {what}: {v:.4f} V, must be > {TIE_HI * vdd:.3f} V")
            if not hi and not v < TIE_LO * vdd:
                probs.append(f"{o} {what}: {v:.4f} V, must be < {TIE_LO * vdd:.3f} V")
    if not abs(vals["i_u"]) < TIE_LEAK_MAX:
        probs.append(f"unloaded supply current {vals['i_u']:.3e} A, must be < {TIE_LEAK_MAX:g} A")
    return probs, vals


def _decap(c, sub, ports, devices, netlist, corner, workdir):
    area, n = gate_area_um2(devices)
    fig = dict(gate_area_um2=round(area, 5), mos=n)
    if n == 0:
        return [f"{c['name']}: the netlist has no MOS device: nothing to measure"], fig
    cmin = CAP_FRACTION * COX_FF_UM2 * area
    fig.update(cap_min_fF=round(cmin, 4), cox_wl_fF=round(COX_FF_UM2 * area, 4))
    vals, probs = _run_spice(decap_deck(c, sub, ports, netlist, corner), workdir, corner)
    if "i" not in vals or "c" not in vals:
        return probs + [f"ngspice ({corner}) gave no capacitance / current"], fig
    cap = vals["c"] * 1e15
    fig.update(cap_fF=round(cap, 4), i_leak_A=vals["i"])
    if not cap > cmin:
        probs.append(f"VPWR-VGND capacitance {cap:.3f} fF, must be > {cmin:.3f} fF "
                     f"({CAP_FRACTION:g} x Cox {COX_FF_UM2:.2f} fF/um2 x gate area {area:.4f} um2)")
    if not abs(vals["i"]) < DECAP_LEAK_MAX:
        probs.append(f"DC supply current {vals['i']:.3e} A, must be < {DECAP_LEAK_MAX:g} A")
    return probs, fig


def check(name, spice_netlist, corner, workdir):
    """DC / small-signal check of TIE or DECAP cell `name` in `spice_netlist`
    at `corner`; scratch files in `workdir`. Returns dict(ok, problems, figures)."""
    c = library.cell(name)
    if c["cls"] not in ("TIE", "DECAP"):
        raise DCCheckError(f"{c['name']} is a {c['cls']} cell: the DC check covers TIE and DECAP cells only")
    if corner not in CORNERS:
        raise DCCheckError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    if c["cls"] == "TIE":
        bad = [o for o in c["outputs"] if c["functions"].get(o) not in ("0", "1")]
        if not c["outputs"] or bad:
            raise DCCheckError(f"{c['name']}: a TIE cell needs outputs with function 0 or 1 (bad: {bad})")
    sub, ports, devices = _ports(c, spice_netlist)
    if shutil.which("ngspice") is None:
        raise DCCheckError("ngspice not found on PATH")
    try:
        os.makedirs(workdir, exist_ok=True)
    except OSError as e:
        raise DCCheckError(f"cannot create workdir {workdir}: {e.strerror}") from None
    _, vdd, temp = CORNERS[corner]
    figures = dict(corner=corner, vdd=vdd, temp=temp)
    if c["cls"] == "TIE":
        probs, vals = _tie(c, sub, ports, spice_netlist, corner, workdir)
        figures.update({k: v for k, v in vals.items()})
        figures["load_A"] = LOAD_A
    else:
        probs, fig = _decap(c, sub, ports, devices, spice_netlist, corner, workdir)
        figures.update(fig)
    return dict(ok=not probs, problems=probs, figures=figures)
