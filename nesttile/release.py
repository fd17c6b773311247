"""Cut a versioned release tarball of the library.

    python -m nesttile.release OUTDIR [--ledger FIGURES.md] [--version V]

Refuses (exit 1, naming the rows) while the ledger of figures not yet met
(FIGURES.md) holds a row.  Otherwise it writes OUTDIR/nt_dcv-<version>.tar.gz
holding, per cell: a GDS drawn fresh from its layout script, the committed
LEF, Verilog and CDL; the Liberty file of every corner in lib/; the datasheets;
the hard macro(s) with a fresh GDS and their committed views; the OpenROAD
platform folder; docs/template.md; and MANIFEST.sha256 (sha256 of every file).
`make release` runs the view/report checks first, so what is packed equals
what the sources regenerate.
"""
import argparse
import glob
import hashlib
import io
import os
import shutil
import subprocess
import sys
import tarfile
import tempfile

from . import library, ledger

VERSION_FILE = os.path.join(library.ROOT, "VERSION")


class ReleaseError(RuntimeError):
    pass


def version():
    if not os.path.exists(VERSION_FILE):
        raise ReleaseError(f"{VERSION_FILE} is missing (one line, e.g. 0.1.0)")
    v = open(VERSION_FILE).read().strip()
    if not v or any(ch.isspace() for ch in v):
        raise ReleaseError(f"{VERSION_FILE}: bad version {v!r}")
    return v


def refuse_if_unmet(ledger_path):
    rows = ledger.read(ledger_path)
    if rows:
        raise ReleaseError("release refused: the ledger of figures not yet met holds "
                           f"{len(rows)} row(s): " + ", ".join(r["id"] for r in rows))


def _copy(src, dst):
    if not os.path.isfile(src):
        raise ReleaseError(f"release input {os.path.relpath(src, library.ROOT)} is missing")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    shutil.copy2(src, dst)


def stage(root):
    """Lay out the release tree under `root`; return the list of files."""
    from .build import build_gds
    lib = library.LIB
    for name in library.names():
        c = library.cell(name)
        d = os.path.join(root, "cells", c["function"])
        build_gds(name, d)
        for ext in ("lef", "v", "cdl"):
            _copy(os.path.join(library.cell_dir(name), f"{name}.{ext}"), os.path.join(d, f"{name}.{ext}"))
        _copy(os.path.join(library.ROOT, "docs", "datasheets", f"{name}.md"),
              os.path.join(d, f"{name}.md"))
    libs = sorted(glob.glob(os.path.join(library.ROOT, "lib", f"{lib}_*.lib")))
    if not libs:
        raise ReleaseError("no Liberty files in lib/")
    for p in libs:
        _copy(p, os.path.join(root, "lib", os.path.basename(p)))
    # hard macros: committed views + a fresh GDS
    from .macro import tile
    for mdir in sorted(glob.glob(os.path.join(library.ROOT, "macro", "*"))):
        dst = os.path.join(root, "macro", os.path.basename(mdir))
        for p in sorted(glob.glob(os.path.join(mdir, "*"))):
            _copy(p, os.path.join(dst, os.path.basename(p)))
    tile.write_gds(os.path.join(root, "macro", "adder8", f"{tile.MACRO}.gds"))
    plat = os.path.join(library.ROOT, "platform")
    for p in sorted(glob.glob(os.path.join(plat, "**", "*"), recursive=True)):
        if os.path.isfile(p):
            _copy(p, os.path.join(root, "platform", os.path.relpath(p, plat)))
    for f in ("docs/template.md", "README.md", "FIGURES.md"):
        _copy(os.path.join(library.ROOT, f), os.path.join(root, f))
    files = sorted(os.path.relpath(os.path.join(dp, f), root)
                   for dp, _, fs in os.walk(root) for f in fs)
    lines = []
    for f in files:
        h = hashlib.sha256(open(os.path.join(root, f), "rb").read()).hexdigest()
        lines.append(f"{h}  {f}")
    open(os.path.join(root, "MANIFEST.sha256"), "w").write("\n".join(lines) + "\n")
    return files + ["MANIFEST.sha256"]


def release(outdir, ledger_path=ledger.PATH, ver=None):
    refuse_if_unmet(ledger_path)
    ver = ver or version()
    name = f"{library.LIB}-{ver}"
    os.makedirs(outdir, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=outdir) as tmp:
        root = os.path.join(tmp, name)
        files = stage(root)
        tar = os.path.join(outdir, f"{name}.tar.gz")
        with tarfile.open(tar, "w:gz") as t:
            t.add(root, arcname=name)
    return tar, files


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.release", description=__doc__.split("\n")[0])
    ap.add_argument("outdir")
    ap.add_argument("--ledger", default=ledger.PATH)
    ap.add_argument("--version", default=None)
    a = ap.parse_args(argv)
    try:
        tar, files = release(a.outdir, a.ledger, a.version)
    except (ReleaseError, ledger.LedgerError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"release: {tar} ({len(files)} files)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
