"""Write the generated views of one cell into a folder, or compare the
committed views in cells/<function>/ with freshly generated ones.

    python -m nesttile.views.write CELL OUTDIR      (regenerate into OUTDIR)
    python -m nesttile.views.write --check OUTDIR    (diff OUTDIR against cells/)
    python -m nesttile.views.write --update OUTDIR   (copy OUTDIR into cells/)
"""
import difflib
import glob
import os
import shutil
import sys

from nesttile import library

VIEWS = ("lef", "v")


def generate(name, outdir):
    from nesttile.views.lef import write_lef
    from nesttile.views.verilog import write_verilog
    os.makedirs(outdir, exist_ok=True)
    c = library.cell(name)
    texts = {"lef": write_lef(c["name"]), "v": write_verilog(c["name"], delays=_delays(c["name"]))}
    paths = []
    for ext, txt in texts.items():
        p = os.path.join(outdir, f"{c['name']}.{ext}")
        with open(p, "w") as f:
            f.write(txt)
        paths.append(p)
    return paths


def _delays(name):
    """Specify delays from the characterised tt Liberty when it exists."""
    try:
        from nesttile.views.liberty_delays import delays_for
    except ImportError:
        return None
    return delays_for(name)


def committed(name, ext):
    c = library.cell(name)
    return os.path.join(library.cell_dir(name), f"{c['name']}.{ext}")


def check(outdir):
    bad = []
    for f in sorted(glob.glob(os.path.join(outdir, "*.*"))):
        base = os.path.basename(f)
        name, ext = base.rsplit(".", 1)
        ref = committed(name, ext)
        if not os.path.exists(ref):
            bad.append(f"{ref}: not committed (run make update-views)")
            continue
        a, b = open(ref).read(), open(f).read()
        if a != b:
            d = "".join(list(difflib.unified_diff(a.splitlines(True), b.splitlines(True),
                                                  ref, f"regenerated {base}"))[:40])
            bad.append(f"{ref} differs from the regenerated view:\n{d}")
    return bad


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--check":
        bad = check(argv[1])
        for b in bad:
            print(b, file=sys.stderr)
        print(f"views: {'all committed views equal the regenerated ones' if not bad else f'{len(bad)} differ'}")
        return 1 if bad else 0
    if len(argv) == 2 and argv[0] == "--update":
        for f in sorted(glob.glob(os.path.join(argv[1], "*.*"))):
            name, ext = os.path.basename(f).rsplit(".", 1)
            shutil.copy(f, committed(name, ext))
        return 0
    if len(argv) == 2:
        try:
            for p in generate(argv[0], argv[1]):
                print(p)
        except library.UnknownCell as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
