"""LEF views against the layouts, and the OpenROAD place-and-route smoke test."""
import os
import shutil

import klayout.db as db
import pytest

from nesttile import library
from nesttile.build import build_gds
from nesttile.views import lef

CELLS = library.names()
SIGNAL_CELLS = [n for n in CELLS if library.cell(n)["inputs"] or library.cell(n)["outputs"]]


def gds_pins(gds_path, name, ln=67):
    """{label: [boxes]} of the li1 (67) / met1 (68) pin-purpose shapes of the
    written GDS, each pin box named by the label (layer ln/5) inside it."""
    ly = db.Layout()
    ly.read(gds_path)
    top = ly.cell(name)
    pin = ly.find_layer(ln, 16)
    lab = ly.find_layer(ln, 5)
    texts = [(s.text.string, s.text.trans.disp) for s in top.shapes(lab).each()] if lab is not None else []
    out = {}
    for s in (top.shapes(pin).each() if pin is not None else []):
        b = s.bbox()
        names = {t for t, p in texts if b.contains(db.Point(p.x, p.y))}
        assert len(names) == 1, f"{name}: pin box {b} carries labels {names}"
        out.setdefault(names.pop(), []).append(b)
    return out


def klayout_lef_pin_shapes(lef_path, name):
    """All li1.PIN shapes KLayout's LEF reader makes for the macro."""
    ly = db.Layout()
    ly.read(lef_path)
    top = ly.cell(name)
    out = []
    for li in ly.layer_indexes():
        if ly.get_info(li).name == "li1.PIN":
            out += [s.bbox() for s in top.shapes(li).each()]
    return out


def klayout_lef_pins(lef_path, name):
    """Read the LEF with KLayout's LEF reader: {pin: [boxes]} on li1.PIN."""
    ly = db.Layout()
    ly.read(lef_path)
    top = ly.cell(name)
    assert top is not None, f"KLayout found no macro {name} in {lef_path}"
    pins, labels = None, None
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.name == "li1.PIN":
            pins = li
        if info.name == "li1.LABEL":
            labels = li
    out = {}
    if pins is None:
        return out
    texts = [(s.text.string, s.text.trans.disp) for s in top.shapes(labels).each()]
    for s in top.shapes(pins).each():
        b = s.bbox()
        for t, p in texts:
            if b.contains(db.Point(p.x, p.y)):
                out.setdefault(t, []).append(b)
    return out


@pytest.fixture(scope="module")
def gdsdir(tmp_path_factory):
    return tmp_path_factory.mktemp("gds")


@pytest.mark.parametrize("name", CELLS)
def test_lef_roundtrip(name, tmp_path, gdsdir):
    text = lef.write_lef(name)
    assert text == lef.write_lef(name), "LEF output is not deterministic"
    path = tmp_path / f"{name}.lef"
    path.write_text(text)
    # our parser and KLayout's reader both accept it
    m = lef.parse_lef(text)[name]
    reg = library.cell(name)
    assert m["site"] == lef.SITE_NAME
    assert set(m["pins"]) >= set(reg["inputs"] + reg["outputs"] + ["VPWR", "VGND"])
    assert lef.check_lef_against_layout(text, name) == []
    gds, _ = build_gds(name, str(gdsdir))
    real = gds_pins(gds, name)
    kl = klayout_lef_pins(str(path), name)
    # KLayout's LEF reader labels one rect per pin; compare the pin shapes as a set
    kl_all = {b for boxes in kl.values() for b in boxes} | set(klayout_lef_pin_shapes(str(path), name))
    if reg["inputs"] or reg["outputs"]:
        assert kl_all, f"KLayout found no li1 pin shapes for {name}"
    real_m1 = gds_pins(gds, name, ln=68)
    for p in reg["inputs"] + reg["outputs"]:
        got = m["pins"][p]["layers"]
        # every signal pin is on li1; a net with internal met1 also publishes
        # that met1 (so the router may land on it instead of seeing an OBS)
        assert "li1" in got and set(got) <= {"li1", "met1"}, f"{name}.{p}: pin layers {list(got)}"
        for r in got["li1"]:
            assert db.Box(*r) in real.get(p, []), f"{name}.{p}: LEF rect {r} is not a li1 pin shape"
        for r in got.get("met1", []):
            assert db.Box(*r) in real_m1.get(p, []), f"{name}.{p}: LEF rect {r} is not a met1 pin shape"
        for r in got["li1"]:
            assert db.Box(*r) in kl_all, f"{name}.{p}: KLayout's LEF reader does not see {r}"
    # rails: met1, abutment, exactly the met1 pin shapes
    rails = gds_pins(gds, name, ln=68)
    for p in ("VPWR", "VGND"):
        assert m["pins"][p]["shape"] == "ABUTMENT"
        assert [db.Box(*r) for r in m["pins"][p]["layers"]["met1"]] == sorted(rails[p], key=lambda b: (b.left, b.bottom, b.right, b.top))


