"""Specify delays for the Verilog models, read from the committed tt Liberty
(lib/), so the Verilog view is a deterministic function of committed files.
Reference point: the middle slew and load of the NLDM grid."""
import os

from nesttile import library
from nesttile.views.liberty import LibertyError, lib_name, read_liberty_value

REF = (2, 2)       # index into (input transition, output load): 0.15 ns, 5 fF


def delays_for(name):
    c = library.cell(name)
    if not (c["inputs"] and c["outputs"]):
        return None
    lname = lib_name("tt")
    if c["cls"] in library.CML_CLASSES:       # the CML cells' own library (nesttile.views.cmllib)
        lname = lname.replace(f"{library.LIB}_", f"{library.LIB}_cml_", 1)
    path = os.path.join(library.ROOT, "lib", f"{lname}.lib")
    if not os.path.exists(path):
        return None
    text = open(path).read()
    if c["cls"] == "SEQ":
        return seq_delays(c, text)
    out = {}
    try:
        for o in c["outputs"]:
            for i in c["inputs"]:
                r = read_liberty_value(text, c["name"], o, i, "cell_rise", *REF)
                f = read_liberty_value(text, c["name"], o, i, "cell_fall", *REF)
                out[(i, o)] = (round(r, 3), round(f, 3))
    except LibertyError:
        return None          # cell not characterised yet: placeholders
    return out


def seq_delays(c, text):
    """Flip-flop: clock-to-output of both rails at REF, and the scalar setup / hold / pulse
    width limits (worst of the data edges) for the $setuphold / $width checks."""
    from nesttile.views.liberty import parse_liberty
    clk, d = c["seq"]["clock"], c["seq"]["next_state"]
    try:
        cq = {o: (round(read_liberty_value(text, c["name"], o, clk, "cell_rise", *REF), 3),
                  round(read_liberty_value(text, c["name"], o, clk, "cell_fall", *REF), 3))
              for o in c["outputs"]}
    except LibertyError:
        return None
    cg = parse_liberty(text).find("cell", c["name"])[0]
    lim = {}
    for pin in cg.groups:
        if pin.name != "pin" or pin.args[0] not in (clk, d):
            continue
        for t in pin.find("timing"):
            tt = t.attrs.get("timing_type", "").strip('"')
            vals = {}
            for tn in ("rise_constraint", "fall_constraint"):
                for tab in t.find(tn):
                    vals[tn] = float(tab.complex["values"][0][0].split(",")[0])
            if tt == "setup_rising":
                lim["setup"] = round(max(vals.values()), 3)
            elif tt == "hold_rising":
                lim["hold"] = round(max(vals.values()), 3)
            elif tt == "min_pulse_width":
                lim["width_hi"] = round(vals["rise_constraint"], 3)
                lim["width_lo"] = round(vals["fall_constraint"], 3)
    return dict(clk_q=cq, **lim)
