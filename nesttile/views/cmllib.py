"""The CML Liberty files lib/nt_dcv_cml_<corner>.lib (phase 2), from the CML
characterisation (nesttile.char.cml via `flow char`), written by the library's one
Liberty writer; compared with the committed files like lib/nt_dcv_*.lib.

    python -m nesttile.views.cmllib OUTDIR | --check OUTDIR | --update OUTDIR
"""
import glob
import os
import shutil
import sys

from nesttile import library
from nesttile.views.liberty import compare_files, lib_name, write_liberty
from nesttile.views.libgen import LIBDIR, TOL

CORNERS = ("tt", "ss")
HEADER = ("CML cells of {lib} (phase 2), corner {corner}: every delay is measured from the input pair's "
          "crossing (V(A) = V(A_N)) to the output pair's crossing (V(Y) = V(Y_N)), the converter's "
          "full-swing rails at 50 %; input transitions are the 20-80 % time of a CML-level input (swing "
          "{sd} V, the CML buffer's stated minimum at this corner); output transitions are the time from "
          "-0.6 to +0.6 x the cell's stated minimum swing of differential output. A CML cell draws its tail "
          "current all the time: leakage_power is VDD x that static current (tens of uW, not nW), and the "
          "internal_power tables hold only the event energy beyond it; a timer's 1/2 C V^2 net switching "
          "estimate overstates CML switching (the outputs swing less than VDD). The pins BIAS have no arcs.")


def name(corner):
    return lib_name(corner).replace(f"{library.LIB}_", f"{library.LIB}_cml_", 1)


def generate(outdir):
    from nesttile.flow import load
    from nesttile.sim.cml import STATED, DRIVER
    from nesttile.char.models import CORNERS as C
    os.makedirs(outdir, exist_ok=True)
    paths = []
    for corner in CORNERS:
        res, sds = {}, set()
        for n in library.cml_names():
            r = load("char", n)
            if r is None or corner not in r:
                raise SystemExit(f"error: no CML characterisation result for {n} {corner} (run make)")
            d = dict(r[corner])
            d["width"] = r["width"]
            res[n] = d
            if "input_swing" in d:
                sds.add(d["input_swing"])
        txt = write_liberty(res, corner)
        txt = txt.replace(f'library ("{lib_name(corner)}")', f'library ("{name(corner)}")', 1)
        lines = txt.split("\n")
        lines[1] = "    /* " + HEADER.format(lib=library.LIB, corner=corner,
                                             sd="/".join(f"{x:g}" for x in sorted(sds))) + " */"
        p = os.path.join(outdir, f"{name(corner)}.lib")
        with open(p, "w") as f:
            f.write("\n".join(lines))
        paths.append(p)
    return paths


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 1:
        for p in generate(argv[0]):
            print(p)
        return 0
    if len(argv) == 2 and argv[0] in ("--check", "--update"):
        out = argv[1]
        generate(out)
        bad = 0
        for corner in CORNERS:
            new = os.path.join(out, f"{name(corner)}.lib")
            ref = os.path.join(LIBDIR, f"{name(corner)}.lib")
            if argv[0] == "--update":
                shutil.copy(new, ref)
                continue
            if not os.path.exists(ref):
                print(f"{ref}: not committed (make update-views)")
                bad += 1
                continue
            probs = compare_files(ref, new, TOL)
            if probs:
                print(f"{ref} differs from the regenerated file:\n  " + "\n  ".join(probs))
                bad += 1
        return 1 if bad else 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
