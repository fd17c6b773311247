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


# what each instance key of a tile is (datasheets, Verilog comments)
ROLE = {"T": "tap", "X": "sum", "M": "carry", "SN": "S_N inverter", "SP": "S inverter",
        "CN": "CO_N inverter", "CP": "CO inverter"}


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
    """One adder macro variant (see the module docstring).

    order: [(instance key, leaf cell short name)] left to right after the tap;
    conn: {(instance key, leaf pin): tile net}; stops: [(instance key, leaf pin, via-stack
    kinds tried in order, preferred via1 centre or None)], searched in this order (greedy:
    the tightest pins first); tracks: the wiring track of every tile net that is not a
    standard one (TRACKS); flip: instance keys placed mirrored about their vertical axis."""

    def __init__(self, key, what, order, conn, stops, period, note, sum_key="X", carry_key="M",
                 tracks=None, flip=(), strict_tracks=True, lib_corners=("tt", "ss")):
        self.key = key
        self.what = what                              # "dense" / "fast"
        self.macro = f"{LIB}__adder8{key}"
        self.tile = f"{self.macro}_bit"
        order = order if any(k == "T" for k, _ in order) else [("T", "tapvpwrvgnd_1")] + list(order)
        self.order = [(k, f"{LIB}__{n}") for k, n in order]
        self.sum_cell = dict(self.order)[sum_key]
        self.carry_cell = dict(self.order)[carry_key]
        self.conn = conn
        self.stops = stops
        self.tracks = dict(TRACKS)
        self.tracks.update(tracks or {})
        self.local = sorted(set(conn.values()) - set(TRACKS))   # nets inside one tile only
        self.period = period                          # ns per corner: simulation vector period
        self.note = note
        self.flip = set(flip)
        # the search keeps a stop off the met3 segments of other nets on its track (the
        # dense tile was searched before this rule and keeps its geometry; it needs none)
        self.strict_tracks = strict_tracks
        # corners with a committed Liberty (macro/adder8/<macro>_<corner>.lib); a corner not
        # yet characterised is a row of FIGURES.md (tests/test_adder.py checks both)
        self.lib_corners = tuple(lib_corners)

    @property
    def cdl(self):
        return os.path.join(MACRO_DIR, f"{self.macro}.cdl")

    def leaves(self):
        return [n for _, n in self.order]

    def logic(self):
        """[(instance key, leaf name)] of the instances with logic (not the tap)."""
        return [(k, n) for k, n in self.order if k != "T"]

    def __repr__(self):
        return f"Variant({self.key}: {self.macro}, {self.what})"


# tile nets: A A_N B B_N (operand bit), CI CI_N (carry in), CO CO_N (carry out), S S_N (sum)
_MAJ_CONN = {("M", "A"): "A", ("M", "A_N"): "A_N", ("M", "B"): "B", ("M", "B_N"): "B_N",
             ("M", "C"): "CI", ("M", "C_N"): "CI_N", ("M", "Y"): "CO", ("M", "Y_N"): "CO_N"}

DENSE = Variant(
    "d", "dense", [("X", "xor3u_1"), ("M", "maj3u_1")],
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
    strict_tracks=False,
    note="today's dense tile: the unbuffered DCVSL leaves, carry on met2 over the rails")

