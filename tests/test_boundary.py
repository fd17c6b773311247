"""nesttile.macro.boundary: the inter-tile connections of the macro's flat R+C
netlist, found by structure, and the lumped R/C inserted at the cut resistor.
Small hand-written netlists in tests/cases/ (ours), and the real macro
extraction when it has been built."""
import os

import pytest

from nesttile.macro import boundary as B
from nesttile.macro import variant

CASE = os.path.join(os.path.dirname(__file__), "cases", "boundary_two_tiles.spice")


def text():
    return open(CASE).read()


def test_finds_the_carry_rails_and_cuts_between_tiles():
    cs = B.connections(text(), "two")
    assert [c["net"] for c in cs] == ["c1", "c1n"]
    c = cs[0]
    assert c["drivers"] == ["c1.t0", "c1.t1"] and c["receivers"] == ["c1.t3", "c1.t4"]
    # R1 (driver side) and R3/R4 (one receiver each) cannot separate; R2 can
    assert c["cut"][1] == "R2" and c["a_side"] == "c1.n0"


BUF = os.path.join(os.path.dirname(__file__), "cases", "boundary_two_tiles_buffered.spice")


def test_buffered_carry_rails_are_the_inverter_outputs():
    """With output stages the carry rails are the static inverters' outputs; the
    cross-coupled nodes q / qn inside the cell are not inter-tile connections."""
    cs = B.connections(open(BUF).read(), "twob")
    assert [c["net"] for c in cs] == ["c1", "c1n"]
    assert cs[0]["drivers"] == ["c1.t0", "c1.t1"] and cs[0]["cut"][1] == "R2"
    assert cs[1]["cut"][1] == "R7"
    # damaged copy: the nfet of c1's inverter on another gate -> no longer an inverter
    bad = open(BUF).read().replace("XNO1 c1.t1 qn.t2 VGND", "XNO1 c1.t1 an VGND")
    assert [c["net"] for c in B.connections(bad, "twob")] == ["c1n"]


def test_net_capacitance_sums_every_node_of_a_net():
    text = open(BUF).read().replace("C1 c1.n1 VGND 0.1f", "C1 c1.n1 VGND 0.1f\nC2 c1.t0 c1n.t1 0.25f\nC3 q.t0 VGND 1e-16")
    caps = B.net_capacitance(text, "twob", ["c1", "c1n", "q"])
    assert caps == pytest.approx({"c1": 0.35, "c1n": 0.25, "q": 0.1})
    with pytest.raises(B.BoundaryError, match="not a number"):
        B.net_capacitance(text.replace("0.25f", "lots"), "twob", ["c1"])


def test_insert_puts_r_and_c_at_the_cut():
    new, cs = B.insert(text(), "two", 24.0, 0.4)
    assert "R2 c1.n0 c1__vs 50" in new
    assert "Rvs0 c1__vs c1.n1 24" in new and "Cvs0a c1__vs 0 0.2f" in new and "Cvs0b c1.n1 0 0.2f" in new
    assert new.count("Rvs") == 2 and len(cs) == 2


def test_ports_and_power_are_not_connections():
    cs = B.connections(text().replace("c1n", "S[0]").replace(" two ", " two S[0] "), "two")
    assert [c["net"] for c in cs] == ["c1"]


def test_bad_input_is_named():
    with pytest.raises(B.BoundaryError, match="no single resistor"):
        B.connections(text().replace("R2 c1.n0 c1.n1 50", "R2 c1.n0 c1.n0 50"), "two")
    with pytest.raises(B.BoundaryError, match="share node"):
        B.connections(text().replace("XR1 VGND c1.t3", "XR1 VGND c1.t0"), "two")
    with pytest.raises(B.BoundaryError, match="no nfet gate"):
        B.connections(text().replace("c1.t3", "zz").replace("c1.t4", "zz"), "two")
    with pytest.raises(B.BoundaryError, match="'.subckt nope'"):
        B.connections(text(), "nope")
    with pytest.raises(B.BoundaryError, match="finite"):
        B.insert(text(), "two", -1, 0.1)


@pytest.mark.parametrize("key", [v.key for v in variant.all_variants()])
def test_the_real_macro_has_one_connection_per_carry_rail(key):
    """Every adder variant's own flat extraction (built by tests/test_adder.py / make adder)."""
    from nesttile.macro import flow
    v = variant.use(key)
    pex = flow.load("pex")
    assert pex and os.path.isfile(pex.get("spice", "")), f"{v.macro} not extracted (make adder)"
    cs = B.connections(open(pex["spice"]).read(), v.macro)
    assert len(cs) == 14                         # 7 tile boundaries x 2 rails
    assert all(len(c["receivers"]) >= 2 for c in cs)
