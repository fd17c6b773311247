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
    # physical-only cells
    _c("tapvpwrvgnd", 1, "WELLTAP"),
    _c("fill", 1, "SPACER"),
    _c("fill", 2, "SPACER"),
    _c("fill", 4, "SPACER"),
    _c("decap", 3, "DECAP"),
    _c("decap", 6, "DECAP"),
    _c("tiehi", 1, "TIE", [], ["HI"], {"HI": "1"}),
    _c("tielo", 1, "TIE", [], ["LO"], {"LO": "0"}),
    # static single-rail cells
    _c("inv", 1, "CORE", ["A"], ["Y"], {"Y": "~A"}),
    _c("inv", 2, "CORE", ["A"], ["Y"], {"Y": "~A"}),
    _c("inv", 4, "CORE", ["A"], ["Y"], {"Y": "~A"}),
    _c("buf", 1, "CORE", ["A"], ["X"], {"X": "A"}),
    _c("buf", 2, "CORE", ["A"], ["X"], {"X": "A"}),
    _c("buf", 4, "CORE", ["A"], ["X"], {"X": "A"}),
    # rail converters
    _c("s2d", 1, "CORE", ["A"], ["Y", "Y_N"], {"Y": "A", "Y_N": "~A"}, pairs=[("Y", "Y_N")]),
    _c("d2s", 1, "CORE", ["A", "A_N"], ["X"], {"X": "A"}, pairs=[("A", "A_N")]),
    # DCVSL cells: complementary inputs, both output rails
    _c("xor2", 1, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("xor2", 2, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("xor2", 4, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("xor3", 1, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C)",
        "Y_N": "(A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("xor3", 2, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C)",
        "Y_N": "(A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("xor3", 4, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C)",
        "Y_N": "(A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("maj3", 1, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B) | (A & C) | (B & C)", "Y_N": "(A_N & B_N) | (A_N & C_N) | (B_N & C_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("maj3", 2, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B) | (A & C) | (B & C)", "Y_N": "(A_N & B_N) | (A_N & C_N) | (B_N & C_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("maj3", 4, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B) | (A & C) | (B & C)", "Y_N": "(A_N & B_N) | (A_N & C_N) | (B_N & C_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    # unbuffered variants (u): the ratioed cross-coupled rails are the output pins
    # (denser, slower with a load; the adder macro's dense tile uses them)
    _c("xor3u", 1, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C)",
        "Y_N": "(A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("maj3u", 1, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B) | (A & C) | (B & C)", "Y_N": "(A_N & B_N) | (A_N & C_N) | (B_N & C_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("and2", 1, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "A & B", "Y_N": "A_N | B_N"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("and2", 2, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "A & B", "Y_N": "A_N | B_N"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("and2", 4, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "A & B", "Y_N": "A_N | B_N"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("ao21", 1, "CORE", ["A1", "A1_N", "A2", "A2_N", "B1", "B1_N"], ["Y", "Y_N"],
       {"Y": "(A1 & A2) | B1", "Y_N": "(A1_N & B1_N) | (A2_N & B1_N)"},
       pairs=[("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"), ("Y", "Y_N")]),
    _c("ao21", 2, "CORE", ["A1", "A1_N", "A2", "A2_N", "B1", "B1_N"], ["Y", "Y_N"],
       {"Y": "(A1 & A2) | B1", "Y_N": "(A1_N & B1_N) | (A2_N & B1_N)"},
       pairs=[("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"), ("Y", "Y_N")]),
    _c("ao21", 4, "CORE", ["A1", "A1_N", "A2", "A2_N", "B1", "B1_N"], ["Y", "Y_N"],
       {"Y": "(A1 & A2) | B1", "Y_N": "(A1_N & B1_N) | (A2_N & B1_N)"},
       pairs=[("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"), ("Y", "Y_N")]),
    _c("mux2", 1, "CORE", ["S", "S_N", "D0", "D0_N", "D1", "D1_N"], ["Y", "Y_N"],
       {"Y": "(S & D1) | (S_N & D0)", "Y_N": "(S & D1_N) | (S_N & D0_N)"},
       pairs=[("S", "S_N"), ("D0", "D0_N"), ("D1", "D1_N"), ("Y", "Y_N")]),
    _c("mux2", 2, "CORE", ["S", "S_N", "D0", "D0_N", "D1", "D1_N"], ["Y", "Y_N"],
       {"Y": "(S & D1) | (S_N & D0)", "Y_N": "(S & D1_N) | (S_N & D0_N)"},
       pairs=[("S", "S_N"), ("D0", "D0_N"), ("D1", "D1_N"), ("Y", "Y_N")]),
    _c("mux2", 4, "CORE", ["S", "S_N", "D0", "D0_N", "D1", "D1_N"], ["Y", "Y_N"],
       {"Y": "(S & D1) | (S_N & D0)", "Y_N": "(S & D1_N) | (S_N & D0_N)"},
       pairs=[("S", "S_N"), ("D0", "D0_N"), ("D1", "D1_N"), ("Y", "Y_N")]),
])

# cells whose layout exists (all of them now); names() lists only these, so a
# cell can be registered before it is drawn.
BUILT = {"tapvpwrvgnd_1", "fill_1", "fill_2", "fill_4", "decap_3", "decap_6", "tiehi_1", "tielo_1",
         "inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "s2d_1", "d2s_1",
         "xor2_1", "xor3_1", "maj3_1", "and2_1", "ao21_1", "mux2_1",
         "xor3u_1", "maj3u_1", "xor3_2", "maj3_2", "maj3_4",
         "xor2_2", "xor2_4", "and2_2", "and2_4", "ao21_2", "ao21_4", "mux2_2", "mux2_4"}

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


def names(cls=None, planned=False):
    """Cell names in registry order; only built cells unless planned=True."""
    return [n for n, c in CELLS.items()
            if (cls is None or c["cls"] == cls)
            and (planned or n.split("__", 1)[1] in BUILT)]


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
        if f in ("0", "1"):
            out[o] = int(f)
            continue
        py = f.replace("~", " not ").replace("&", " and ").replace("|", " or ")
        out[o] = int(eval(py, {"__builtins__": {}}, env))
    return out
