"""reports/cml.md: the CML xor2 beside the DCVSL xor2 and sky130_fd_sc_hd__xor2_1 (phase 2).

    python -m nesttile.reports.cmlcompare OUT.md

One ngspice process (tt and ss one after the other): each xor computes Y = A ^ 0 with B held
at 0, A toggling at 100 MHz and at 1 GHz (edge every 5 ns / 0.5 ns) and a third copy held
static.  Every copy has its own supply; every output drives one input of its own kind (a
second copy of the same cell) plus WIRE pF on each rail.  Ours are the Magic R+C netlists
(build/pex), the kit cell is its schematic netlist (no wiring parasitics: it favours the kit).
  * CML: A/A_N come from a CML buffer (R+C) fed by full-swing ramps, BIAS from the bias cell;
    B, B_N sit at the CML levels (VDD - the buffer's stated swing, VDD);
  * DCVSL: A/A_N full-swing complementary ramps (EDGE ns), B = 0, B_N = VDD;
  * kit: A full-swing ramp, B = 0.
Delay: the DUT's input crossing -> output crossing (CML: the pair crossings; full swing: 50 %),
mean of rise and fall, at 100 MHz.  Static power: VDD x the static copy's supply current.
Dynamic power: the toggling copy's average supply power less the static power.  Swing: the
smallest output excursion (pair difference, or rail span) over the 1 GHz window.
"""
import os
import re
import sys

from nesttile import library
from nesttile.char import char as _char
from nesttile.sim import cml as _cml
from nesttile.signoff.tools import kit_file

CORNERS = ("tt", "ss")
WIRE = 0.005          # pF per output rail
EDGE = 0.05           # ns, full-swing input ramps
TSTOP = 42.0          # ns
WIN = (11.0, 41.0)    # ns, power window: 3 periods at 100 MHz, 30 at 1 GHz
RATES = (("100M", 5.0), ("1G", 0.5))     # label, half period ns
CML, DCV, KIT = "nt_dcv__cmlxor2_1", "nt_dcv__xor2_1", "sky130_fd_sc_hd__xor2_1"


class _Deck:
    def __init__(self, t):
        self._t = t

    def text(self):
        return self._t


def _pulse(vdd, half, inv=False):
    a, b = (vdd, 0) if inv else (0, vdd)
    return f"PULSE({a:g} {b:g} 1n {EDGE:g}n {EDGE:g}n {half - EDGE:g}n {2 * half:g}n)"


