"""Single-rail synthesis with yosys onto a gate set each of whose gates is one of our
DCVSL functions with free inversions.

yosys: read the RTL, `proc` (latches refused), flatten, coarse synthesis, `dfflegalize`
to positive-edge flops without enable or reset ($_DFF_P_: enables and synchronous resets
become logic in front of the flop; asynchronous resets, latches and negative-edge flops
are refused), then `abc -g` with the gate list GATES.  ABC is given only this gate list
(its built-in single-rail gate library), never our dual-rail Liberty.  Output: yosys JSON.

Gate -> our cell (inv = output rails swapped; ~x = that input's rails swapped):
  AND and2(A,B)   NAND ~and2   OR ~and2(~A,~B)   NOR and2(~A,~B)   ANDNOT and2(A,~B)
  ORNOT ~and2(~A,B)   XOR xor2   XNOR ~xor2   MUX mux2(S; D0=A, D1=B)   NMUX ~mux2
  AOI3 ~ao21(A,B;C)   OAI3 ao21(~A,~B;~C)   NOT / BUF: no cell (a rail swap / the same pair)
"""
import json
import os
import shutil
import subprocess

GATES = "AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX,NMUX,AOI3,OAI3"

# yosys cell -> (our function, [(our pin, yosys pin, input inverted)], output inverted)
CELLMAP = {
    "$_AND_": ("and2", [("A", "A", False), ("B", "B", False)], False),
    "$_NAND_": ("and2", [("A", "A", False), ("B", "B", False)], True),
    "$_OR_": ("and2", [("A", "A", True), ("B", "B", True)], True),
    "$_NOR_": ("and2", [("A", "A", True), ("B", "B", True)], False),
    "$_ANDNOT_": ("and2", [("A", "A", False), ("B", "B", True)], False),
    "$_ORNOT_": ("and2", [("A", "A", True), ("B", "B", False)], True),
    "$_XOR_": ("xor2", [("A", "A", False), ("B", "B", False)], False),
    "$_XNOR_": ("xor2", [("A", "A", False), ("B", "B", False)], True),
    "$_MUX_": ("mux2", [("S", "S", False), ("D0", "A", False), ("D1", "B", False)], False),
    "$_NMUX_": ("mux2", [("S", "S", False), ("D0", "A", False), ("D1", "B", False)], True),
    "$_AOI3_": ("ao21", [("A1", "A", False), ("A2", "B", False), ("B1", "C", False)], True),
    "$_OAI3_": ("ao21", [("A1", "A", True), ("A2", "B", True), ("B1", "C", True)], False),
}
PASS = {"$_NOT_": True, "$_BUF_": False}     # output = input, inverted or not
FLOP = "$_DFF_P_"


class SynthError(RuntimeError):
    """Bad input for synthesis (unsupported construct, latch, unknown module, tool missing)."""


def _need(tool):
    if shutil.which(tool) is None:
        raise SynthError(f"{tool} not found on PATH")


def _ylog_error(text):
    lines = [l for l in text.splitlines() if "ERROR" in l or "error" in l.lower()[:12]]
    return lines[-1].strip() if lines else text.strip().splitlines()[-1] if text.strip() else "(no output)"


def yosys_script(rtl_files, top, out_json):
    reads = "\n".join(f"read_verilog -sv {os.path.abspath(f)}" for f in rtl_files)
    return f"""{reads}
hierarchy -check -top {top}
proc
flatten
opt_clean
select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$_DLATCH_* t:$_SR_*
select -assert-none t:$adff t:$adffe t:$dffsr t:$dffsre t:$aldff t:$aldffe
synth -top {top} -flatten -nofsm -run coarse:fine
opt -full
techmap
opt -fast
select -assert-none t:$_DFF_N* t:$_DFFE_N* t:$_SDFF_N* t:$_SDFFE_N* t:$_SDFFCE_N* t:$_DLATCH*
dfflegalize -cell $_DFF_P_ x
abc -g {GATES}
opt_clean -purge
setundef -undriven -zero
write_json {os.path.abspath(out_json)}
stat
"""


EXPLAIN = [
    ("t:$dlatch", "the design infers a latch (an incompletely assigned always block): not supported"),
    ("t:$adff", "asynchronous reset / set flops are not supported (use a synchronous reset)"),
    ("t:$_DFF_N", "negative-edge flops are not supported (the library has a positive-edge flop only)"),
    ("hierarchy", None),
]


def synthesize(rtl_files, top, workdir):
    """Run yosys; return (json dict, log path)."""
    _need("yosys")
    for f in rtl_files:
        if not os.path.isfile(f):
            raise SynthError(f"RTL file not found: {f}")
    os.makedirs(workdir, exist_ok=True)
    js = os.path.join(workdir, f"{top}_sr.json")
    ys = os.path.join(workdir, "synth.ys")
    with open(ys, "w") as f:
        f.write(yosys_script(rtl_files, top, js))
    log = os.path.join(workdir, "synth.log")
    r = subprocess.run(["yosys", "-q", "-l", log, "-s", ys], capture_output=True, text=True)
    if r.returncode != 0:
        text = (r.stdout + r.stderr)
        msg = _ylog_error(text)
        for key, why in EXPLAIN:
            if key in msg and why:
                msg = f"{why} [{msg}]"
                break
        raise SynthError(f"yosys could not synthesise {top} from {', '.join(rtl_files)}: {msg} (log {log})")
    with open(js) as f:
        return json.load(f), log
