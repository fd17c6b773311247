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


def _c(function, drive, cls, inputs=(), outputs=(), functions=None, pairs=(), sites=None, bias=None, seq=None):
    name = f"{LIB}__{function}_{drive}"
    return name, dict(name=name, function=function, drive=drive, cls=cls,
                      inputs=list(inputs), outputs=list(outputs),
                      functions=dict(functions or {}), pairs=[tuple(p) for p in pairs],
                      sites=sites, bias=bias, seq=seq)


# cls: CORE (logic), SEQ (flip-flop), WELLTAP, SPACER (fill), TIE, DECAP; CML (current-mode logic, phase 2:
# reduced-swing differential outputs read at the pair's crossing, a tail on the bias track) and
# CMLBIAS (the bias generator that drives a CML row's track).  bias: the bias-track pin.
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
    _c("xor3", 1, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C)",
        "Y_N": "(A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("maj3", 1, "CORE", ["A", "A_N", "B", "B_N", "C", "C_N"], ["Y", "Y_N"],
       {"Y": "(A & B) | (A & C) | (B & C)", "Y_N": "(A_N & B_N) | (A_N & C_N) | (B_N & C_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N"), ("Y", "Y_N")]),
    _c("and2", 1, "CORE", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "A & B", "Y_N": "A_N | B_N"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]),
    _c("ao21", 1, "CORE", ["A1", "A1_N", "A2", "A2_N", "B1", "B1_N"], ["Y", "Y_N"],
       {"Y": "(A1 & A2) | B1", "Y_N": "(A1_N & B1_N) | (A2_N & B1_N)"},
       pairs=[("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"), ("Y", "Y_N")]),
    _c("mux2", 1, "CORE", ["S", "S_N", "D0", "D0_N", "D1", "D1_N"], ["Y", "Y_N"],
       {"Y": "(S & D1) | (S_N & D0)", "Y_N": "(S & D1_N) | (S_N & D0_N)"},
       pairs=[("S", "S_N"), ("D0", "D0_N"), ("D1", "D1_N"), ("Y", "Y_N")]),
    # phase 2, current-mode logic: own rows, the tail bias on the bias track (docs/template.md)
    _c("cmlbias", 1, "CMLBIAS", [], ["BIAS"], {}, bias="BIAS"),
    _c("cmlbuf", 1, "CML", ["A", "A_N"], ["Y", "Y_N"], {"Y": "A", "Y_N": "A_N"},
       pairs=[("A", "A_N"), ("Y", "Y_N")], bias="BIAS"),
    _c("cmlxor2", 1, "CML", ["A", "A_N", "B", "B_N"], ["Y", "Y_N"],
       {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"},
       pairs=[("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")], bias="BIAS"),
    # CML in, full-swing dual rail out (to the DCVSL cells)
    _c("cml2d", 1, "CML", ["A", "A_N"], ["Y", "Y_N"], {"Y": "A", "Y_N": "A_N"},
       pairs=[("A", "A_N"), ("Y", "Y_N")], bias="BIAS"),
    # sequential: dual-rail positive-edge D flip-flop (issue 16). functions: the output
    # of each rail in terms of the internal state (IQ = the bit stored, sampled from D at
    # the rising edge of `clock`); seq: clock pin and next state per state variable
    _c("dff", 1, "SEQ", ["CLK", "D", "D_N"], ["Q", "Q_N"], {"Q": "IQ", "Q_N": "IQ_N"},
       pairs=[("D", "D_N"), ("Q", "Q_N")],
       seq=dict(clock="CLK", edge="rising", state=("IQ", "IQ_N"), next_state="D", q="Q", qn="Q_N")),
])

CML_CLASSES = ("CML", "CMLBIAS")

# cells whose layout exists (all of them now); names() lists only these, so a
# cell can be registered before it is drawn.
BUILT = {"tapvpwrvgnd_1", "fill_1", "fill_2", "fill_4", "decap_3", "decap_6", "tiehi_1", "tielo_1",
         "inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "s2d_1", "d2s_1",
         "xor2_1", "xor3_1", "maj3_1", "and2_1", "ao21_1", "mux2_1", "dff_1"}

# phase-2 CML cells drawn so far (they sit in their own rows: names() leaves them out, cml_names() lists them)
BUILT_CML = {"cmlbuf_1", "cmlbias_1", "cml2d_1", "cmlxor2_1"}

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
    """Cell names of the DCVSL/static library in registry order; only built cells unless
    planned=True.  The CML cells (own rows, checked at the differential crossing) are not
    in this list: see cml_names()."""
    return [n for n, c in CELLS.items()
            if (cls is None or c["cls"] == cls) and c["cls"] not in CML_CLASSES
            and (planned or n.split("__", 1)[1] in BUILT)]


def cml_names(planned=False):
    """The current-mode cells (cls CML and CMLBIAS) in registry order; only drawn ones
    unless planned=True."""
    return [n for n, c in CELLS.items() if c["cls"] in CML_CLASSES
            and (planned or n.split("__", 1)[1] in BUILT_CML)]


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


def is_seq(name):
    return cell(name)["cls"] == "SEQ"


def evaluate(name, vec):
    """Evaluate the cell's output functions on an input vector (dict).  A sequential cell
    has no combinational function: its outputs after a clock edge are next_state()."""
    c = cell(name)
    if c["cls"] == "SEQ":
        raise ValueError(f"{c['name']} is sequential: use next_state(), not evaluate()")
    env = {k: bool(v) for k, v in vec.items()}
    out = {}
    for o, f in c["functions"].items():
        if f in ("0", "1"):
            out[o] = int(f)
            continue
        py = f.replace("~", " not ").replace("&", " and ").replace("|", " or ")
        out[o] = int(eval(py, {"__builtins__": {}}, env))
    return out


def next_state(name, vec):
    """Outputs of a sequential cell after its active clock edge with data vector vec."""
    c = cell(name)
    s = c["seq"]
    v = int(bool(vec[s["next_state"]]))
    return {s["q"]: v, s["qn"]: 1 - v}
