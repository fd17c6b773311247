"""No cell of ours equals a sky130_fd_sc_hd cell of the same width (KLayout XOR)."""
from nesttile.signoff import kitxor


def test_no_cell_equals_a_kit_cell():
    rows = kitxor.compare_all()
    assert rows
    for r in rows:
        assert r["kit_cells_same_width"] > 0 or r["closest"] is None
        assert not r["equal"], r


def test_xor_detects_a_copy():
    """The check can fail: a kit cell compared with itself has zero XOR."""
    kit = kitxor._kit()
    kcells = kitxor.kit_by_width(kit)
    c = kit.cell("sky130_fd_sc_hd__inv_1")
    w = kitxor._width(kit, c)
    name, area = kitxor.closest(kit, c, w, kit, kcells)
    assert name == "sky130_fd_sc_hd__inv_1" and area == 0
