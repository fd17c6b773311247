"""What a test needs from the machine: tools on PATH and the process kit.

Nothing is skipped in this project: a test whose tool or kit is missing FAILS
with a message naming what is missing (`require`), and the marker
`@pytest.mark.requires(...)` (handled in the root conftest.py) does the same
before a test runs.  Names: any executable (ngspice, magic, netgen, klayout,
iverilog, verilator, openroad, sta, yosys) or "pdk" ($PDK_ROOT/$PDK present).
"""
import os
import shutil

import pytest


def missing(*what):
    """Messages for each missing item of `what` (empty list when all present)."""
    out = []
    for w in what:
        if w == "pdk":
            root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
            if not root or not pdk:
                out.append("the process kit is not set: export PDK_ROOT (and PDK, e.g. sky130A)")
            elif not os.path.isdir(os.path.join(root, pdk)):
                out.append(f"the process kit {os.path.join(root, pdk)} is not there")
        elif shutil.which(w) is None:
            out.append(f"required tool '{w}' is not on PATH")
    return out


def require(*what):
    """Fail the calling test (not skip) when a tool or the kit is missing."""
    m = missing(*what)
    if m:
        pytest.fail("; ".join(m), pytrace=False)


def requires(*what):
    """Marker form: @requires("ngspice", "pdk")."""
    return pytest.mark.requires(*what)
