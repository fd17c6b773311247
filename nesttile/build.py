"""Build one cell's GDS from its layout script: python -m nesttile.build CELL OUTDIR"""
import importlib.util
import os
import sys

from . import library


class BuildError(RuntimeError):
    pass


def script_path(name):
    c = library.cell(name)
    p = os.path.join(library.cell_dir(name), f"{c['name']}.py")
    if not os.path.exists(p):
        raise BuildError(f"cell {c['name']}: layout script {p} is missing")
    return p


def load(name):
    p = script_path(name)
    spec = importlib.util.spec_from_file_location(f"cellscript_{library.cell(name)['function']}", p)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "build"):
        raise BuildError(f"{p} has no build()")
    return mod


def build(name):
    c = library.cell(name)
    cell = load(name).build(c["name"])
    return cell


def build_gds(name, outdir):
    os.makedirs(outdir, exist_ok=True)
    cell = build(name)
    path = os.path.join(outdir, f"{cell.name}.gds")
    cell.write(path)
    return path, cell


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m nesttile.build CELL OUTDIR", file=sys.stderr)
        return 2
    try:
        path, _ = build_gds(argv[0], argv[1])
    except (library.UnknownCell, BuildError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
