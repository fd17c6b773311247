"""Context layouts for sign-off: a cell between two taps, and the abutment
array of every cell with itself and every other cell, over two rows (the
second flipped, MX), with taps. A lone cell trips the kit's tap rules by
design, so DRC is always run in these contexts."""
import klayout.db as db

from . import library
from .build import build
from .rules import R

TAP = f"{library.LIB}__tapvpwrvgnd_1"
TAP_EVERY = 12000      # nm between taps in a row: well inside LU.2/LU.3 (15 um)


class Assembly:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            src = build(name)
            ci = self.layout.create_cell(src.name)
            ci.copy_tree(src.top)
            self.cells[name] = (ci, src.W)
        return self.cells[name]

    def place(self, name, x, row, my=False):
        """my=True: mirrored about the y axis as well (the cell keeps its box [x, x + w])."""
        ci, w = self.cell(name)
        H = R("row", "height")
        if row % 2 == 0:
            t = db.Trans(0, False, x, row * H) if not my else db.Trans(2, True, x + w, row * H)
        else:
            # MX: mirror about the x axis, then shift up; with my: rotate 180 (MX + MY)
            t = db.Trans(0, True, x, (row + 1) * H) if not my else db.Trans(2, False, x + w, (row + 1) * H)
        self.top.insert(db.CellInstArray(ci.cell_index(), t))
        return w

    def row(self, names, row, my=False):
        x = 0
        for n in names:
            x += self.place(n, x, row, my)
        return x

    def write(self, path):
        self.layout.write(path)
        return path


def tapped(name, path):
    """tap | cell | tap in one row; top cell '<name>_tapped'."""
    a = Assembly(f"{library.cell(name)['name']}_tapped")
    a.row([TAP, library.cell(name)["name"], TAP], 0)
    return a.write(path), a.top.name


def _with_taps(seq, widths):
    out, run = [TAP], 0
    for n in seq:
        if run + widths[n] > TAP_EVERY:
            out.append(TAP)
            run = 0
        out.append(n)
        run += widths[n]
    out.append(TAP)
    return out


def pair_sequence(names):
    """Every cell beside itself and beside every other cell, each ordered pair once."""
    seq = []
    for x in names:
        seq += [x, x]
        for y in names:
            if y != x:
                seq += [x, y]
    return seq


def abutment(path, names=None):
    """Every cell next to itself and every other cell, two rows, second flipped."""
    names = names or library.names()
    a = Assembly("abutment_array")
    widths = {n: a.cell(n)[1] for n in names + [TAP]}
    seq = pair_sequence(names)
    r0 = _with_taps(seq, widths)
    r1 = _with_taps(list(reversed(seq)), widths)
    a.row(r0, 0)
    a.row(r1, 1)
    return a.write(path), a.top.name


def cml_abutment(path, names=None):
    """The CML cells (own rows): every CML cell next to itself and every other, tapped, in four
    rows: as drawn, flipped in Y (MX), mirrored in X (MY), and both (R180); the bias tracks of
    neighbours abut like the rails."""
    names = names or library.cml_names()
    a = Assembly("cml_array")
    widths = {n: a.cell(n)[1] for n in names + [TAP]}
    seq = pair_sequence(names)
    r = _with_taps(seq, widths)
    a.row(r, 0)
    a.row(list(reversed(r)), 1)
    a.row(r, 2, my=True)
    a.row(list(reversed(r)), 3, my=True)
    return a.write(path), a.top.name
