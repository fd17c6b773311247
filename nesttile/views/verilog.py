"""Behavioural Verilog model of a cell, in the style of sky130_fd_sc_hd.

One module per cell, named after the cell.  The plain model has only the
logic ports; with `USE_POWER_PINS` defined the four power pins (VPWR VGND VPB
VNB) are added as inout ports, otherwise they are declared as supply nets.
Every output rail is an `assign` of the registry function; a `specify` block
carries one path per input per output.

DCVSL rails are positive-unate in every pin (A and A_N are separate pins), so
plain parallel paths `(A => Y) = (rise, fall);` are exact; for a static cell
such as the inverter the same form is used (the polarity is not needed for
(rise, fall) selection, which is by the output transition).

    python -m nesttile.views.verilog CELL OUT.v
"""
import re
import sys

from nesttile import library

DEFAULT_RISE = 0.1    # ns, placeholder until characterisation supplies numbers
DEFAULT_FALL = 0.05   # ns

_FUNC_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([~&|()]))")


CONST = {"0": "1'b0", "1": "1'b1"}     # tie cells


class VerilogViewError(ValueError):
    """Bad input for the Verilog view (unknown pin, bad delay, bad function)."""


def _check_function(cname, out, func, inputs):
    """The registry function must use only the cell's inputs and ~ & | ( )."""
    pos = 0
    text = func.rstrip()
    if text in ("0", "1") and not inputs:      # tie cells: a constant
        return
    if not text.strip():
        raise VerilogViewError(f"{cname}: output {out} has an empty function")
    while pos < len(text):
        m = _FUNC_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise VerilogViewError(
                f"{cname}: function of {out} '{func}' has an unsupported character at "
                f"position {pos}: {text[pos:pos + 10]!r} (only pin names and ~ & | ( ) are allowed)")
        if m.group(1) and m.group(1) not in inputs:
            raise VerilogViewError(
                f"{cname}: function of {out} '{func}' uses '{m.group(1)}', which is not an "
                f"input of the cell (inputs: {', '.join(inputs) or 'none'})")
        pos = m.end()


def _delays(cname, inputs, outputs, delays):
    paths = [(i, o) for o in outputs for i in inputs]
    if delays is None:
        return {p: (DEFAULT_RISE, DEFAULT_FALL) for p in paths}
    if not isinstance(delays, dict):
        raise VerilogViewError(f"{cname}: delays must be a dict {{(input, output): (rise_ns, fall_ns)}}, "
                               f"got {type(delays).__name__}")
    unknown = [k for k in delays if k not in paths]
    if unknown:
        raise VerilogViewError(f"{cname}: delays given for paths the cell does not have: "
                               f"{', '.join(map(str, unknown))} (paths: {', '.join(map(str, paths))})")
    missing = [p for p in paths if p not in delays]
    if missing:
        raise VerilogViewError(f"{cname}: delays missing for paths {', '.join(map(str, missing))}")
    out = {}
    for p in paths:
        v = delays[p]
        try:
            rise, fall = (float(x) for x in v)
        except (TypeError, ValueError):
            raise VerilogViewError(f"{cname}: delay of path {p} must be (rise_ns, fall_ns), got {v!r}") from None
        for what, x in (("rise", rise), ("fall", fall)):
            if not (x >= 0.0) or x == float("inf"):
                raise VerilogViewError(f"{cname}: {what} delay of path {p} must be a finite number >= 0 ns, got {x!r}")
        out[p] = (rise, fall)
    return out


def _fmt(x):
    s = f"{x:.4f}".rstrip("0")
    return s + "0" if s.endswith(".") else s


def write_verilog(name, delays=None):
    """Return the Verilog text of cell `name` (full or short name).

    delays: {(input, output): (rise_ns, fall_ns)} covering every path, or None
    for placeholders (0.1 ns rise, 0.05 ns fall).
    """
    c = library.cell(name)
    if c["cls"] == "SEQ":
        return write_verilog_seq(c, delays)
    cname, inputs, outputs = c["name"], c["inputs"], c["outputs"]
    bias = c.get("bias")
    outputs = [o for o in outputs if o != bias]      # the bias generator's BIAS is no logic output
    power = library.POWER_PINS
    for o in outputs:
        if o not in c["functions"]:
            raise VerilogViewError(f"{cname}: output {o} has no function in the registry")
        _check_function(cname, o, c["functions"][o], inputs)
    d = _delays(cname, inputs, outputs, delays) if (outputs and inputs) else {}

    logic = inputs + outputs + ([bias] if bias else [])
    L = ["`timescale 1ns / 1ps",
         "`default_nettype none",
         "",
         f"// {cname}: {c['cls']} cell of the {library.LIB} library (behavioural model, generated)",
         "`celldefine"]
    L.append(f"module {cname} (")
    if logic:
        L.append("    " + ", ".join(logic))
    L.append("`ifdef USE_POWER_PINS")
    L.append("    " + (", " if logic else "") + ", ".join(power))
    L.append("`endif")
    L.append(");")
    used = set()
    for o in outputs:
        used |= set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", c["functions"][o]))
    for i in inputs:
        if i in used:
            L.append(f"    input  wire {i};")
        else:
            # e.g. d2s A_N: the complementary rail drives the restoring stage
            # electrically but adds nothing to the function of legal inputs
            L.append(f"    /* verilator lint_off UNUSEDSIGNAL */ input  wire {i}; "
                     f"/* verilator lint_on UNUSEDSIGNAL */  // complementary rail, not in the function")
    for o in outputs:
        L.append(f"    output wire {o};")
    if bias:
        # the CML tail bias: an analog level on the row's bias track, no logic value
        L.append(f"    /* verilator lint_off UNUSEDSIGNAL */ inout  wire {bias}; "
                 f"/* verilator lint_on UNUSEDSIGNAL */  // CML tail bias (analog), no logic")
    L.append("    /* verilator lint_off UNUSEDSIGNAL */   // power pins carry no logic here")
    L.append("`ifdef USE_POWER_PINS")
    for p in power:
        L.append(f"    inout  wire {p};")
    L.append("`else")
    for p in power:
        kind = "supply0" if p in ("VGND", "VNB") else "supply1"
        L.append(f"    {kind} {p};")
    L.append("`endif")
    L.append("    /* verilator lint_on UNUSEDSIGNAL */")
    if outputs:
        L.append("")
        for o in outputs:
            f = CONST.get(c["functions"][o], c["functions"][o])
            L.append(f"    assign {o} = {f};")
        L.append("")
    if outputs and inputs:
        L.append("    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only")
        L.append("    specify")
        for o in outputs:
            for i in inputs:
                r, f = d[(i, o)]
                L.append(f"        ({i} => {o}) = ({_fmt(r)}, {_fmt(f)});")
        L.append("    endspecify")
        L.append("    /* verilator lint_on SPECIFYIGN */")
    L.append("endmodule")
    L.append("`endcelldefine")
    L.append("`default_nettype wire")
    return "\n".join(L) + "\n"


