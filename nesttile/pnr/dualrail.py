"""Dual-rail check of a gate-level block, on top of OpenSTA.

STA times Y and Y_N of a DCVSL cell as two unrelated outputs; it never asks
whether both rails of a pair exist. This check does, for every dual-rail net
pair of the block. The pairs come from the library (`pairs` of each cell,
e.g. (A, A_N), (Y, Y_N)) applied to the pins of every instance; for a hard
macro (macro/*/*.lef, e.g. nt_dcv__adder8f) from its LEF pins, bit by bit
(A[i] / A_N[i], S[i] / S_N[i], CI / CI_N, CO / CO_N). Bus pins of a macro are
connected in the netlist by concatenation, .A({a7, ..., a0}), MSB first. STA
then also reads the macro's corner Liberty files, <lef dir>/<macro>_<corner>.lib
(a missing one is an error naming it):

  * both rails of the pair are connected (a pin with the other rail left open,
    `.Y_N()` or missing, is an error);
  * the two rails are two different nets, and no net is paired with two
    different partners (a pair used with its rails swapped is the same pair:
    that is a free inversion in dual-rail logic);
  * both rails are driven, each by exactly one driver (an instance output or a
    block input);
  * both rails are timed by OpenSTA (an arrival at the driver), in every scene;
    or both are constants from tie cells, one tied high and one tied low;
  * the pair's arrival is the later of its two rails (max over rise/fall), per
    scene; it is reported with the rail that sets it.

    python -m nesttile.pnr.dualrail NETLIST.v TOP [--spef F] [--period NS]

check(...) -> dict(ok, errors=[...], pairs=[...], scenes={scene: worst_slack})
"""
import os
import re
import sys

from nesttile import library
from nesttile.signoff import tools

LIBDIR = os.path.join(library.ROOT, "lib")
SCENES = {"tt": "nt_dcv_tt_025C_1v80", "ss": "nt_dcv_ss_100C_1v60"}
# hard macros (CLASS BLOCK LEFs, e.g. macro/adder8/nt_dcv__adder8f.lef) and their corner
# Liberty files <dir>/<macro>_<corner>.lib, corner = the scene's library name without "nt_dcv_"
MACRO_LEF_GLOB = os.path.join(library.ROOT, "macro", "*", "*.lef")
PERIOD_NS = 5.0           # virtual clock of the block constraints
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.005


class NetlistError(ValueError):
    """The structural Verilog cannot be read or names unknown cells/pins."""


class DualRailError(RuntimeError):
    """OpenSTA could not be run or gave no usable answer."""


# ---------------------------------------------------------------- cells and macros
_BIT = re.compile(r"^(.+)\[(\d+)\]$")


def macro_from_lef(path):
    """One hard macro from its LEF: dict(name, lef, cls, inputs, outputs, pairs, buses).
    Signal pins only (USE POWER / GROUND left out). Bus bits are pins named 'A[3]';
    buses = {bus: [msb, ..., lsb]} as in the LEF. The rail pairs follow our naming:
    P and P_N, bit by bit (A[i] / A_N[i]); a pin X_N without X is a single-rail pin."""
    from nesttile.views import lef
    with open(path) as f:
        macros = lef.parse_lef(f.read())
    if len(macros) != 1:
        raise NetlistError(f"{path}: expected one MACRO, found {sorted(macros)}")
    name, m = next(iter(macros.items()))
    inputs, outputs, bits = [], [], {}
    for pin, d in m["pins"].items():
        if (d.get("use") or "SIGNAL").upper() in ("POWER", "GROUND"):
            continue
        direction = (d.get("direction") or "").upper()
        if direction == "INPUT":
            inputs.append(pin)
        elif direction == "OUTPUT":
            outputs.append(pin)
        else:
            raise NetlistError(f"{path}: pin {pin} of {name} has direction {direction or 'none'} "
                               f"(only INPUT / OUTPUT signal pins are supported)")
        b = _BIT.match(pin)
        if b:
            bits.setdefault(b.group(1), []).append(int(b.group(2)))
    buses = {bus: sorted(ix, reverse=True) for bus, ix in bits.items()}
    pins = set(inputs) | set(outputs)
    pairs = []
    for p in inputs + outputs:
        b = _BIT.match(p)
        base, suffix = (b.group(1), f"[{b.group(2)}]") if b else (p, "")
        if base.endswith("_N"):
            continue
        q = f"{base}_N{suffix}"
        if q in pins:
            if (p in inputs) != (q in inputs):
                raise NetlistError(f"{path}: rails {p} and {q} of {name} have different directions")
            pairs.append((p, q))
    return dict(name=name, lef=os.path.abspath(path), cls=m["cls"], inputs=inputs, outputs=outputs,
                pairs=pairs, buses=buses, functions={})


