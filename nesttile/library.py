"""The one place that lists the cells of the library.

Every other module (build, views, checks, tests) takes its cell list from here.
Functions are Python boolean expressions over the input pin names; the same
text is valid Verilog once '~', '&', '|' are used (we write them that way).
"""
import os

LIB = "nt_dcv"                       # library prefix, kit style <lib>__<function>_<drive>
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLDIR = os.path.join(ROOT, "cells")


class UnknownCell(KeyError):
    pass


def _c(function, drive, cls, inputs=(), outputs=(), functions=None, pairs=(), sites=None):
    name = f"{LIB}__{function}_{drive}"
    return name, dict(name=name, function=function, drive=drive, cls=cls,
                      inputs=list(inputs), outputs=list(outputs),
                      functions=dict(functions or {}), pairs=[tuple(p) for p in pairs],
                      sites=sites)


# cls: CORE (logic), WELLTAP, SPACER (fill), TIE, DECAP
# pairs: complementary pin pairs (true rail, complement rail)
CELLS = dict([
    _c("tapvpwrvgnd", 1, "WELLTAP"),
    _c("fill", 1, "SPACER"),
    _c("inv", 1, "CORE", ["A"], ["Y"], {"Y": "~A"}),
    _c("xor2", 1, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
])

POWER_PINS = ["VPWR", "VGND", "VPB", "VNB"]


def cell(name):
    """Look a cell up by full name or by short name (e.g. 'xor2_1')."""
    if name in CELLS:
        return CELLS[name]
    full = f"{LIB}__{name}"
    if full in CELLS:
        return CELLS[full]
    raise UnknownCell(f"unknown cell '{name}': the library has {', '.join(sorted(CELLS))}")


def cell_dir(name):
    c = cell(name)
    return os.path.join(CELLDIR, c["function"])


def names(cls=None):
    return [n for n, c in CELLS.items() if cls is None or c["cls"] == cls]


def legal_vectors(name):
    """Every legal input combination: for dual-rail pairs only complementary values.
    Yields dicts pin -> 0/1."""
    import itertools
    c = cell(name)
    comp = {b: a for a, b in c["pairs"] if a in c["inputs"]}
    free = [p for p in c["inputs"] if p not in comp]
    for bits in itertools.product((0, 1), repeat=len(free)):
        v = dict(zip(free, bits))
        for b, a in comp.items():
            v[b] = 1 - v[a]
        yield v


def evaluate(name, vec):
    """Evaluate the cell's output functions on an input vector (dict)."""
    c = cell(name)
    env = {k: bool(v) for k, v in vec.items()}
    out = {}
    for o, f in c["functions"].items():
        py = f.replace("~", " not ").replace("&", " and ").replace("|", " or ")
        out[o] = int(eval(py, {"__builtins__": {}}, env))
    return out
