"""KLayout sky130A_mr.drc deck in batch, counted from its lyrdb report."""
import os
import xml.etree.ElementTree as ET

from .tools import SignoffError, kit_file, require_cell, run


class KlayoutDrcError(SignoffError):
    pass


# all rule groups on; the deck's defaults switch every group off and check nothing
FLAGS = dict(feol="true", beol="true", offgrid="true", floating_met="true", thr="1")


def drc(gds, top, workdir, timeout=600):
    """Kit KLayout deck on top -> dict(count=int, rules={category: nitems})."""
    gds = require_cell(gds, top)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    report = os.path.join(workdir, f"{top}.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    cmd = ["klayout", "-b", "-r", kit_file("libs.tech", "klayout", "drc", "sky130A_mr.drc"),
           "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"top_cell={top}"]
    for k, v in FLAGS.items():
        cmd += ["-rd", f"{k}={v}"]
    run(cmd, cwd=workdir, timeout=timeout, name="klayout_drc")
    if not os.path.isfile(report):
        raise KlayoutDrcError(f"KLayout DRC wrote no report {report} (see {workdir}/klayout_drc.stdout)")
    return count_report(report)


def count_report(report):
    """Items per category in a lyrdb file -> dict(count, rules)."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise KlayoutDrcError(f"cannot parse report {report}: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise KlayoutDrcError(f"{report} is not a KLayout report database")
    rules = {}
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return dict(count=sum(rules.values()), rules=rules)
