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
