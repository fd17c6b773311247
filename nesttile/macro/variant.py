"""The variants of the 8-bit adder macro: a user picks area or speed the way he
picks a drive strength.  Both are the same 8-bit ripple by abutment, with the
same ports (pin compatible: swapping the cell name swaps the variant):

    nt_dcv__adder8d   dense: per bit tap | xor3 (sum) | maj3 (carry), the
                      unbuffered DCVSL leaves (the smallest tile)
    nt_dcv__adder8f   fast: per bit tap | xor3 (sum, output stage) | maj3 (carry,
                      output stage, pull-down fingers); carry-in on the
                      devices nearest the outputs (maj3 C on top of its
                      stacks, xor3 A = the steering pair next to the outputs),
                      sum off the carry path

A variant is plain data: its leaf cells, the tile plan (which leaf pin goes to
which tile net, by which kind of via stack, onto which wiring track), and the
vector period of its simulations.  Every tool of nesttile.macro takes the
variant from here (`--variant d|f` on their command lines); build results land
in build/adder8/<key>/, committed views in macro/adder8/<macro>.*.

    python -m nesttile.macro.variant           the variants, one line each
"""
import os
import sys

from nesttile import library

LIB = library.LIB
TAP = f"{LIB}__tapvpwrvgnd_1"
NBITS = 8
MACRO_DIR = os.path.join(library.ROOT, "macro", "adder8")


class UnknownVariant(KeyError):
    def __str__(self):
        return self.args[0]


# targets of a stop: ("m3", track index) or ("m2", "C"/"CN")
T_A, T_AN, T_SB, T_BN = 0, 1, 2, 3
# the wiring track of every tile net: 4 horizontal met3 tracks (A, A_N, one shared by
# S, S_N and B, B_N) and 2 met2 carry tracks over the rails (C over VPWR, C_N over VGND)
TRACKS = {"A": ("m3", T_A), "A_N": ("m3", T_AN), "B": ("m3", T_SB), "S": ("m3", T_SB),
          "S_N": ("m3", T_SB), "B_N": ("m3", T_BN), "CI": ("m2", "C"), "CO": ("m2", "C"),
          "CI_N": ("m2", "CN"), "CO_N": ("m2", "CN")}


class Variant:
    """One adder macro variant (see the module docstring)."""

    def __init__(self, key, what, sum_cell, carry_cell, conn, stops, period, note, flip=()):
        self.key = key
        self.what = what                              # "dense" / "fast"
        self.macro = f"{LIB}__adder8{key}"
        self.tile = f"{self.macro}_bit"
        self.sum_cell = f"{LIB}__{sum_cell}"
        self.carry_cell = f"{LIB}__{carry_cell}"
        # (instance key, leaf name) left to right in the tile
        self.order = [("T", TAP), ("X", self.sum_cell), ("M", self.carry_cell)]
        self.flip = set(flip)                         # instance keys placed mirrored about their y axis
        self.conn = conn                              # {(inst, leaf pin): tile net}
        self.stops = stops                            # [(inst, leaf pin, stack kinds, preferred via1 centre)]
        self.tracks = dict(TRACKS)                    # tile net -> wiring track
        self.period = period                          # ns per corner: simulation vector period
        self.note = note

    @property
    def cdl(self):
        return os.path.join(MACRO_DIR, f"{self.macro}.cdl")

    def leaves(self):
        return [n for _, n in self.order]

    def __repr__(self):
        return f"Variant({self.key}: {self.macro}, {self.what})"


# tile nets: A A_N B B_N (operand bit), CI CI_N (carry in), CO CO_N (carry out), S S_N (sum)
_MAJ_CONN = {("M", "A"): "A", ("M", "A_N"): "A_N", ("M", "B"): "B", ("M", "B_N"): "B_N",
             ("M", "C"): "CI", ("M", "C_N"): "CI_N", ("M", "Y"): "CO", ("M", "Y_N"): "CO_N"}

DENSE = Variant(
    "d", "dense", "xor3u_1", "maj3u_1",
    conn={("X", "A"): "A", ("X", "A_N"): "A_N", ("X", "B"): "B", ("X", "B_N"): "B_N",
          ("X", "C"): "CI", ("X", "C_N"): "CI_N", ("X", "Y"): "S", ("X", "Y_N"): "S_N", **_MAJ_CONN},
    # (instance, leaf pin, kinds of via stack tried in order, preferred via centre on
    #  the pin's met1 in leaf coords; li stacks start from the li1 pin centre)
    stops=[
        ("X", "A_N", ("li",), None),
        ("X", "Y", ("li",), None),
        ("X", "Y_N", ("m1", "li"), (3060, 1860)),
        ("X", "A", ("m1", "li"), (3400, 865)),
        ("X", "C", ("li",), None),
        ("X", "B", ("li",), None),
        ("X", "C_N", ("li",), None),
        ("X", "B_N", ("m1", "li"), (6990, 1860)),
        ("M", "B", ("li",), None),
        ("M", "C", ("li",), None),
        ("M", "A", ("li",), None),
        ("M", "A_N", ("li",), None),
        ("M", "C_N", ("li",), None),
        ("M", "Y", ("m1", "li"), (3790, 1860)),
        ("M", "Y_N", ("m1", "li"), (5250, 1440)),
        ("M", "B_N", ("li",), None),
    ],
    period={"tt": 11.0, "ss": 19.0},
    note="today's dense tile: the unbuffered DCVSL leaves, carry on met2 over the rails")

