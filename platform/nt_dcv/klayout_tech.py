"""Write the nt_dcv KLayout technology template for ORFS (`KLAYOUT_TECH_FILE`) at run time
from the kit's own sky130A.lyt, read in place from $PDK_ROOT/$PDK (never copied into the
repository): its LEF/DEF reader options get the kit's layer map file (sky130A.map) so
ORFS `finish` (def2stream) maps met1 ... met5, vias, pins and labels to the kit's GDS
numbers; ORFS's generate_klayout_tech.py then fills in the LEF files as for any platform.
Standard library only (ORFS's own Python runs it from config.mk).

    python3 klayout_tech.py OUT.lyt
"""
import os
import re
import sys


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    tech = os.path.join(root, pdk, "libs.tech", "klayout", "tech")
    lyt, lmap = os.path.join(tech, f"{pdk}.lyt"), os.path.join(tech, f"{pdk}.map")
    for p in (lyt, lmap):
        if not os.path.isfile(p):
            print(f"error: kit file {p} not found", file=sys.stderr)
            return 1
    text = open(lyt).read()
    text = re.sub(r"<name>[^<]*</name>", "<name>nt_dcv</name>", text, count=1)
    lefdef = re.search(r"<lefdef>.*?</lefdef>", text, re.S)
    if not lefdef or "<lef-files>" not in lefdef.group(0):
        print(f"error: {lyt} has no <lefdef> reader options with <lef-files>", file=sys.stderr)
        return 1
    block = re.sub(r"<map-file\s*/>|<map-file>.*?</map-file>", "", lefdef.group(0))
    block = block.replace("<lef-files>", f"<map-file>{lmap}</map-file>\n   <lef-files>", 1)
    text = text[:lefdef.start()] + block + text[lefdef.end():]
    os.makedirs(os.path.dirname(os.path.abspath(argv[0])), exist_ok=True)
    with open(argv[0], "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