def deck(corner, meas):
    vdd, temp, inc = _cml.corner_params(corner)
    sd = _cml.STATED[_cml.DRIVER]["swing"][corner]
    nets = {n: _cml.pex_netlist(n) for n in (_cml.BIAS_CELL, _cml.DRIVER, CML, DCV)}
    subs = {n: _cml.ports(p, n) for n, p in nets.items()}
    kit = kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    L = [f"* CML xor2 vs DCVSL xor2 vs {KIT}, {corner}", f'.include "{inc}"', f'.include "{kit}"']
    L += [f'.include "{p}"' for p in sorted(set(nets.values()))]
    L += [f".temp {temp:g}", ".option num_threads=1 method=gear reltol=1e-3",
          f"Vdrv vdrv 0 {vdd:g}", f"Vhi vhi 0 {vdd:g}", f"Vclo vclo 0 {vdd - sd:g}"]
    pw = dict(VPB="vdrv", VGND="0", VNB="0")

    def inst(tag, n, **conn):
        s, p = subs[n]
        return _cml._inst(tag, s, p, dict(pw, **conn), n)
    L.append(inst("bias", _cml.BIAS_CELL, VPWR="vdrv", BIAS="bias"))
    m = []
    k = 0
    for label, half in RATES + (("static", None),):
        k += 1
        t = label.lower()
        # sources
        if half:
            L += [f"Va_{t} a_{t} 0 {_pulse(vdd, half)}", f"Van_{t} an_{t} 0 {_pulse(vdd, half, True)}"]
        else:
            L += [f"Va_{t} a_{t} 0 0", f"Van_{t} an_{t} 0 {vdd:g}"]
        # --- CML: driver buffer -> DUT -> fan-out xor
        L.append(inst(f"drv_{t}", _cml.DRIVER, VPWR="vdrv", A=f"a_{t}", A_N=f"an_{t}", Y=f"ca_{t}", Y_N=f"can_{t}",
                      BIAS="bias"))
        L.append(f"Vc_{t} vc_{t} 0 {vdd:g}")
        L.append(inst(f"cml_{t}", CML, VPWR=f"vc_{t}", VPB=f"vc_{t}", A=f"ca_{t}", A_N=f"can_{t}", B="vclo",
                      B_N="vhi", Y=f"cy_{t}", Y_N=f"cyn_{t}", BIAS="bias"))
        L.append(inst(f"cmlfo_{t}", CML, VPWR="vdrv", A=f"cy_{t}", A_N=f"cyn_{t}", B="vclo", B_N="vhi",
                      Y=f"cf_{t}", Y_N=f"cfn_{t}", BIAS="bias"))
        L += [f"Bci_{t} ci_{t} 0 V=v(ca_{t})-v(can_{t})", f"Bco_{t} co_{t} 0 V=v(cy_{t})-v(cyn_{t})"]
        # --- DCVSL
        L.append(f"Vd_{t} vd_{t} 0 {vdd:g}")
        L.append(inst(f"dcv_{t}", DCV, VPWR=f"vd_{t}", VPB=f"vd_{t}", A=f"a_{t}", A_N=f"an_{t}", B="0", B_N="vhi",
                      Y=f"dy_{t}", Y_N=f"dyn_{t}"))
        L.append(inst(f"dcvfo_{t}", DCV, VPWR="vdrv", A=f"dy_{t}", A_N=f"dyn_{t}", B="0", B_N="vhi",
                      Y=f"df_{t}", Y_N=f"dfn_{t}"))
        # --- kit (ports A B VGND VNB VPB VPWR X)
        L.append(f"Vk_{t} vk_{t} 0 {vdd:g}")
        L.append(f"Xkit_{t} a_{t} 0 0 0 vk_{t} vk_{t} ky_{t} {KIT}")
        L.append(f"Xkitfo_{t} ky_{t} 0 0 0 vdrv vdrv kf_{t} {KIT}")
        for node in (f"cy_{t}", f"cyn_{t}", f"dy_{t}", f"dyn_{t}", f"ky_{t}"):
            L.append(f"Cw_{node} {node} 0 {WIRE:g}p")
        w0, w1 = WIN
        for fam, sup in (("cml", f"Vc_{t}"), ("dcv", f"Vd_{t}"), ("kit", f"Vk_{t}")):
            m.append(((corner, fam, label, "i"), f"AVG i({sup}) FROM={w0:g}n TO={w1:g}n"))
        if label == "1G":
            m += [((corner, "cml", label, "swmin"), f"MIN v(co_{t}) FROM={w0:g}n TO={w1:g}n"),
                  ((corner, "cml", label, "swmax"), f"MAX v(co_{t}) FROM={w0:g}n TO={w1:g}n"),
                  ((corner, "dcv", label, "swmin"), f"MIN v(dy_{t}) FROM={w0:g}n TO={w1:g}n"),
                  ((corner, "dcv", label, "swmax"), f"MAX v(dy_{t}) FROM={w0:g}n TO={w1:g}n"),
                  ((corner, "kit", label, "swmin"), f"MIN v(ky_{t}) FROM={w0:g}n TO={w1:g}n"),
                  ((corner, "kit", label, "swmax"), f"MAX v(ky_{t}) FROM={w0:g}n TO={w1:g}n")]
        if label == "100M":
            td = f"TD={w0:g}n"
            for e in ("RISE", "FALL"):
                m += [((corner, "cml", e, "d"), f"TRIG v(ci_{t}) VAL=0 {e}=1 {td} TARG v(co_{t}) VAL=0 {e}=1 {td}"),
                      ((corner, "dcv", e, "d"), f"TRIG v(a_{t}) VAL={vdd / 2:g} {e}=1 {td} "
                                                f"TARG v(dy_{t}) VAL={vdd / 2:g} {e}=1 {td}"),
                      ((corner, "kit", e, "d"), f"TRIG v(a_{t}) VAL={vdd / 2:g} {e}=1 {td} "
                                                f"TARG v(ky_{t}) VAL={vdd / 2:g} {e}=1 {td}")]
    for key, txt in m:
        meas[key] = f"m{len(meas)}"
        L.append(f".meas tran {meas[key]} {txt}")
    L += [f".tran 0.01n {TSTOP:g}n", ".end"]
    return "\n".join(L) + "\n", vdd


