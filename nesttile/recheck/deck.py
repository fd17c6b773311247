"""The re-check's own ngspice deck writer (independent of nesttile.char).

    write(cell, netlist, corner, copies, half, path) -> [saved vector names]

One circuit per cell and corner: the kit's full model library section
(`.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice <section>`, not
the characteriser's trimmed include), one shared supply, and one copy of the
R+C netlist per (input group, side state, table point).  In every copy the
true rail of the switching pair rises at T_EDGE and falls at T_EDGE + half,
with a linear ramp of slew / 0.6 (so 20-80 % equals the Liberty index); the
complement rail ramps the other way at the same instants; side inputs are
tied to the supply or ground; every output rail carries the table load.  The
waveforms are written with `wrdata` at the simulator's own time points (the
largest step 2-10 ps: 1/15 of the fastest output transition the Liberty
states at the simulated points) and measured in Python (nesttile.recheck.bench).
"""
import os
import re

T_EDGE = 0.2          # ns, first edge
TMAX = 0.01           # ns, largest time step (crossings are interpolated on the simulator's own points) ...
TMIN_MAX = 0.002      # ns ... down to this for fast outputs (bench: 1/15 of the fastest transition expected):
                      # at 10 ps a 28 ps inv_4 transition measured 1.4 ps (5 %) slow, at 2 ps within 0.3 %
RAMP = 0.6            # 20-80 % of a linear ramp


class DeckError(RuntimeError):
    """The netlist cannot be used (no subckt, unknown ports)."""


def kit_lib():
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise DeckError("PDK_ROOT is not set: the re-check reads the kit's sky130.lib.spice")
    p = os.path.join(root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(p):
        raise DeckError(f"kit model library not found: {p}")
    return p


def subckt_ports(netlist, name):
    """Port list of `.subckt name ...` in the netlist (continuation lines joined)."""
    if not os.path.isfile(netlist):
        raise DeckError(f"netlist not found: {netlist}")
    text = re.sub(r"\n\+", " ", open(netlist).read())
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        if m.group(1) == name:
            return [p for p in m.group(2).split() if "=" not in p]
    raise DeckError(f"{netlist}: no .subckt {name}")


def node(tag, pin):
    return f"c{tag}_{pin.lower()}"


def write(cell, netlist, corner, copies, half, path, tmax=TMAX):
    """cell: dict(name, inputs, outputs); corner: dict(section, vdd, temp);
    copies: [dict(tag, rail, comp (or None), side {pin: 0/1}, slew ns, load pF)].
    Writes the deck to `path`; returns the vector names in wrdata order."""
    name, vdd = cell["name"], corner["vdd"]
    ports = subckt_ports(netlist, name)
    known = set(cell["inputs"]) | set(cell["outputs"]) | {"VPWR", "VPB", "VGND", "VNB"}
    unknown = [p for p in ports if p not in known]
    if unknown:
        raise DeckError(f"{netlist}: ports {unknown} of {name} are not pins of the cell")
    L = [f"* nest-tile independent arc re-check: {name}, {corner['name']}",
         f'.lib "{kit_lib()}" {corner["section"]}',
         f'.include "{os.path.abspath(netlist)}"',
         f".temp {corner['temp']:g}",
         ".option method=gear reltol=1e-3",
         f"Vdd vdd 0 {vdd:g}"]
    vecs = []
    t2 = T_EDGE + half
    for c in copies:
        ramp = c["slew"] / RAMP
        up = [(0, 0), (T_EDGE, 0), (T_EDGE + ramp, vdd), (t2, vdd), (t2 + ramp, 0)]
        pts = lambda w: " ".join(f"{t:.6g}n {v:.6g}" for t, v in w)
        L.append(f"Vr{c['tag']} {node(c['tag'], c['rail'])} 0 PWL({pts(up)})")
        if c["comp"]:
            L.append(f"Vc{c['tag']} {node(c['tag'], c['comp'])} 0 PWL({pts([(t, vdd - v) for t, v in up])})")
        conn = []
        for p in ports:
            if p in ("VPWR", "VPB"):
                conn.append("vdd")
            elif p in ("VGND", "VNB"):
                conn.append("0")
            elif p in (c["rail"], c["comp"]) or p in cell["outputs"]:
                conn.append(node(c["tag"], p))
            elif p in c["side"]:
                conn.append("vdd" if c["side"][p] else "0")
            else:
                raise DeckError(f"{name}: input {p} has no value in copy {c['tag']}")
        L.append(f"X{c['tag']} {' '.join(conn)} {name}")
        for o in cell["outputs"]:
            L.append(f"Cl{c['tag']}_{o.lower()} {node(c['tag'], o)} 0 {c['load'] * 1e3:.6g}f")
        vecs.append(node(c["tag"], c["rail"]))
        vecs += [node(c["tag"], o) for o in cell["outputs"]]
    tstop = T_EDGE + 2 * half
    out = os.path.splitext(os.path.basename(path))[0] + ".txt"
    L += [".control", "set wr_singlescale", "set wr_vecnames",
          f"tran {tmax:g}n {tstop:.6g}n 0 {tmax:g}n",
          f"wrdata {out} " + " ".join(f"v({v})" for v in vecs),
          "quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return vecs