def macros(pattern=None):
    """{name: macro_from_lef(...)} for every macro LEF matching pattern (default MACRO_LEF_GLOB)."""
    import glob
    out = {}
    for p in sorted(glob.glob(pattern or MACRO_LEF_GLOB)):
        m = macro_from_lef(p)
        out[m["name"]] = m
    return out


def cell_info(name, known_macros=None):
    """A library cell (nesttile.library) or a hard macro: dict with inputs, outputs,
    pairs, cls (macros: cls 'BLOCK', buses, lef)."""
    try:
        return library.cell(name)
    except library.UnknownCell:
        pass
    ms = macros() if known_macros is None else known_macros
    if name in ms:
        return ms[name]
    raise library.UnknownCell(name)


def macro_libs(m, scenes=None):
    """{scene: Liberty path} of macro m, <lef dir>/<name>_<corner>.lib; a missing file
    is a DualRailError naming it (the block cannot be timed without it)."""
    out, missing = {}, []
    for s, lib in (scenes or SCENES).items():
        corner = lib[len(library.LIB) + 1:] if lib.startswith(library.LIB + "_") else lib
        p = os.path.join(os.path.dirname(m["lef"]), f"{m['name']}_{corner}.lib")
        if not os.path.isfile(p):
            missing.append(p)
        out[s] = p
    if missing:
        raise DualRailError(f"the netlist instantiates the hard macro {m['name']}, but its Liberty "
                            f"file(s) {', '.join(os.path.relpath(p, library.ROOT) for p in missing)} "
                            f"do not exist: cannot time the block (STA) without them")
    return out


def liberty_name(path):
    """The library name of a Liberty file: `library (NAME) {`."""
    with open(path) as f:
        head = f.read(200000)
    m = re.search(r"^\s*library\s*\(\s*\"?([^\s\")]+)\"?\s*\)", head, re.M)
    if not m:
        raise DualRailError(f"{path}: no `library (name)` statement")
    return m.group(1)


# ---------------------------------------------------------------- netlist
def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


_ID = r"[A-Za-z_][A-Za-z0-9_$]*|\\\S+"


def _split_top(s):
    """Split at commas outside braces and parentheses."""
    out, depth, cur = [], 0, []
    for ch in s:
        if ch in "({":
            depth += 1
        elif ch in ")}":
            depth -= 1
        if ch == "," and depth == 0:
            out.append("".join(cur))
            cur = []
        else:
            cur.append(ch)
    out.append("".join(cur))
    return [x.strip() for x in out]


