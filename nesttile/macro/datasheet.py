"""Datasheet of an adder macro variant, generated from its committed views only
(macro/adder8: LEF, Liberty per corner) so that CI can regenerate and compare it.

    python -m nesttile.macro.datasheet OUT.md --variant f    write
    python -m nesttile.macro.datasheet --check [--variant f] regenerate and compare with macro/adder8/
                                                             (every variant unless one is named)
"""
import argparse
import os
import re
import sys

from nesttile import library
from nesttile.views import lef as leflib
from . import char, sim
from .exhaustive import PERIOD
from . import variant

LEF = None            # a LEF path to read instead of the variant's (tests)
REF = (1, 1)          # table point: middle slew, middle load (indices into char.SLEWS / char.LOADS)


class DatasheetError(RuntimeError):
    pass


def _read(p):
    if not os.path.isfile(p):
        raise DatasheetError(f"{p}: missing (run `make adder` / `make adder-liberty`)")
    return open(p).read()


def _worst(tabs, outs, related, kinds=("cell_rise", "cell_fall")):
    si, lj = REF
    v = [tabs[(o, related, k)][si][lj] for o in outs for k in kinds if (o, related, k) in tabs]
    if not v:
        raise DatasheetError(f"no arc from {related} to {outs}")
    return max(v)


def doc_path(v):
    return os.path.join(variant.MACRO_DIR, f"{v.macro}.md")          # beside the other views


def text(v=None):
    v = variant.use(v) if v else variant.current()
    MACRO = v.macro
    lef_path = LEF or os.path.join(variant.MACRO_DIR, f"{MACRO}.lef")
    macros = leflib.parse_lef(_read(lef_path))
    if MACRO not in macros:
        raise DatasheetError(f"{lef_path}: no MACRO {MACRO}")
    w, h = (x / 1000 for x in macros[MACRO]["size"])
    corners = [c for c in PERIOD if c in v.lib_corners]
    libs = {c: _read(os.path.join(char.LIBDIR, char.lib_file(c))) for c in corners}
    tabs = {c: char.committed_tables(t) for c, t in libs.items()}
    caps = {c: {p: float(v) for p, v in re.findall(r'pin \("([^"]+)"\) \{\s*direction : "input";\s*'
                                                     r'capacitance : ([0-9.]+);', t)} for c, t in libs.items()}
    leak = {c: float(re.search(r"cell_leakage_power : ([0-9.]+);", t).group(1)) for c, t in libs.items()}
    nsig = len(sim.INS) + len(sim.OUTS)
    si, lj = REF
    others = ", ".join(f"{o.macro} ({o.what})" for o in variant.all_variants() if o is not v)
    alt = (f"; pin compatible with {others}: a user picks area or speed as one picks a drive strength"
           if others else "")
    L = [f"# {MACRO}",
         "",
         f"8-bit dual-rail ripple-carry adder, the **{v.what}** variant ({v.note}){alt}.",
         "",
         "A hard macro (LEF CLASS BLOCK) assembled by abutment from "
         "nt_dcv leaves: per bit " + " | ".join(f"{n} ({variant.ROLE.get(k, k)})" for k, n in v.order) + ", "
         "operand and sum rails on met3, carry rails on met2.",
         "",
         "Function: `{CO, S} = A + B + CI`; `S_N = ~S`, `CO_N = ~CO` (every input and output is a "
         "complementary pair: A[i]/A_N[i], B[i]/B_N[i], CI/CI_N, S[i]/S_N[i], CO/CO_N).",
         "",
         f"Size: {w:.3f} x {h:.3f} um = {w * h:.3f} um2 (one {h:.2f} um row), {nsig} signal pins "
         f"({nsig / (w * h):.3f} pins/um2); power VPWR / VGND on the met1 rails.",
         "",
         f"Views: macro/adder8/{MACRO}.lef, .v (structural, leaf models), .cdl (hand-written), "
         f".lib per corner (ngspice on the Magic R+C extraction).",
         "",
         f"| figure (input slew {char.SLEWS[si]} ns, load {char.LOADS[lj] * 1000:g} fF per rail) | "
         + " | ".join(corners) + " |",
         "|---|" + "---|" * len(corners)]

    def row(name, f, fmt="{:.3f}"):
        L.append(f"| {name} | " + " | ".join(fmt.format(f(c)) for c in corners) + " |")
    row("CI -> CO / CO_N, worst ns (full ripple)", lambda c: _worst(tabs[c], ["CO", "CO_N"], "CI CI_N"))
    row("CI -> S[7] / S_N[7], worst ns", lambda c: _worst(tabs[c], ["S[7]", "S_N[7]"], "CI CI_N"))
    row("A[0] -> CO / CO_N, worst ns", lambda c: _worst(tabs[c], ["CO", "CO_N"], "A[0] A_N[0]"))
    row("A[7] -> S[7] / S_N[7], worst ns", lambda c: _worst(tabs[c], ["S[7]", "S_N[7]"], "A[7] A_N[7]"))
    row("input capacitance per rail, max fF", lambda c: max(caps[c].values()) * 1000, "{:.2f}")
    row("leakage nW", lambda c: leak[c], "{:.3f}")
    missing = [c for c in PERIOD if c not in corners]
    if missing:
        L += ["", f"**Not yet characterised: {', '.join(missing)}** (FIGURES.md); no Liberty file for "
                  f"{'this corner' if len(missing) == 1 else 'these corners'} yet."]
    L += ["",
          "Proofs and comparisons: reports/adder_exhaustive.md (all 65,536 operand pairs on the extracted "
          "netlist at tt and ss), reports/adder_vs_fa1.md (beside an 8-bit ripple of sky130_fd_sc_hd__fa_1), "
          "reports/density.md (the bit tile beside fa_1).",
          ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.macro.datasheet")
    ap.add_argument("out", nargs="?")
    ap.add_argument("--check", action="store_true")
    variant.add_argument(ap)
    a = ap.parse_args(argv)
    try:
        vs = [variant.get(a.variant)] if a.variant else (variant.all_variants() if a.check else [variant.current()])
        if a.check:
            bad = 0
            for v in vs:
                t, doc = text(v), doc_path(v)
                old = open(doc).read() if os.path.isfile(doc) else ""
                if old != t:
                    print(f"{doc} differs from the regenerated datasheet (run `python -m nesttile.macro.datasheet "
                          f"{os.path.relpath(doc, library.ROOT)} --variant {v.key}`)", file=sys.stderr)
                    bad += 1
                else:
                    print(f"{v.macro} datasheet: committed equals regenerated")
            return 1 if bad else 0
        if not a.out:
            print(__doc__, file=sys.stderr)
            return 2
        t = text(vs[0])
    except (DatasheetError, variant.UnknownVariant) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(t)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
