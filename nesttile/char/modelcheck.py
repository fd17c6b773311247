"""Model-validity check of every transistor size the library uses.

Our simulation decks set `ng_nomodcheck` (the BSIM4 parameter check of every
bin costs load time), which also hides a model bin whose parameters are
invalid at a corner: ngspice then simulates it anyway and the results are
non-physical.  Example found this way: pfet_01v8_hvt W 0.42 at ss, bin
phighvt_model.46 (L 0.25-0.5 um), `Fatal: Dsub = -0.139631 is negative`.

This module collects every (device, w, l) from the hand-written CDL files
(`devices()`), simulates each one alone at every corner with the checks ON
(one operating point per device, so one fatal bin cannot hide the next), and
reports each size whose model ngspice rejects ("Fatal" in the log).  It also
checks what no parameter check sees: at the corner's VDD the on-current must
be lower at ss than at tt (a slow corner that is faster is not a model one
can sign off on).

    python -m nesttile.char.modelcheck [--out build/res/models/check.json] [CDL ...]
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import tempfile

from nesttile import library
from .models import CORNERS, ModelError, model_include

DEV = re.compile(r"^X\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+(.*)$", re.I)


class CheckError(RuntimeError):
    """The check cannot run (no CDL, no ngspice, no models)."""


def devices(paths):
    """{(model, w, l): [cell:instance, ...]} from CDL files (4-terminal X cards)."""
    out = {}
    for p in paths:
        try:
            text = open(p).read()
        except OSError as e:
            raise CheckError(f"cannot read {p}: {e.strerror}") from None
        text = re.sub(r"\n\+", " ", text)
        cell = None
        for line in text.splitlines():
            w = line.split()
            if w and w[0].lower() == ".subckt":
                cell = w[1]
            m = DEV.match(line.strip())
            if not m:
                continue
            par = dict(kv.split("=", 1) for kv in m.group(2).split() if "=" in kv)
            if "w" not in par or "l" not in par:
                raise CheckError(f"{p}: device line without w= and l=: {line.strip()}")
            key = (m.group(1).lower(), float(par["w"]), float(par["l"]))
            out.setdefault(key, []).append(f"{cell}:{w[0]}")
    return out


def _deck(model, w, l, corner, vgs_on):
    _, vdd, temp, _ = CORNERS[corner]
    p = "pfet" in model
    # drain at the far rail, gate on, source and body at their rails
    if p:
        bias = f"Vs s 0 {vdd}\nVd d 0 0\nVg g 0 {vdd - vgs_on * vdd:g}\nXq d g s s {model} w={w} l={l}"
    else:
        bias = f"Vs s 0 0\nVd d 0 {vdd}\nVg g 0 {vgs_on * vdd:g}\nXq d g s s {model} w={w} l={l}"
    return "\n".join([f"* model check {model} w={w} l={l} {corner}",
                      f'.include "{model_include(corner)}"', f".temp {temp:g}", bias,
                      ".control", "op", "print abs(i(vd))", "quit", ".endc", ".end"]) + "\n"


def measure(model, w, l, corner, workdir):
    """(fatal messages, on-current in A or None) of one device at one corner, checks on."""
    path = os.path.join(workdir, f"{model}_{w}_{l}_{corner}.spice")
    with open(path, "w") as f:
        f.write(_deck(model, w, l, corner, 1.0))
    try:
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir, capture_output=True,
                           text=True, timeout=120, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice timed out on {path}") from None
    log = r.stdout + r.stderr
    fatal = sorted(set(x.strip() for x in log.splitlines() if x.strip().lower().startswith("fatal")))
    m = re.search(r"abs\(i\(vd\)\)\s*=\s*([-+0-9.eE]+)", log)
    return fatal, (float(m.group(1)) if m else None)


def check(paths=None, corners=tuple(CORNERS)):
    """Result dict: ok, one row per (model, w, l) with the fatals and on-currents per corner."""
    paths = paths or sorted(glob.glob(os.path.join(library.ROOT, "cells", "*", "*.cdl")))
    if not paths:
        raise CheckError("no CDL files to check")
    devs = devices(paths)
    if not devs:
        raise CheckError(f"no sky130_fd_pr devices found in {len(paths)} CDL file(s)")
    for c in corners:
        if c not in CORNERS:
            raise CheckError(f"unknown corner '{c}' (known: {', '.join(CORNERS)})")
    rows, problems = [], []
    # .spiceinit of its own: the checks stay on (no ng_nomodcheck)
    with tempfile.TemporaryDirectory(prefix="nt_modelcheck_") as wd:
        with open(os.path.join(wd, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\n")
        for (model, w, l), users in sorted(devs.items()):
            row = dict(model=model, w=w, l=l, used_by=users, fatal={}, ion={})
            for c in corners:
                fatal, ion = measure(model, w, l, c, wd)
                row["fatal"][c], row["ion"][c] = fatal, ion
                if fatal:
                    problems.append(f"{model} w={w} l={l} at {c}: {'; '.join(fatal)} (used by {', '.join(users[:4])}"
                                    f"{' ...' if len(users) > 4 else ''})")
                elif ion is None:
                    problems.append(f"{model} w={w} l={l} at {c}: no operating point")
            if "tt" in corners and "ss" in corners and not row["fatal"]["ss"] and not row["fatal"]["tt"] \
                    and None not in (row["ion"]["tt"], row["ion"]["ss"]) and row["ion"]["ss"] >= row["ion"]["tt"]:
                problems.append(f"{model} w={w} l={l}: on-current at ss ({row['ion']['ss'] * 1e6:.2f} uA) is not "
                                f"below tt ({row['ion']['tt'] * 1e6:.2f} uA): not a usable slow corner")
            rows.append(row)
    return dict(ok=not problems, problems=problems, devices=rows, cdl=[os.path.relpath(p, library.ROOT) for p in paths])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nesttile.char.modelcheck")
    ap.add_argument("cdl", nargs="*", help="CDL files (default: every cells/*/*.cdl)")
    ap.add_argument("--out", default=None, help="write the result as JSON")
    a = ap.parse_args(argv)
    try:
        res = check(a.cdl or None)
    except (CheckError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if a.out:
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        with open(a.out, "w") as f:
            json.dump(res, f, indent=1)
    for r in res["devices"]:
        cols = []
        for c in r["ion"]:
            if r["fatal"][c]:
                cols.append(f"{c}: FATAL")
            elif r["ion"][c] is None:
                cols.append(f"{c}: no op")
            else:
                cols.append(f"{c}: {r['ion'][c] * 1e6:.2f} uA")
        print(f"{r['model']:30s} w={r['w']:<5g} l={r['l']:<5g} " + " ".join(cols) + f"  ({len(r['used_by'])} devices)")
    for p in res["problems"]:
        print(f"PROBLEM {p}")
    print("model check:", "PASS" if res["ok"] else "FAIL")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