# The fast tile: the carry cell's rails through a static inverter each (the chain runs on
# the pull-down's falling edge, the inverters drive the wire between the tiles), the sum
# rails too (no external load on a ratioed node); the carry enters the sum cell on A (the
# steering pair next to its outputs: the sum follows the carry by one device, off the
# carry path) and the carry cell on C (its top device, nearest the output).
#   SN, SP inverters of the sum rails | X sum | T tap | M carry | CP, CN inverters of the carry rails
# (the sum inverters left of the sum cell, next to its output nodes; the carry inverters
# right of the carry cell: the carry wire of a tile runs from them to the next tile's
# carry cell C, so only the carry cell's own width separates a carry input from its output;
# the tap in the middle keeps every diffusion of a lone tile within LU.2 / LU.3 of it)
FAST = Variant(
    "f", "fast",
    [("SN", "inv_1"), ("SP", "inv_1"), ("X", "xor3u_1"), ("T", "tapvpwrvgnd_1"), ("M", "maj3u_1"),
     ("CP", "inv_1"), ("CN", "inv_1")],
    conn={("X", "A"): "CI", ("X", "A_N"): "CI_N", ("X", "B"): "A", ("X", "B_N"): "A_N",
          ("X", "C"): "B", ("X", "C_N"): "B_N", ("X", "Y"): "sq", ("X", "Y_N"): "sq_n",
          ("SN", "A"): "sq", ("SN", "Y"): "S_N", ("SP", "A"): "sq_n", ("SP", "Y"): "S",
          ("M", "A"): "A", ("M", "A_N"): "A_N", ("M", "B"): "B", ("M", "B_N"): "B_N",
          ("M", "C"): "CI", ("M", "C_N"): "CI_N", ("M", "Y"): "cq", ("M", "Y_N"): "cq_n",
          ("CN", "A"): "cq", ("CN", "Y"): "CO_N", ("CP", "A"): "cq_n", ("CP", "Y"): "CO"},
    stops=[        # the carry stops first (the search is greedy, the carry pins are the
                   # tightest), then the operands, then the tile-local rails between them
        ("M", "C", ("li",), None),
        ("M", "C_N", ("li",), None),
        ("X", "A", ("li", "m1"), None),
        ("X", "A_N", ("li", "m1"), None),
        ("CP", "Y", ("li",), (1150, 1190)),      # up to the C track, on the output tab beside the A stack
        ("CN", "Y", ("li",), (1150, 1190)),      # down to the C_N track, on the output tab beside the A stack
        ("X", "B_N", ("li", "m1"), None),
        ("X", "B", ("m1", "li"), None),
        ("X", "C", ("li", "m1"), None),
        ("X", "C_N", ("m1", "li"), None),
        ("M", "B", ("li",), None),
        ("M", "A", ("li",), None),
        ("M", "A_N", ("li",), None),
        ("M", "B_N", ("li",), (5255, 930)),      # left end: the carry rail cq_n follows on its track
        ("M", "Y", ("m1", "li"), (4200, 1885)),
        ("M", "Y_N", ("m1", "li"), (6100, 1480)),
        ("CN", "A", ("li",), None),
        ("CP", "A", ("li",), None),
        ("X", "Y", ("li", "m1"), None),
        ("X", "Y_N", ("li", "m1"), None),
        ("SN", "A", ("li",), None),
        ("SP", "A", ("li",), None),
        ("SN", "Y", ("li",), None),
        ("SP", "Y", ("li",), None),
    ],
    # the tile-local rails (sum and carry cells to their inverters) on met3 tracks free
    # over that part of the tile
    tracks={"sq": ("m3", T_A), "sq_n": ("m3", T_AN), "cq": ("m3", T_A), "cq_n": ("m3", T_BN)},
    period={"tt": 6.0, "ss": 10.0},         # worst settle on the CI subset x >= 1.5 (reports/adder_vs_fa1.md)
    lib_corners=("tt",),                    # ss: characterisation not finished (FIGURES.md liberty-adder8f-ss)
    note="output inverters on the sum and carry rails, carry into the sum cell's top pair")

VARIANTS = {v.key: v for v in (DENSE, FAST)}
DEFAULT = "f"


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
        nets = set(v.conn.values()) - set(v.local)
        want = set(TRACKS)
        if nets != want:
            errs.append(f"{v.macro}: tile nets {sorted(nets ^ want)} wrong")
        for n in v.local:
            if n not in v.tracks or v.tracks[n][0] != "m3":
                errs.append(f"{v.macro}: tile-local net {n} has no met3 track")
        for (k, pin) in v.conn:
            if k not in dict(v.order):
                errs.append(f"{v.macro}: connection of unknown instance {k}")
            else:
                c = library.cell(dict(v.order)[k])
                if pin not in c["inputs"] + c["outputs"]:
                    errs.append(f"{v.macro}: {dict(v.order)[k]} has no pin {pin}")
    return errs


def main(argv=None):
    for v in VARIANTS.values():
        print(f"{v.key}  {v.macro:18s} {v.what:6s} " + " | ".join(n.split("__")[1] for _, n in v.order)
              + f"   ({v.note})")
    errs = check()
    for e in errs:
        print(f"error: {e}", file=sys.stderr)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
