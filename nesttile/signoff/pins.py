"""Our own pin/label check (pure klayout.db): pins on drawing, labels on pins."""
import klayout.db as db

from .tools import CellMissing, need_file

# pin purpose -> drawing layer it must lie inside
PIN_ON = {
    (67, 16): (67, 20, "li1.drawing"),
    (68, 16): (68, 20, "met1.drawing"),
    (69, 16): (69, 20, "met2.drawing"),
    (64, 16): (64, 20, "nwell.drawing"),
}
# pwell has no drawn layer in hd cells; the kit's own 122/16 pins stick 0.085 um below the
# cell area, so each pwell pin shape must OVERLAP the cell area 81/4 (not lie inside it)
PWELL_PIN, AREA = (122, 16), (81, 4)
# label layer -> pin layer the text must sit on
LABEL_ON = {(67, 5): (67, 16), (68, 5): (68, 16), (69, 5): (69, 16),
            (64, 5): (64, 16), (64, 59): (122, 16)}
LABEL_ON.update({pin: pin for pin in (*PIN_ON, PWELL_PIN)})      # texts placed on the pin purpose itself


def _name(ld):
    return f"{ld[0]}/{ld[1]}"


def check_pins(gds, top):
    """List of problems (empty = clean) for the flattened cell `top` of gds."""
    layout = db.Layout()
    layout.read(need_file(gds, "GDS"))
    cell = layout.cell(top)
    if cell is None:
        raise CellMissing(f"cell {top!r} not found in {gds}")
    um = layout.dbu

    def region(ld):
        idx = layout.find_layer(*ld)
        return db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))

    def texts(ld):
        idx = layout.find_layer(*ld)
        return db.Texts() if idx is None else db.Texts(cell.begin_shapes_rec(idx))

    problems = []
    for pin, (dl, dd, dname) in PIN_ON.items():
        pins = region(pin)
        if pins.is_empty():
            continue
        outside = pins - region((dl, dd))
        for poly in outside.each():
            b = poly.bbox()
            problems.append(f"pin shape on {_name(pin)} not inside {dname} ({dl}/{dd}) at "
                            f"({b.left * um:.3f},{b.bottom * um:.3f};{b.right * um:.3f},{b.top * um:.3f}) um")
    for poly in region(PWELL_PIN).outside(region(AREA)).each():
        b = poly.bbox()
        problems.append(f"pwell pin on {_name(PWELL_PIN)} does not overlap the cell area {_name(AREA)} at "
                        f"({b.left * um:.3f},{b.bottom * um:.3f};{b.right * um:.3f},{b.top * um:.3f}) um")
    for lab, pin in LABEL_ON.items():
        off = texts(lab).not_interacting(region(pin))
        for t in off.each():
            p = t.position()
            problems.append(f"label {t.string!r} on {_name(lab)} at ({p.x * um:.3f},{p.y * um:.3f}) um "
                            f"is not on a pin shape of {_name(pin)}")
    return problems