def read_verilog(path, top=None):
    """Structural Verilog (one or more modules; named port connections only).

    Returns dict(top, inputs=[...], outputs=[...], wires=[...],
    instances=[dict(name, cell, conn={pin: net or None})]) for module `top`
    (default: the only / last module)."""
    if not os.path.isfile(path):
        raise NetlistError(f"netlist {path} not found")
    with open(path) as f:
        text = _strip_comments(f.read())
    mods = re.findall(r"\bmodule\s+(" + _ID + r")\s*(\([^;]*\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if not mods:
        raise NetlistError(f"{path}: no module ... endmodule")
    if top is None:
        name, _, body = mods[-1]
    else:
        hit = [m for m in mods if m[0] == top]
        if not hit:
            raise NetlistError(f"{path}: no module {top} (has {', '.join(m[0] for m in mods)})")
        name, _, body = hit[0]
    out = dict(top=name, inputs=[], outputs=[], wires=[], instances=[])
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        m = re.match(r"^(input|output|inout|wire)\b\s*(.*)$", s)
        if m:
            kind, rest = m.groups()
            if kind == "inout":
                raise NetlistError(f"{path}: inout ports are not supported ({s})")
            if "[" in rest:
                raise NetlistError(f"{path}: bus declarations are not supported, use scalar nets ({s})")
            names = [w.strip() for w in rest.split(",") if w.strip()]
            key = {"input": "inputs", "output": "outputs", "wire": "wires"}[kind]
            out[key] += names
            continue
        m = re.match(r"^(" + _ID + r")\s+(" + _ID + r")\s*\((.*)\)$", s)
        if not m:
            raise NetlistError(f"{path}: cannot parse statement {s!r}")
        cell, inst, ports = m.groups()
        conn = {}
        if ports.strip():
            for p in _split_top(ports.strip()):
                pm = re.match(r"^\.(" + _ID + r")\s*\(\s*(" + _ID + r")?\s*\)$", p)
                cm = re.match(r"^\.(" + _ID + r")\s*\(\s*\{(.*)\}\s*\)$", p)
                if pm:
                    pin, nets = pm.group(1), pm.group(2)
                elif cm:
                    pin, nets = cm.group(1), _split_top(cm.group(2))
                    bad = [n for n in nets if not re.fullmatch(_ID, n)]
                    if bad:
                        raise NetlistError(f"{path}: instance {inst}: pin {pin}: {bad[0]!r} in the "
                                           f"concatenation is not a scalar net")
                else:
                    raise NetlistError(f"{path}: instance {inst}: cannot parse port connection {p!r} "
                                       f"(only named connections .PIN(net) and, for bus pins, "
                                       f".PIN({{msb, ..., lsb}}) are supported)")
                if pin in conn:
                    raise NetlistError(f"{path}: instance {inst}: pin {pin} connected twice")
                conn[pin] = nets
        out["instances"].append(dict(name=inst, cell=cell, conn=conn))
    names = [i["name"] for i in out["instances"]]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise NetlistError(f"{path}: duplicate instance names {dup}")
    ms = macros()
    for i in out["instances"]:
        try:
            c = cell_info(i["cell"], ms)
        except library.UnknownCell:
            raise NetlistError(f"{path}: instance {i['name']} of {i['cell']}, which is not a cell "
                               f"of the {library.LIB} library nor a hard macro "
                               f"({', '.join(sorted(ms)) or 'none'})") from None
        buses = c.get("buses", {})
        pins = set(c["inputs"] + c["outputs"]) | set(buses)
        bad = sorted(set(i["conn"]) - pins)
        if bad:
            raise NetlistError(f"{path}: instance {i['name']} ({i['cell']}) has no pin(s) {bad} "
                               f"(pins: {sorted(pins)})")
        flat = {}
        for pin, nets in i["conn"].items():
            if pin in buses:
                if not isinstance(nets, list):
                    raise NetlistError(f"{path}: instance {i['name']} ({i['cell']}): bus pin {pin}"
                                       f"[{buses[pin][0]}:{buses[pin][-1]}] needs a concatenation "
                                       f"{{msb, ..., lsb}} of {len(buses[pin])} nets")
                if len(nets) != len(buses[pin]):
                    raise NetlistError(f"{path}: instance {i['name']} ({i['cell']}): bus pin {pin}"
                                       f"[{buses[pin][0]}:{buses[pin][-1]}] is {len(buses[pin])} bits "
                                       f"wide, the concatenation has {len(nets)} nets")
                for ix, n in zip(buses[pin], nets):
                    flat[f"{pin}[{ix}]"] = n
            elif isinstance(nets, list):
                raise NetlistError(f"{path}: instance {i['name']} ({i['cell']}): pin {pin} is not a "
                                   f"bus, connect it to one net")
            else:
                flat[pin] = nets
        i["conn"] = flat
    return out


# ---------------------------------------------------------------- structure
def drivers(nl):
    """{net: [driver, ...]}; a driver is 'inst/PIN' or the input port name."""
    d = {}
    for p in nl["inputs"]:
        d.setdefault(p, []).append(p)
    ms = macros()
    for i in nl["instances"]:
        c = cell_info(i["cell"], ms)
        for p in c["outputs"]:
            n = i["conn"].get(p)
            if n:
                d.setdefault(n, []).append(f"{i['name']}/{p}")
    return d


def pin_pairs(nl):
    """Every dual-rail pin pair on an instance: list of dict(inst, cell, pins=(p, pn),
    nets=(net or None, net or None), dir='input'|'output')."""
    out = []
    ms = macros()
    for i in nl["instances"]:
        c = cell_info(i["cell"], ms)
        for a, b in c["pairs"]:
            d = "input" if a in c["inputs"] else "output"
            out.append(dict(inst=i["name"], cell=i["cell"], pins=(a, b), dir=d,
                            nets=(i["conn"].get(a), i["conn"].get(b))))
    return out


def structure(nl):
    """Structural part of the check -> (pairs {(net_t, net_f): [where...]}, errors)."""
    errors = []
    pairs = {}
    partner = {}
    for pp in pin_pairs(nl):
        (a, b), (na, nb) = pp["pins"], pp["nets"]
        where = f"{pp['inst']} ({pp['cell']}) {a}/{b}"
        if na is None and nb is None:
            if pp["dir"] == "input":
                errors.append(f"{where}: input pair left unconnected (both rails open)")
            continue            # an unused output pair is allowed
        if na is None or nb is None:
            open_pin = a if na is None else b
            errors.append(f"{where}: only one rail connected ({open_pin} is open)")
            continue
        if na == nb:
            errors.append(f"{where}: both rails on the same net {na}")
            continue
        for n, other in ((na, nb), (nb, na)):
            if n in partner and partner[n] != other:
                errors.append(f"{where}: net {n} is paired with {other} here but with "
                              f"{partner[n]} elsewhere")
            partner.setdefault(n, other)
        # a pair is the same whichever rail a pin calls true: swapping the rails
        # of a pair is a free inversion in dual-rail logic
        key = (nb, na) if (nb, na) in pairs else (na, nb)
        pairs.setdefault(key, []).append(where)
    drv = drivers(nl)
    for (na, nb), where in pairs.items():
        for n in (na, nb):
            k = len(drv.get(n, []))
            if k == 0:
                errors.append(f"pair {na}/{nb} ({where[0]}): rail {n} is not driven")
            elif k > 1:
                errors.append(f"pair {na}/{nb} ({where[0]}): rail {n} has {k} drivers {drv[n]}")
    return pairs, errors


def tie_value(nl, net):
    """'1' / '0' if net is driven by a tie cell, else None."""
    for d in drivers(nl).get(net, []):
        if "/" not in d:
            continue
        inst, pin = d.split("/")
        cellname = next(i["cell"] for i in nl["instances"] if i["name"] == inst)
        c = cell_info(cellname)
        if c.get("cls") == "TIE":
            return c["functions"][pin]
    return None


# ---------------------------------------------------------------- OpenSTA
def sdc(period=PERIOD_NS):
    return "\n".join([
        f"create_clock -name vclk -period {period}",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        f"set_input_transition {INPUT_SLEW_NS} [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]", ""])


def scene_libs(nl):
    """{scene: [Liberty paths]}: the library's corner file, then that corner's file of
    every hard macro the netlist instantiates (DualRailError naming a missing one)."""
    ms = macros()
    used = sorted({i["cell"] for i in nl["instances"] if i["cell"] in ms})
    out = {s: [os.path.join(LIBDIR, lib + ".lib")] for s, lib in SCENES.items()}
    for name in used:
        for s, p in macro_libs(ms[name]).items():
            out[s].append(p)
    return out


def sta_script(netlist, top, pins, spef=None, period=PERIOD_NS, libs=None):
    """libs: {scene: [Liberty paths]} (default: the library's corner files only)."""
    libs = libs or {s: [os.path.join(LIBDIR, lib + ".lib")] for s, lib in SCENES.items()}
    L = []
    for s in SCENES:
        for p in libs[s]:
            L.append(f"read_liberty {{{os.path.abspath(p)}}}")
    L += [f"read_verilog {{{os.path.abspath(netlist)}}}", f"link_design {top}", sdc(period)]
    for scene in SCENES:
        names = " ".join(liberty_name(p) for p in libs[scene])
        L.append(f"define_scene {scene} -liberty {{{names}}}")
    if spef:
        # one read per scene: `define_scene -spef` fails in OpenSTA 3.1.0 (Error 1558 on an
        # existing file) and a plain read_spef gave the ss scene a different wire cap
        for scene in SCENES:
            L.append(f"read_spef -corner {scene} {{{os.path.abspath(spef)}}}")
        L.append("report_parasitic_annotation")
    for scene in SCENES:
        L.append(f'puts "SCENE_CHECKS {scene}"')
        L.append(f"report_checks -scenes {scene} -path_delay max -fields {{slew cap}} -digits 3")
        L.append(f'puts "END_CHECKS"')
    for scene in SCENES:
        for p in pins:
            L.append(f'puts "ARRIVAL {scene} {p}"')
            if "/" in p:
                L.append(f"report_arrival -scene {scene} -digits 4 [get_pins {{{p}}}]")
            else:
                L.append(f"report_arrival -scene {scene} -digits 4 [get_ports {{{p}}}]")
    L.append('puts "STA_DONE"')
    return "\n".join(L) + "\n"


_ARR = re.compile(r"^\(\S+ \S\) r (-?[\d.]+):(-?[\d.]+) f (-?[\d.]+):(-?[\d.]+)\s*$")


def run_sta(netlist, top, pins, workdir, spef=None, period=PERIOD_NS, timeout=300, libs=None):
    """OpenSTA on netlist with both corner Liberty files as scenes.

    Returns dict(arrivals={scene: {pin: max arrival ns}}, slack={scene: ns},
    paths={scene: report text}). A pin with no arrival is absent."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    tcl = os.path.join(workdir, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(sta_script(netlist, top, pins, spef, period, libs))
    try:
        log = tools.run(["sta", "-no_init", "-no_splash", "-exit", tcl], cwd=workdir,
                        timeout=timeout, name="sta")
    except tools.SignoffError as e:
        raise DualRailError(f"OpenSTA failed: {e} (see {workdir})") from None
    if "STA_DONE" not in log:
        raise DualRailError(f"OpenSTA stopped early (see {workdir}/sta.stdout)")
    bad = [l for l in log.splitlines() if re.match(r"^(Error|Warning)\b", l)]
    if bad:
        raise DualRailError(f"OpenSTA: {bad[0]} (see {workdir}/sta.stdout)")
    if spef:
        m = re.search(r"^Found (\d+) unannotated drivers", log, re.M)
        m2 = re.search(r"^Found (\d+) partially unannotated drivers", log, re.M)
        if not m or not m2:
            raise DualRailError(f"OpenSTA gave no parasitic annotation report (see {workdir}/sta.stdout)")
        if int(m.group(1)) or int(m2.group(1)):
            raise DualRailError(f"{spef}: {m.group(1)} drivers unannotated, {m2.group(1)} partially "
                                f"(the SPEF does not match the netlist; see {workdir}/sta.stdout)")
    arrivals = {s: {} for s in SCENES}
    slack, paths = {}, {}
    lines = log.splitlines()
    i = 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("SCENE_CHECKS "):
            s = l.split()[1]
            j = lines.index("END_CHECKS", i)
            paths[s] = "\n".join(lines[i + 1:j])
            m = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", paths[s], re.M)
            if not m:
                raise DualRailError(f"OpenSTA reported no constrained path in scene {s} "
                                    f"(see {workdir}/sta.stdout)")
            slack[s] = float(m[0][0])
            i = j + 1
            continue
        if l.startswith("ARRIVAL "):
            _, s, p = l.split(" ", 2)
            if i + 1 < len(lines):
                m = _ARR.match(lines[i + 1].strip())
                if m:
                    arrivals[s][p] = max(float(m.group(2)), float(m.group(4)))
                    i += 2
                    continue
        i += 1
    return dict(arrivals=arrivals, slack=slack, paths=paths, log=os.path.join(workdir, "sta.stdout"))


# ---------------------------------------------------------------- check
def check(netlist, top, workdir, spef=None, period=PERIOD_NS):
    nl = read_verilog(netlist, top)
    pairs, errors = structure(nl)
    drv = drivers(nl)
    pins = sorted({drv[n][0] for pr in pairs for n in pr if len(drv.get(n, [])) == 1})
    sta = run_sta(netlist, nl["top"], pins, workdir, spef, period, libs=scene_libs(nl))
    rows = []
    for (na, nb), where in sorted(pairs.items()):
        row = dict(true=na, comp=nb, used_by=where, arrival={})
        tv = (tie_value(nl, na), tie_value(nl, nb))
        if tv[0] is not None or tv[1] is not None:
            if None in tv:
                errors.append(f"pair {na}/{nb}: one rail is a tie constant, the other a signal")
            elif tv[0] == tv[1]:
                errors.append(f"pair {na}/{nb}: both rails tied to {tv[0]} (not complementary)")
            else:
                row["constant"] = int(tv[0])
            rows.append(row)
            continue
        for s in SCENES:
            arr = {}
            for n in (na, nb):
                d = drv.get(n, [])
                if len(d) == 1 and d[0] in sta["arrivals"][s]:
                    arr[n] = sta["arrivals"][s][d[0]]
            missing = [n for n in (na, nb) if n not in arr]
            if missing:
                errors.append(f"pair {na}/{nb} ({where[0]}), scene {s}: rail(s) {', '.join(missing)} "
                              f"not timed by OpenSTA")
                continue
            late = max(arr, key=lambda n: arr[n])
            row["arrival"][s] = dict(pair=arr[late], rails=arr, later_rail=late)
        rows.append(row)
    return dict(ok=not errors, errors=errors, pairs=rows, slack=sta["slack"],
                paths=sta["paths"], sta_log=sta["log"])


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nesttile.pnr.dualrail")
    ap.add_argument("netlist")
    ap.add_argument("top")
    ap.add_argument("--spef")
    ap.add_argument("--period", type=float, default=PERIOD_NS)
    ap.add_argument("--workdir", default=os.path.join(library.ROOT, "build", "block", "dualrail"))
    a = ap.parse_args(argv)
    try:
        r = check(a.netlist, a.top, a.workdir, a.spef, a.period)
    except (NetlistError, DualRailError, tools.SignoffError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for row in r["pairs"]:
        if "constant" in row:
            print(f"{row['true']}/{row['comp']}: constant {row['constant']}")
            continue
        arr = "  ".join(f"{s} {v['pair']:.3f} ns ({v['later_rail']})" for s, v in row["arrival"].items())
        print(f"{row['true']}/{row['comp']}: {arr}")
    for s, v in r["slack"].items():
        print(f"worst slack {s}: {v:.3f} ns")
    for e in r["errors"]:
        print(f"ERROR: {e}")
    print(f"dual-rail check: {'pass' if r['ok'] else 'FAIL'} ({len(r['pairs'])} pairs, {len(r['errors'])} errors)")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
