"""The ORFS platform platform/nt_dcv as a user meets it: a design config copied out of the
repository works with NT_ROOT and fails with a message naming NT_ROOT without it; the KLayout
tech file `finish` needs is generated at run time from the kit's (never committed)."""
import os
import shutil
import subprocess

from nesttile import library

FLOW_HOME = os.environ.get("FLOW_HOME", "")


def _make(cfg, *args):
    assert os.path.isdir(FLOW_HOME), "FLOW_HOME (OpenROAD-flow-scripts flow directory) is not set"
    return subprocess.run(["make", "-s", "-C", FLOW_HOME, f"DESIGN_CONFIG={cfg}", *args,
                           "print-PLATFORM_DIR", "print-KLAYOUT_TECH_FILE", "print-CTS_BUF_CELL"],
                          capture_output=True, text=True)


def test_copied_config_needs_nt_root(tmp_path):
    for d in ("block", "gcd"):
        cfg = tmp_path / f"{d}_config.mk"
        shutil.copy(os.path.join(library.ROOT, "platform", "nt_dcv", d, "config.mk"), cfg)
        r = _make(str(cfg))
        assert r.returncode != 0 and "NT_ROOT" in (r.stdout + r.stderr)
        r = _make(str(cfg), f"NT_ROOT={library.ROOT}")
        assert r.returncode == 0, r.stdout + r.stderr
        assert f"PLATFORM_DIR: {library.ROOT}/platform/nt_dcv" in r.stdout
        assert "CTS_BUF_CELL: nt_dcv__buf_4" in r.stdout


def test_klayout_tech_from_the_kit(tmp_path):
    out = tmp_path / "nt.lyt"
    r = subprocess.run(["python3", os.path.join(library.ROOT, "platform", "nt_dcv", "klayout_tech.py"), str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    kit = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech")
    assert f"<map-file>{kit}/" in text and "<lef-files>" in text and "<name>nt_dcv</name>" in text
    # a kit without the file: a clear error
    r = subprocess.run(["python3", os.path.join(library.ROOT, "platform", "nt_dcv", "klayout_tech.py"), str(out)],
                       capture_output=True, text=True, env=dict(os.environ, PDK="no_such_pdk"))
    assert r.returncode != 0 and "not found" in r.stderr
    assert not [f for f in os.listdir(os.path.join(library.ROOT, "platform", "nt_dcv")) if f.endswith(".lyt")]
