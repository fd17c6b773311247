"""The library summary table and one datasheet per cell, beside the nearest
sky130_fd_sc_hd cell. Our figures come from our generated layouts (width,
pins) and our Liberty files (lib/); the kit's from its LEF and Liberty read at
run time from $PDK_ROOT. Delays are interpolated in the NLDM tables at the
reference point the kit cross-check uses (0.1 ns input slew, 5 fF load).

    python -m nesttile.reports.libtable reports/library.md docs/datasheets
"""
import os
import sys

from nesttile import library
from nesttile.signoff.tools import kit_file
from nesttile.views.liberty import lib_name, parse_liberty

SLEW, LOAD = 0.1, 0.005            # ns, pF
H = 2.38
KIT = "sky130_fd_sc_hd__"
KIT_LIB = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
NEAREST = {
    "tapvpwrvgnd": "tapvpwrvgnd_1", "fill": "fill_{d}", "decap": "decap_{d}", "tiehi": "conb_1",
    "tielo": "conb_1", "inv": "inv_{d}", "buf": "buf_{d}", "s2d": "buf_1", "d2s": "buf_1",
    "xor2": "xor2_{d}", "xor3": "xor3_{d}", "maj3": "maj3_{d}", "and2": "and2_{d}", "ao21": "a21o_{d}",
    "mux2": "mux2_{d}",
    # unbuffered DCVSL variants (u): the same function at the same drive
    "xor2u": "xor2_{d}", "xor3u": "xor3_{d}", "maj3u": "maj3_{d}", "and2u": "and2_{d}",
    "ao21u": "a21o_{d}", "mux2u": "mux2_{d}",
}


def nearest(name):
    c = library.cell(name)
    return KIT + NEAREST[c["function"]].format(d=c["drive"])


def _floats(s):
    return [float(x) for x in s.replace('"', "").split(",")]


def _templates(lib):
    t = {}
    for g in lib.groups:
        if g.name in ("lu_table_template", "power_lut_template"):
            t[g.args[0]] = {k: _floats(v[0][0]) for k, v in g.complex.items() if k.startswith("index_")}
    return t


def _interp(tab, tmpl, var):
    """Bilinear interpolation (clamped) of a table at (slew, load)."""
    idx = {k: _floats(v[0][0]) for k, v in tab.complex.items() if k.startswith("index_")}
    base = tmpl.get(tab.args[0] if tab.args else "", {})
    i1 = idx.get("index_1", base.get("index_1"))
    i2 = idx.get("index_2", base.get("index_2"))
    vals = [[float(x) for x in row.split(",")] for row in tab.complex["values"][0]]
    x, y = var
    if len(vals) == 1 and i2 is None:      # scalar or 1-D
        return vals[0][0]

    def seg(ax, v):
        if len(ax) == 1:
            return 0, 0, 0.0
        k = 0
        while k < len(ax) - 2 and v > ax[k + 1]:
            k += 1
        t = (v - ax[k]) / (ax[k + 1] - ax[k])
        return k, k + 1, min(max(t, 0.0), 1.0)
    a0, a1, ta = seg(i1, x)
    b0, b1, tb = seg(i2, y)
    v00, v01, v10, v11 = vals[a0][b0], vals[a0][b1], vals[a1][b0], vals[a1][b1]
    return (v00 * (1 - ta) * (1 - tb) + v01 * (1 - ta) * tb + v10 * ta * (1 - tb) + v11 * ta * tb)


def cell_figures(lib, tmpl, cname):
    cells = lib.find("cell", cname)
    if not cells:
        return None
    cg = cells[0]
    worst, energy, rf = None, [], {"cell_rise": None, "cell_fall": None}
    for p in cg.groups:
        if p.name != "pin":
            continue
        for t in p.groups:
            if t.name == "timing":
                for tn in ("cell_rise", "cell_fall"):
                    for tab in t.find(tn):
                        v = _interp(tab, tmpl, (SLEW, LOAD))
                        worst = v if worst is None else max(worst, v)
                        rf[tn] = v if rf[tn] is None else max(rf[tn], v)
            if t.name == "internal_power":
                for tn in ("rise_power", "fall_power"):
                    for tab in t.find(tn):
                        energy.append(_interp(tab, tmpl, (SLEW, LOAD)))
    leak = cg.attrs.get("cell_leakage_power")
    res = cg.attrs.get("resolve_time")
    return dict(delay=worst, rise=rf["cell_rise"], fall=rf["cell_fall"], resolve=float(res) if res else None,
                energy=max(energy) if energy else None, leakage=float(leak) if leak else None)


