"""Stated structural test for cells with no devices (tap, fill), where netgen
has nothing to compare: the extracted netlist must have no devices, and its
ports must show exactly the well ties the registry states.

tap : VPWR tied to VPB (n+ tap) and VGND tied to VNB (p+ tap), VPWR != VGND,
      so Magic merges each pair into one port: two ports, one per pair.
fill: no ties at all: four distinct ports.
"""
import re

from .. import library

TIES = {"WELLTAP": [("VPWR", "VPB"), ("VGND", "VNB")], "SPACER": []}


def check(name, spice):
    c = library.cell(name)
    if c["cls"] not in TIES:
        return [f"{name}: no structural test defined for class {c['cls']}"]
    txt = open(spice).read()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", txt, re.M)
    if not m:
        return [f"{name}: no .subckt in {spice}"]
    ports = set(m.group(1).split())
    probs = []
    if re.search(r"^X", txt, re.M):
        probs.append("extracted netlist has devices")
    groups = [set(g) for g in TIES[c["cls"]]]
    tied = set().union(*groups) if groups else set()
    for p in library.POWER_PINS:
        if p not in tied:
            groups.append({p})
    for g in groups:
        hit = g & ports
        if len(hit) != 1:
            probs.append(f"expected exactly one port for the tied group {sorted(g)}, got {sorted(hit)}")
    extra = ports - set(library.POWER_PINS)
    if extra:
        probs.append(f"unexpected ports {sorted(extra)}")
    if len(ports) != len(groups):
        probs.append(f"expected {len(groups)} distinct supply nets, extracted ports {sorted(ports)}")
    return probs