FAST = Variant(
    "f", "fast", "xor3_1", "maj3_1",
    # the carry enters the sum cell on A (the steering pair next to the outputs): S
    # follows the carry by one transistor, so the sum stays off the carry path
    conn={("X", "A"): "CI", ("X", "A_N"): "CI_N", ("X", "B"): "A", ("X", "B_N"): "A_N",
          ("X", "C"): "B", ("X", "C_N"): "B_N", ("X", "Y"): "S", ("X", "Y_N"): "S_N", **_MAJ_CONN},
    stops=[
        ("X", "B_N", ("li", "m1"), None),
        ("X", "Y", ("li", "m1"), None),
        ("X", "Y_N", ("m1", "li"), None),
        ("X", "B", ("m1", "li"), None),
        ("X", "A", ("li", "m1"), None),
        ("X", "C", ("li", "m1"), None),
        ("X", "A_N", ("li", "m1"), None),
        ("X", "C_N", ("m1", "li"), None),
        ("M", "B", ("li",), None),
        ("M", "C", ("li",), None),
        ("M", "A", ("li",), None),
        ("M", "A_N", ("li",), None),
        ("M", "C_N", ("li",), None),
        ("M", "Y", ("m1", "li"), None),
        ("M", "Y_N", ("m1", "li"), None),
        ("M", "B_N", ("li",), None),
    ],
    period={"tt": 11.0, "ss": 19.0},
    note="the fast tile: output-stage leaves, carry cell with pull-down fingers, carry into the sum's top pair")

# FAST is registered once the output-stage leaves exist (issue 14); until then only DENSE
VARIANTS = {v.key: v for v in (DENSE,)}
DEFAULT = "d"


def get(key):
    """A variant by key ('d', 'f') or by macro name ('nt_dcv__adder8d')."""
    if isinstance(key, Variant):
        return key
    for v in VARIANTS.values():
        if key in (v.key, v.macro, v.what):
            return v
    raise UnknownVariant(f"unknown adder variant '{key}': known are "
                         + ", ".join(f"{v.key} ({v.macro}, {v.what})" for v in VARIANTS.values()))


_current = [None]


def use(key):
    """Select the variant the flow steps, simulations and reports work on."""
    _current[0] = get(key)
    return _current[0]


def current():
    if _current[0] is None:
        use(os.environ.get("NT_ADDER_VARIANT", DEFAULT))
    return _current[0]


def all_variants():
    return list(VARIANTS.values())


def add_argument(ap):
    """--variant on an argparse parser (the CLIs of nesttile.macro)."""
    ap.add_argument("--variant", default=None, metavar="d|f",
                    help=f"adder variant: {', '.join(f'{v.key} = {v.macro} ({v.what})' for v in VARIANTS.values())}"
                         f" (default {DEFAULT}, or $NT_ADDER_VARIANT)")


def check():
    """Every variant: its leaf cells are library cells and every pin that the tile
    connects has exactly one stop."""
    errs = []
    for v in VARIANTS.values():
        for _, name in v.order:
            try:
                library.cell(name)
            except library.UnknownCell as e:
                errs.append(f"{v.macro}: {e}")
        keys = [(s[0], s[1]) for s in v.stops]
        if len(set(keys)) != len(keys):
            errs.append(f"{v.macro}: a leaf pin has two stops")
        if sorted(keys) != sorted(v.conn):
            errs.append(f"{v.macro}: stops {sorted(set(keys) ^ set(v.conn))} differ from its connections")
        nets = set(v.conn.values())
        want = {"A", "A_N", "B", "B_N", "CI", "CI_N", "CO", "CO_N", "S", "S_N"}
        if nets != want:
            errs.append(f"{v.macro}: tile nets {sorted(nets ^ want)} wrong")
    return errs


def main(argv=None):
    for v in VARIANTS.values():
        print(f"{v.key}  {v.macro:18s} {v.what:6s} " + " | ".join(n for _, n in v.order) + f"   ({v.note})")
    errs = check()
    for e in errs:
        print(f"error: {e}", file=sys.stderr)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
