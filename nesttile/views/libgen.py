"""Library Liberty files (one per corner) from the characterisation results,
and the check that the committed ones equal the regenerated ones.

    python -m nesttile.views.libgen OUTDIR            write OUTDIR/<lib>.lib for every corner
    python -m nesttile.views.libgen --check OUTDIR    compare OUTDIR with lib/ (tolerance TOL)
    python -m nesttile.views.libgen --update OUTDIR   copy OUTDIR into lib/

Regenerated numbers come from ngspice, so the comparison is numeric: every
table entry, capacitance, leakage and attribute must agree within TOL
(relative), and both files must hold exactly the same entries.
"""
import glob
import os
import shutil
import sys

from nesttile import library
from nesttile.char.models import CORNERS as MODEL_CORNERS
from nesttile.views.liberty import compare_files, lib_name, write_liberty

LIBDIR = os.path.join(library.ROOT, "lib")
TOL = 0.02
CORNERS = tuple(MODEL_CORNERS)       # every corner of nesttile.char.models


def load_results():
    from nesttile.flow import load
    res = {c: {} for c in CORNERS}
    for n in library.names():
        r = load("char", n)
        if r is None:
            raise SystemExit(f"error: no characterisation result for {n} (run make)")
        for corner in CORNERS:
            if (library.cell(n)["inputs"] and library.cell(n)["outputs"]) and corner not in r:
                raise SystemExit(f"error: the characterisation result of {n} has no corner {corner} (run make)")
            d = dict(r.get(corner, {}))
            d["width"] = r["width"]
            res[corner][n] = d
    return res


def generate(outdir):
    os.makedirs(outdir, exist_ok=True)
    res = load_results()
    paths = []
    for corner in CORNERS:
        p = os.path.join(outdir, f"{lib_name(corner)}.lib")
        with open(p, "w") as f:
            f.write(write_liberty(res[corner], corner))
        paths.append(p)
    return paths


def check(outdir):
    bad = []
    for corner in CORNERS:
        base = f"{lib_name(corner)}.lib"
        new, ref = os.path.join(outdir, base), os.path.join(LIBDIR, base)
        if not os.path.exists(ref):
            bad.append(f"{ref}: not committed (run make update-views)")
            continue
        bad += compare_files(ref, new, TOL)
    return bad


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--check":
        bad = check(argv[1])
        for b in bad:
            print(b, file=sys.stderr)
        print(f"liberty: {'committed files equal the regenerated ones' if not bad else 'DIFFER'} "
              f"(tolerance {TOL:.0%})")
        return 1 if bad else 0
    if len(argv) == 2 and argv[0] == "--update":
        os.makedirs(LIBDIR, exist_ok=True)
        for f in glob.glob(os.path.join(argv[1], "*.lib")):
            shutil.copy(f, LIBDIR)
        return 0
    if len(argv) == 1:
        for p in generate(argv[0]):
            print(p)
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