def write_verilog_seq(c, delays=None):
    """Behavioural model of a dual-rail flip-flop (cls SEQ): the state is sampled from the
    data pair at the active clock edge; a non-complementary pair (D == D_N) stores x.
    Specify: clock-to-output paths of both rails, and $setuphold / $width checks on the
    data rails and the clock (limits from the committed tt Liberty when given).
    delays: {"clk_q": {out: (rise, fall)}, "setup": ns, "hold": ns, "width_hi": ns,
    "width_lo": ns} or None (placeholders)."""
    cname, s = c["name"], c["seq"]
    clk, d = s["clock"], s["next_state"]
    dn = dict(c["pairs"])[d]
    q, qn = s["q"], s["qn"]
    if set(c["inputs"]) != {clk, d, dn} or set(c["outputs"]) != {q, qn}:
        raise VerilogViewError(f"{cname}: sequential model needs inputs {clk} {d} {dn} and outputs {q} {qn}")
    dl = delays or {}
    cq = dl.get("clk_q", {})
    power = library.POWER_PINS
    edge = "posedge" if s["edge"] == "rising" else "negedge"
    L = ["`timescale 1ns / 1ps",
         "`default_nettype none",
         "",
         f"// {cname}: {c['cls']} cell of the {library.LIB} library (behavioural model, generated)",
         "`celldefine",
         f"module {cname} (",
         "    " + ", ".join(c["inputs"] + c["outputs"]),
         "`ifdef USE_POWER_PINS",
         "    , " + ", ".join(power),
         "`endif",
         ");"]
    for i in c["inputs"]:
        L.append(f"    input  wire {i};")
    for o in c["outputs"]:
        L.append(f"    output wire {o};")
    L.append("    /* verilator lint_off UNUSEDSIGNAL */   // power pins carry no logic here")
    L.append("`ifdef USE_POWER_PINS")
    for p in power:
        L.append(f"    inout  wire {p};")
    L.append("`else")
    for p in power:
        L.append(f"    {'supply0' if p in ('VGND', 'VNB') else 'supply1'} {p};")
    L.append("`endif")
    L.append("    /* verilator lint_on UNUSEDSIGNAL */")
    L.append(f"    reg {s['state'][0]};")
    L.append(f"    always @({edge} {clk})")
    L.append(f"        {s['state'][0]} <= ({d} === 1'b1 && {dn} === 1'b0) ? 1'b1 :")
    L.append(f"              ({d} === 1'b0 && {dn} === 1'b1) ? 1'b0 : 1'bx;")
    L.append(f"    assign {q} = {s['state'][0]};")
    L.append(f"    assign {qn} = ~{s['state'][0]};")
    L.append("")
    L.append("    /* verilator lint_off SPECIFYIGN */   // timing paths and checks: for event simulators only")
    L.append("    specify")
    for o, pol in ((q, "+:"), (qn, "+:")):     # "-:" for Q_N would be exact; yosys cannot parse it
        r, f = cq.get(o, (DEFAULT_RISE, DEFAULT_FALL))
        L.append(f"        ({edge} {clk} => ({o} {pol} {d})) = ({_fmt(r)}, {_fmt(f)});")
    L.append("`ifndef __ICARUS__   // timing checks: Icarus ignores them (with a warning each)")
    for x in (d, dn):
        L.append(f"        $setuphold({edge} {clk}, {x}, {_fmt(dl.get('setup', 0.0))}, {_fmt(dl.get('hold', 0.0))});")
    L.append(f"        $width(posedge {clk}, {_fmt(dl.get('width_hi', 0.0))});")
    L.append(f"        $width(negedge {clk}, {_fmt(dl.get('width_lo', 0.0))});")
    L.append("`endif")
    L.append("    endspecify")
    L.append("    /* verilator lint_on SPECIFYIGN */")
    L += ["endmodule", "`endcelldefine", "`default_nettype wire"]
    return "\n".join(L) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m nesttile.views.verilog CELL OUT.v", file=sys.stderr)
        return 2
    try:
        text = write_verilog(argv[0])
    except (library.UnknownCell, VerilogViewError) as e:
        print(f"error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 1
    try:
        with open(argv[1], "w") as f:
            f.write(text)
    except OSError as e:
        print(f"error: cannot write {argv[1]}: {e.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
