"""Magic batch runs: full-style DRC, LVS extraction, R+C extraction."""
import os
import re

from .tools import SignoffError, kit_file, require_cell, run

TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tcl")


class MagicError(SignoffError):
    pass


def _magic(script, gds, top, workdir, timeout, **env):
    gds = require_cell(gds, top)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    rc = kit_file("libs.tech", "magic", "sky130A.magicrc")
    name = os.path.splitext(script)[0]
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(TCL, script)],
              cwd=workdir, timeout=timeout, name=f"magic_{name}",
              env=dict(GDS=gds, TOP=top, **env))
    _check_bbox(out, top, workdir, name)
    return out


def _check_bbox(out, top, workdir, name):
    m = re.search(r"^BBOX: (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", out, re.M)
    if not m:
        raise MagicError(f"magic {name}: no BBOX line for {top} (see {workdir}/magic_{name}.stdout)")
    x1, y1, x2, y2 = map(int, m.groups())
    if (x1, y1, x2, y2) == (0, 0, 1, 1) or x2 - x1 <= 1 or y2 - y1 <= 1:
        raise MagicError(f"magic {name}: loaded cell {top} is empty (box {x1} {y1} {x2} {y2})")


def drc(gds, top, workdir, timeout=300):
    """Magic drc(full) on a flattened copy of top -> dict(count=int, rules={message: nboxes})."""
    out = _magic("drc.tcl", gds, top, workdir, timeout)
    m = re.search(r"^DRC_COUNT: (\d+)\s*$", out, re.M)
    if not m:
        raise MagicError(f"magic drc: no DRC_COUNT line for {top} (see {workdir}/magic_drc.stdout)")
    rules = {}
    for n, msg in re.findall(r"^RULE: (\d+) (.*)$", out, re.M):
        rules[msg.strip()] = rules.get(msg.strip(), 0) + int(n)
    return dict(count=int(m.group(1)), rules=rules)


def _extract(script, suffix, gds, top, workdir, timeout):
    spice = os.path.join(os.path.abspath(workdir), f"{top}.{suffix}.spice")
    if os.path.exists(spice):
        os.remove(spice)
    _magic(script, gds, top, workdir, timeout, OUT=spice)
    if not os.path.isfile(spice):
        raise MagicError(f"magic {script}: {spice} was not written")
    subckt_ports(spice, top)           # the netlist must define the top cell
    return spice


def extract_lvs(gds, top, workdir, timeout=300):
    """ext2spice lvs netlist of top; .ext files land in workdir. Returns the spice path."""
    return _extract("extract_lvs.tcl", "lvs", gds, top, workdir, timeout)


def extract_rc(gds, top, workdir, timeout=300):
    """R+C (extresist) netlist of top; ports keep their names. Returns the spice path."""
    return _extract("extract_rc.tcl", "pexrc", gds, top, workdir, timeout)


def subckt_ports(spice_path, name):
    """Port names of `.subckt name ...` in spice_path (continuation lines joined)."""
    with open(spice_path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise MagicError(f"no .subckt {name} in {spice_path}")