def test_tech_lef():
    t = lef.write_tech_lef()
    assert "SITE nt_dcv_site" in t and "SIZE 0.460 BY 2.380 ;" in t and "SYMMETRY Y ;" in t


def test_class_and_site():
    for name in CELLS:
        m = lef.parse_lef(lef.write_lef(name))[name]
        assert m["cls"] == lef.CLASS[library.cell(name)["cls"]]


def _move_rect(text, pin, dx_um):
    """Shift the first RECT of PIN `pin` by dx_um in x."""
    lines = text.splitlines()
    inside = False
    for i, line in enumerate(lines):
        if line.strip() == f"PIN {pin}":
            inside = True
        elif inside and line.strip().startswith("RECT"):
            v = [float(x) for x in line.split()[1:5]]
            v[0] += dx_um
            v[2] += dx_um
            lines[i] = "        RECT " + " ".join(f"{x:.3f}" for x in v) + " ;"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no RECT for pin {pin}")


@pytest.mark.parametrize("name", SIGNAL_CELLS)
def test_damaged_lef_detected(name, tmp_path):
    reg = library.cell(name)
    good = lef.write_lef(name)
    pin = reg["inputs"][0] if reg["inputs"] else reg["outputs"][0]
    bad = _move_rect(good, pin, 0.46)
    p = tmp_path / "bad.lef"
    p.write_text(bad)
    probs = lef.check_lef_against_layout(p.read_text(), name)
    assert any(f"pin {pin} li1 RECT" in s for s in probs), probs
    assert any(f"pin {pin} li1 pin shape" in s and "missing" in s for s in probs), probs


def test_damaged_lef_other_faults():
    name = "nt_dcv__inv_1"
    good = lef.write_lef(name)
    assert any("SIZE" in s for s in lef.check_lef_against_layout(good.replace("SIZE 1.380", "SIZE 1.840"), name))
    assert any("pin Y is missing" in s for s in lef.check_lef_against_layout(
        good.replace("PIN Y\n", "PIN Z\n").replace("END Y\n", "END Z\n"), name))
    assert any("OBS li1" in s for s in lef.check_lef_against_layout(
        good.replace("RECT 0.000 -0.085 1.380 0.085 ;", ""), name))
    with pytest.raises(lef.LefError, match="not a number"):
        lef.parse_lef(good.replace("RECT 0.605", "RECT 0.6x5"))
    with pytest.raises(lef.LefError, match="no END"):
        lef.parse_lef(good.split("END nt_dcv__inv_1")[0])


def test_unknown_cell():
    with pytest.raises(library.UnknownCell):
        lef.write_lef("nope_1")
    assert lef.main(["nope_1", os.devnull]) == 1


needs_or = pytest.mark.skipif(shutil.which("openroad") is None or not os.environ.get("PDK_ROOT"),
                              reason="openroad or PDK_ROOT not available")


@needs_or
def test_block_netlist_drives_every_input():
    from nesttile.pnr import smoke
    text, n, counts = smoke.block_netlist()
    assert set(counts) == set(library.names("CORE")) and all(c >= 2 for c in counts.values())
    assert n == max(2, smoke.TARGET_INSTANCES // len(counts)) * len(counts) and n >= 20
    for name in counts:
        c = library.cell(name)
        for line in text.splitlines():
            if line.strip().startswith(name + " "):
                for p in c["inputs"] + c["outputs"]:
                    assert f".{p}(" in line


@needs_or
def test_smoke_pnr(tmp_path):
    from nesttile.pnr import smoke
    res = smoke.run_smoke(str(tmp_path / "pnr"))
    assert res["logic_instances"] >= 2 * len(library.names("CORE"))
    assert os.path.isfile(res["def_path"])
    assert res["drvs"] == 0, f"{res['drvs']} DRVs, see {tmp_path}/pnr/drc.rpt"


@needs_or
def test_smoke_pnr_single_cell(tmp_path):
    """The flow itself on the simplest CORE cell (isolates flow problems from cell ones)."""
    from nesttile.pnr import smoke
    res = smoke.run_smoke(str(tmp_path / "pnr"), cells=[library.names("CORE")[0]])
    assert res["drvs"] == 0 and res["wirelength_um"] > 0


def test_smoke_rejects_non_core_cell(tmp_path):
    from nesttile.pnr import smoke
    with pytest.raises(smoke.SmokeError, match="not CORE"):
        smoke.block_netlist(cells=["fill_1"])


def test_smoke_log_without_drvs_line():
    from nesttile.pnr import smoke
    with pytest.raises(smoke.SmokeError, match="drvs"):
        smoke.parse_log("INSTANCES: 3\nLOGIC_INSTANCES: 2\nAREA_UM2: 1.0\nTotal wire length = 5 um.\n")