def kit_lef_sizes():
    sizes, cur = {}, None
    for line in open(kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")):
        s = line.split()
        if s[:1] == ["MACRO"]:
            cur = s[1]
            sizes[cur] = dict(pins=0)
        elif cur and s[:1] == ["SIZE"]:
            sizes[cur]["w"], sizes[cur]["h"] = float(s[1]), float(s[3])
        elif cur and s[:1] == ["PIN"] and s[1] not in library.POWER_PINS:
            sizes[cur]["pins"] += 1
    return sizes


def _f(v, scale=1.0, nd=3):
    return "-" if v is None else f"{v * scale:.{nd}f}"


def collect():
    from nesttile.build import build
    libs, tmpls = {}, {}
    for corner in ("tt", "ss"):
        ours = parse_liberty(open(os.path.join(library.ROOT, "lib", f"{lib_name(corner)}.lib")).read())
        kit = parse_liberty(open(kit_file("libs.ref", "sky130_fd_sc_hd", "lib", KIT_LIB[corner])).read())
        libs[corner] = (ours, kit)
        tmpls[corner] = (_templates(ours), _templates(kit))
    ksz = kit_lef_sizes()
    rows = []
    for n in library.names():
        c = library.cell(n)
        cell = build(n)
        w = cell.W / 1000
        pins = len(c["inputs"]) + len(c["outputs"])
        k = nearest(n)
        r = dict(cell=n, function=c["function"], w=w, area=w * H, pins=pins, density=pins / (w * H),
                 kit=k, kit_w=ksz.get(k, {}).get("w"), kit_pins=ksz.get(k, {}).get("pins"), c=c)
        r["kit_area"] = r["kit_w"] * ksz[k]["h"] if r["kit_w"] else None
        for corner in ("tt", "ss"):
            (ours, kit), (to, tk) = libs[corner], tmpls[corner]
            r[corner] = cell_figures(ours, to, n)
            r["kit_" + corner] = cell_figures(kit, tk, k)
        rows.append(r)
    return rows


def table(rows):
    L = ["# nt_dcv library summary (generated by `python -m nesttile.reports.libtable`)", "",
         f"Delays: worst cell_rise/cell_fall over all arcs, interpolated at {SLEW} ns input slew and "
         f"{LOAD * 1000:g} fF load (tt: 1.80 V 25 C, ss: 1.60 V 100 C). Resolve time: from the input "
         "pair's crossing until both output rails have crossed 50 % (worst arc, Liberty attribute "
         "`resolve_time`, at 0.15 ns / 5 fF). Energy: largest internal energy per output transition "
         "(pJ) at the reference point. Leakage: mean over states (nW). Pin density = signal pins / "
         "area (reference paper, Table III). Kit figures from sky130_fd_sc_hd read at run time. "
         "Ratio tt / ss: our worst delay over the nearest kit cell's (same function, same drive) at the "
         "same reference point and corner (issue-14 target: <= 1.5 at tt for every DCVSL logic cell).", "",
         "| cell | W um | area um2 | signal pins | pins/um2 | delay tt ns | delay ss ns | resolve tt ns | "
         "resolve ss ns | energy tt pJ | leakage tt nW | nearest kit cell | kit area um2 | kit pins/um2 | "
         "kit delay tt ns | ratio tt | ratio ss |", "|" + "---|" * 17]
    for r in rows:
        tt, ss, ktt, kss = r["tt"] or {}, r["ss"] or {}, r["kit_tt"] or {}, r["kit_ss"] or {}
        kd = (r["kit_pins"] / r["kit_area"]) if r["kit_area"] else None
        L.append(f"| {r['cell']} | {r['w']:.2f} | {r['area']:.3f} | {r['pins']} | {r['density']:.3f} | "
                 f"{_f(tt.get('delay'))} | {_f(ss.get('delay'))} | {_f(tt.get('resolve'))} | "
                 f"{_f(ss.get('resolve'))} | {_f(tt.get('energy'), 1, 5)} | {_f(tt.get('leakage'), 1, 4)} | "
                 f"{r['kit'].replace(KIT, '')} | {_f(r['kit_area'])} | {_f(kd)} | {_f(ktt.get('delay'))} | "
                 f"{_f(ratio(tt, ktt), 1, 2)} | {_f(ratio(ss, kss), 1, 2)} |")
    L += ["", "## Sizing of the DCVSL cells: rise/fall balance", "",
          "Every DCVSL cell uses nfet_01v8 W = 0.42 um (the template's ndiff band maximum) in its "
          "pull-down stacks and pfet_01v8_hvt W = 0.42 um loads, L = 0.15 um unless the table below gives a "
          "longer gate or a series stack ('2 x 0.15': two gates in series on one pdiff, no contact between) "
          "(the rule table's `pload` and `pstack` entries, issue 5: a weaker load lets the stack win under "
          "mismatch; every load length is one whose kit model passes the BSIM4 checks at tt and ss). "
          "The loads are as narrow as "
          "the kit allows (below W = 0.42 um Magic extracts a different device, special_pfet_01v8_hvt): "
          "a ratioed gate must let the pull-down stack (2 deep, 3 in xor3/maj3) overpower the cross-coupled "
          "load at ss and under mismatch (see reports/mc_1000.md). The price is the rising rail, which "
          "waits for the opposite rail to fall and then for the weak hvt load: rise/fall below, both at "
          f"{SLEW} ns / {LOAD * 1000:g} fF, tt. A wider load would speed the rise but slow every fall "
          "and shrink the mismatch margin (notes: a 2x load made the opposite rail 45 % slower and doubled "
          "its spread), so the balance is chosen for robust resolution, not for equal edges.", "",
          "| cell | load L um (Y / Y_N) | worst rise ns | worst fall ns | rise/fall |", "|---|---|---|---|---|"]
    for r in rows:
        if any(a in r["c"]["inputs"] for a, _ in r["c"]["pairs"]) and len(r["c"]["outputs"]) == 2 and r["tt"]:
            t = r["tt"]
            L.append(f"| {r['cell']} | {_load_l(r['cell'])} | {_f(t['rise'])} | {_f(t['fall'])} | "
                     f"{t['rise'] / t['fall']:.2f} |")
    return "\n".join(L) + "\n"


def ratio(ours, kit):
    """Our worst delay over the kit cell's at the reference point, or None."""
    if ours.get("delay") is None or not kit or not kit.get("delay"):
        return None
    return ours["delay"] / kit["delay"]


def _load_l(cell):
    """Cross-coupled load gate lengths of a DCVSL cell from the rule table, 'Y / Y_N' in um;
    a series-stacked load (rules pstack) as '<n> x <L>'."""
    from nesttile.rules import R, RuleError, TABLE, pload, pstack
    short = cell.replace(f"{library.LIB}__", "")
    out = []
    # a buffered cell's loads sit on its internal rails q (= Y) / q_n (= Y_N)
    nets = ("q", "q_n") if ("pload", f"{short}.q") in TABLE else ("Y", "Y_N")
    for net in nets:
        try:
            v = pload(short, net)
        except RuleError:
            v = R("poly", "width")
        n = pstack(short, net)
        out.append(f"{n} x {v / 1000:.2f}" if n > 1 else f"{v / 1000:.2f}")
    return " / ".join(out)


def datasheet(r, picdir):
    c = r["c"]
    tt, ss, ktt, kss = (r[k] or {} for k in ("tt", "ss", "kit_tt", "kit_ss"))
    pic = os.path.join(picdir, f"{r['cell']}.png")
    L = [f"# {r['cell']}", "",
         f"Function: " + ("; ".join(f"`{o} = {c['functions'][o]}`" for o in c["outputs"]) or "no logic")
         + f" (class {c['cls']}).", "",
         f"Pins: inputs {', '.join(c['inputs']) or '-'}; outputs {', '.join(c['outputs']) or '-'}; "
         f"power VPWR, VGND, VPB, VNB."
         + (f" Complementary pairs: {', '.join(a + '/' + b for a, b in c['pairs'])}." if c["pairs"] else ""), "",
         f"Size: {r['w']:.2f} x {H:.2f} um = {r['area']:.3f} um2 ({int(round(r['w'] / 0.46))} sites), "
         f"{r['pins']} signal pins, {r['density']:.3f} pins/um2.", "",
         f"Layout picture: `{os.path.relpath(pic, library.ROOT)}` (generated by the build, not committed).", "",
         "| figure | ours tt | ours ss | " + r["kit"].replace(KIT, "") + " tt | " + r["kit"].replace(KIT, "") + " ss |",
         "|---|---|---|---|---|",
         f"| area um2 | {r['area']:.3f} | | {_f(r['kit_area'])} | |",
         f"| worst delay ns @0.1 ns, 5 fF | {_f(tt.get('delay'))} | {_f(ss.get('delay'))} | {_f(ktt.get('delay'))} | {_f(kss.get('delay'))} |",
         f"| resolve time ns | {_f(tt.get('resolve'))} | {_f(ss.get('resolve'))} | - | - |",
         f"| internal energy pJ / transition | {_f(tt.get('energy'), 1, 5)} | {_f(ss.get('energy'), 1, 5)} | {_f(ktt.get('energy'), 1, 5)} | {_f(kss.get('energy'), 1, 5)} |",
         f"| leakage nW | {_f(tt.get('leakage'), 1, 4)} | {_f(ss.get('leakage'), 1, 4)} | {_f(ktt.get('leakage'), 1, 4)} | {_f(kss.get('leakage'), 1, 4)} |",
         ""]
    if c["pairs"] and c["outputs"] and len(c["outputs"]) == 2:
        L.append("Dual rail: both output rails are characterised arcs; every input pair is driven "
                 "complementarily during characterisation; the kit cell gives one polarity only.")
        from nesttile.rules import TABLE
        short = r["cell"].replace(f"{library.LIB}__", "")
        if ("pload", f"{short}.q") in TABLE:
            L += ["", "Output stage: each pin is driven by a static inverter (nfet_01v8 + pfet_01v8_hvt) "
                  "from the opposite internal cross-coupled rail (Y = ~q_n, Y_N = ~q), so no external "
                  "load hangs on the ratioed nodes."]
        elif c["function"].endswith("u"):
            L += ["", "Unbuffered (u): the ratioed cross-coupled rails are the output pins (denser; "
                  f"slower under load). Buffered variant: {library.LIB}__{c['function'][:-1]}_{c['drive']}."]
    return "\n".join(L) + "\n"


def pictures(picdir):
    """Layout pictures (PNG) of every cell, drawn with klayout.lay at build time."""
    import klayout.lay as lay
    from nesttile.build import build_gds
    os.makedirs(picdir, exist_ok=True)
    gdsdir = os.path.join(library.ROOT, "build", "gds")
    for n in library.names():
        p, _ = build_gds(n, gdsdir)
        lv = lay.LayoutView()
        lv.load_layout(p)
        lyp = kit_file("libs.tech", "klayout", "tech", "sky130A.lyp")
        lv.load_layer_props(lyp)
        lv.max_hier()
        lv.set_config("background-color", "#ffffff")
        lv.zoom_fit()
        lv.save_image(os.path.join(picdir, f"{n}.png"), 900, 450)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    rows = collect()
    with open(argv[0], "w") as f:
        f.write(table(rows))
    os.makedirs(argv[1], exist_ok=True)
    picdir = os.path.join(library.ROOT, "build", "datasheets")
    for r in rows:
        with open(os.path.join(argv[1], f"{r['cell']}.md"), "w") as f:
            f.write(datasheet(r, picdir))
    try:
        pictures(picdir)
    except Exception as e:          # a headless klayout without the lay module
        print(f"warning: layout pictures not drawn ({e})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
