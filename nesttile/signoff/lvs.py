"""netgen LVS, judged from its JSON and text reports (never from its exit code)."""
import json
import os

from .tools import SignoffError, kit_file, need_file, run


class LvsError(SignoffError):
    pass


def lvs(layout_spice, layout_top, ref_netlist, ref_top, workdir, timeout=300):
    """Compare layout_top in layout_spice with ref_top in ref_netlist.

    Returns dict(match=bool, reasons=[...]); reasons is empty exactly when match is True."""
    a = need_file(layout_spice, "layout netlist")
    b = need_file(ref_netlist, "reference netlist")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    out_txt = os.path.join(workdir, "lvs.out")
    out_json = os.path.join(workdir, "lvs.json")
    for p in (out_txt, out_json):
        if os.path.exists(p):
            os.remove(p)
    setup = kit_file("libs.tech", "netgen", "sky130A_setup.tcl")
    run(["netgen", "-batch", "lvs", f"{a} {layout_top}", f"{b} {ref_top}", setup, out_txt, "-json"],
        cwd=workdir, timeout=timeout, name="netgen")
    for p in (out_txt, out_json):
        if not os.path.isfile(p):
            raise LvsError(f"netgen wrote no {p} (see {workdir}/netgen.stdout)")
    with open(out_json) as f:
        try:
            report = json.load(f)
        except json.JSONDecodeError as e:
            raise LvsError(f"cannot parse {out_json}: {e}") from None
    with open(out_txt, errors="replace") as f:
        text = f.read()
    reasons = json_reasons(report, layout_top, ref_top) + text_reasons(text)
    return dict(match=not reasons, reasons=reasons)


def json_reasons(report, layout_top, ref_top):
    """Mismatch reasons from netgen's -json list; its last element is the top cell."""
    if not isinstance(report, list) or not report or not isinstance(report[-1], dict):
        return ["netgen JSON report is empty or malformed"]
    top = report[-1]
    reasons = []
    if top.get("name") != [layout_top, ref_top]:
        reasons.append(f"last JSON entry is {top.get('name')}, not [{layout_top}, {ref_top}]")
    for key in ("badnets", "badelements"):
        if key not in top:
            reasons.append(f"JSON has no {key!r} entry")
        elif top[key]:
            reasons.append(f"{key}: {top[key]}")
    if "properties" in top:
        reasons.append(f"property errors: {top['properties']}")
    pins = top.get("pins")
    if not pins or len(pins) != 2:
        reasons.append("JSON has no pin lists")
    else:
        if pins[0] != pins[1]:
            reasons.append(f"pins differ: layout {pins[0]} vs reference {pins[1]}")
        if any("(no matching pin)" in p for side in pins for p in side):
            reasons.append("unmatched pins")
        if not pins[0]:
            reasons.append("circuits have no pins")
    for key in ("devices", "nets"):
        v = top.get(key)
        if not v or len(v) != 2:
            reasons.append(f"JSON has no {key} counts")
        elif _norm(v[0]) != _norm(v[1]):
            reasons.append(f"{key} differ: layout {v[0]} vs reference {v[1]}")
    return reasons


def _norm(v):
    """Device lists compare regardless of order; net counts as they are."""
    return sorted(map(str, v)) if isinstance(v, list) else v


def text_reasons(text):
    """Mismatch reasons from netgen's text report (a W mismatch still 'matches uniquely')."""
    reasons = []
    lines = text.splitlines()
    results = []
    for i, line in enumerate(lines):
        if line.startswith("Final result:"):
            rest = line.split(":", 1)[1].strip()
            if not rest and i + 1 < len(lines):
                rest = lines[i + 1].strip()
            results.append(rest)
    if not results:
        reasons.append("no 'Final result:' in netgen report")
    elif results[-1] != "Circuits match uniquely.":
        reasons.append(f"final result: {results[-1]}")
    if "Property errors were found." in text:
        reasons.append("Property errors were found.")
    return reasons