def run(workdir):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    meas, decks, vdds = {}, [], {}
    for corner in CORNERS:
        t, vdds[corner] = deck(corner, meas)
        decks.append(_Deck(t))
    vals, log = _char.run_spice(decks, workdir, "cmlcompare")
    out = {}
    for key, n in meas.items():
        if n not in vals:
            raise _char.CharError(f"measurement {key} missing (log {log})")
        out[key] = vals[n]
    return out, vdds


def areas():
    from nesttile.build import build
    from nesttile.reports.libtable import kit_lef_sizes
    a = {n: build(n).W / 1000 * 2.38 for n in (CML, DCV, _cml.BIAS_CELL)}
    k = kit_lef_sizes()[KIT]
    a[KIT] = k["w"] * k["h"]
    return a


def report(vals, vdds):
    a = areas()
    L = ["# CML xor2 beside the DCVSL xor2 and sky130_fd_sc_hd__xor2_1",
         "",
         "Generated by `python -m nesttile.reports.cmlcompare` (`make cml-compare`), one ngspice process "
         "(tt, then ss) on our Magic R+C netlists and the kit's schematic netlist (no wiring parasitics, which "
         "favours the kit). Y = A ^ 0: B held at 0, A toggling at 100 MHz and 1 GHz (an edge every 5 ns / "
         "0.5 ns), and a static copy; each output drives one input of a second copy of its own cell plus "
         f"{WIRE * 1000:g} fF per rail. The CML xor2's A pair comes from a CML buffer (as in a CML chain), "
         "the others' from 50 ps full-swing ramps; delay from the cell's input crossing to its output crossing "
         "(CML: the pairs cross; full swing: 50 %), mean of rise and fall at 100 MHz. Static power: VDD x the "
         "static copy's supply current; dynamic: the toggling copy's average supply power less that. Swing: the "
         "output excursion reached at 1 GHz (CML: half the pair difference's min-to-max, i.e. the |V(Y) - V(Y_N)| "
         "reached, comparable with the stated minimum swing; full swing: one rail's span).",
         "", f"Area (um2): CML xor2 {a[CML]:.3f}, DCVSL xor2 {a[DCV]:.3f}, {KIT} {a[KIT]:.3f}; "
         f"the bias cell ({a[_cml.BIAS_CELL]:.3f} um2, one per CML row) is not included.", ""]
    names = (("cml", "CML xor2"), ("dcv", "DCVSL xor2"), ("kit", KIT.replace("sky130_fd_sc_hd__", "hd ")))
    for corner in CORNERS:
        vdd = vdds[corner]
        L += [f"## {corner} ({vdd:g} V)", "",
              "| cell | delay ns | static uW | dynamic uW @100 MHz | dynamic uW @1 GHz | total uW @1 GHz | "
              "swing V @1 GHz | area um2 |", "|---|---|---|---|---|---|---|---|"]
        for fam, label in names:
            d = (vals[(corner, fam, "RISE", "d")] + vals[(corner, fam, "FALL", "d")]) / 2 * 1e9
            ps = -vals[(corner, fam, "static", "i")] * vdd * 1e6
            p1 = -vals[(corner, fam, "100M", "i")] * vdd * 1e6
            p2 = -vals[(corner, fam, "1G", "i")] * vdd * 1e6
            sw = vals[(corner, fam, "1G", "swmax")] - vals[(corner, fam, "1G", "swmin")]
            if fam == "cml":          # the pair difference swings -S..+S: report S
                sw /= 2
            area = a[{"cml": CML, "dcv": DCV, "kit": KIT}[fam]]
            L.append(f"| {label} | {d:.3f} | {ps:.4g} | {p1 - ps:.2f} | {p2 - ps:.2f} | {p2:.2f} | {sw:.3f} | "
                     f"{area:.3f} |")
        L.append("")
    L += ["Reading: the CML xor2 draws its tail current whatever it does, so its static power is its power "
          "at any rate; the full-swing cells draw almost nothing when idle and C V^2 f when toggling. A swing "
          "well below VDD (full swing) or below the stated CML minimum at 1 GHz means the cell does not "
          "settle at that rate with this load.", ""]
    return "\n".join(L)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        vals, vdds = run(os.path.join(library.ROOT, "build", "cmlcompare"))
    except (_char.CharError, _cml.CmlCheckError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    with open(argv[0], "w") as f:
        f.write(report(vals, vdds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
