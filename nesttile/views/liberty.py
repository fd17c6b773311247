"""Liberty (.lib) view of the characterised library, and a small Liberty reader.

    write_liberty(results_by_cell, corner) -> str
    read_liberty_value(lib_text, cell, pin, related, table, i, j) -> float
    compare_liberty(a_text, b_text, tol) -> [difference dicts]
    parse_liberty(text) -> Group tree

`results_by_cell`: {cell name: result of nesttile.char.characterize(...)}, each
with an added 'area' (um^2) or 'width' (um; area = width x row height 2.38 um).
Cells without outputs (tap, fill) need only 'area'/'width' (the rest of the
result is optional for them).

Conventions (as in sky130_fd_sc_hd): units 1ns / 1pF / 1V / 1mA / 1nW / 1kohm,
internal energy in pJ (= V x pF), delay thresholds 50 %, slew 20-80 % with
slew_derate_from_library 1, NLDM tables index_1 = input transition,
index_2 = total output capacitance, switching_power_split_model convention for
internal power (see nesttile.char.char).

Dual rail: each rail is a separate pin with its own function; each pin of a
complementary pair carries `complementary_pin : "<other rail>"` (a standard
Liberty pin attribute; OpenSTA 3.1 reads the library without any message).
Arcs: every output rail is timed from BOTH rails of every input pair its
function depends on (a DCVSL rail falls through the complement tree), with
the timing_sense of the characterisation: read off the function over the
legal (complementary) input states for the true rail, the opposite for the
complement rail (and2: A -> Y positive_unate, A_N -> Y negative_unate; xor2:
non_unate); a static inverter is negative_unate.  Every table entry is the
WORST value over every sensitising side state at that point (no `when`
arcs); the library header says so, and each timing group carries the states
and their delays at the reference point as a comment.  The resolve time (input pair 50 % -> both output rails past 50 %,
worst arc, at the reference point) is the user-defined cell attribute
`resolve_time` (declared with `define (resolve_time, cell, float)`), and its
reference point the string attribute `resolve_time_ref`.

Cells with no outputs get area, pg_pins, `dont_use : true`, `dont_touch :
true` and is_tap_cell / is_filler_cell / is_decap_cell as fits their class.

Formatting is deterministic: cells, pins and arcs in registry order, numbers
with 10 decimals.
"""
import os
import math
import re

from nesttile import library

ROW_HEIGHT = 2.38     # um
SIGNOFF_NOTE = ("Timing: every output rail is timed from both rails of every input pair it depends on; "
                "timing_sense from the legal (complementary) input states. Every table value is the worst "
                "over all sensitising side states at that point (no state-dependent when arcs); re-checked "
                "by nesttile.recheck (own decks) within 10 %.")
DECIMALS = 10


class LibertyError(ValueError):
    """Bad input for the Liberty writer / reader (missing data, bad table, no such entry)."""


# ---------------------------------------------------------------- writer

def _num(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(x):
        raise LibertyError(f"{what}: not finite: {x!r}")
    s = f"{x:.{DECIMALS}f}"
    return "0.0000000000" if s.lstrip("-") == "0.0000000000" else s


def _liberty_function(f):
    s = re.sub(r"\s+", "", f).replace("~", "!")
    if not re.fullmatch(r"[A-Za-z0-9_!&|()]+", s):
        raise LibertyError(f"function '{f}' has characters outside pin names and ~ & | ( )")
    return s


def lib_name(corner):
    from nesttile.char.models import CORNERS
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return f"{library.LIB}_{CORNERS[corner][3]}"


def _area(cname, r):
    if "area" in r and r["area"] is not None:
        a = r["area"]
        what = "area"
    elif "width" in r and r["width"] is not None:
        a = r["width"]
        what = "width"
    else:
        raise LibertyError(f"{cname}: results need 'area' (um^2) or 'width' (um)")
    try:
        a = float(a)
    except (TypeError, ValueError):
        raise LibertyError(f"{cname}: {what} is not a number: {a!r}") from None
    if not math.isfinite(a) or a <= 0:
        raise LibertyError(f"{cname}: {what} must be > 0, got {a!r}")
    return a if what == "area" else a * ROW_HEIGHT


def _table(out, indent, name, template, slews, loads, values, what):
    if (not isinstance(values, (list, tuple)) or len(values) != len(slews)
            or any(not isinstance(row, (list, tuple)) or len(row) != len(loads) for row in values)):
        raise LibertyError(f"{what}: table {name} must be {len(slews)} x {len(loads)} "
                           f"(slews x loads), got {values!r:.80}")
    p = " " * indent
    out.append(f'{p}{name} ("{template}") {{')
    out.append(f'{p}    index_1 ("{", ".join(_num(s, what) for s in slews)}");')
    out.append(f'{p}    index_2 ("{", ".join(_num(c, what) for c in loads)}");')
    rows = [", ".join(_num(v, f"{what} {name}") for v in row) for row in values]
    out.append(f'{p}    values ("' + f'", \\\n{p}            "'.join(rows) + '");')
    out.append(f"{p}}}")


def _comment(text):
    return "/* " + text.replace("*/", "* /") + " */"


def _pg_pins(out):
    for name, typ, extra in (("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
                             ("VNB", "pwell", 'physical_connection : "device_layer";'),
                             ("VPB", "nwell", 'physical_connection : "device_layer";'),
                             ("VPWR", "primary_power", 'related_bias_pin : "VPB";')):
        out.append(f'        pg_pin ("{name}") {{')
        out.append(f'            pg_type : "{typ}";')
        out.append(f"            {extra}")
        out.append(f'            voltage_name : "{name}";')
        out.append("        }")


def _cell(out, c, r, corner, axes):
    cname = c["name"]
    if c["cls"] == "SEQ":
        from nesttile.views.liberty_seq import seq_cell
        return seq_cell(out, c, r, corner, axes)
    area = _area(cname, r)
    out.append(f'    cell ("{cname}") {{')
    outputs = c["outputs"]
    if c["cls"] == "CMLBIAS":
        # the CML bias generator: no logic; its supply current is static power
        out.append("        " + _comment(f"bias generator: V(BIAS) {r['vbias']} V with {r['row_tails']} tails, "
                                         f"supply {r['supply_ua']} uA (static power below)"))
        out.append("        leakage_power () {")
        out.append(f"            value : {_num(r['supply_ua'] * r['vdd'] * 1e3, cname + ' leakage')};")
        out.append("        }")
        out.append(f"        area : {_num(area, cname + ' area')};")
        out.append(f"        cell_footprint : \"{library.LIB}__{c['function']}\";")
        out.append(f"        cell_leakage_power : {_num(r['supply_ua'] * r['vdd'] * 1e3, cname + ' leakage')};")
        out.append("        dont_touch : true;")
        _pg_pins(out)
        out.append(f'        pin ("{c["bias"]}") {{')
        out.append("            direction : output;")
        out.append("            " + _comment("analog bias level for the tails of a CML row: no function, no arcs"))
        out.append('            related_power_pin : "VPWR";')
        out.append('            related_ground_pin : "VGND";')
        out.append("        }")
        out.append("    }")
        return
    if outputs and not c["inputs"]:
        # tie cell: a constant output, no arcs (its DC test is nesttile/sim/dc.py)
        out.append(f"        area : {_num(area, cname + ' area')};")
        out.append(f'        cell_footprint : "{library.LIB}__{c["function"]}";')
        out.append("        dont_touch : true;")
        _pg_pins(out)
        for o in outputs:
            out.append(f'        pin ("{o}") {{')
            out.append("            direction : output;")
            out.append(f'            function : "{c["functions"][o]}";')
            out.append('            related_power_pin : "VPWR";')
            out.append('            related_ground_pin : "VGND";')
            out.append("        }")
        out.append("    }")
        return
    if outputs:
        if r.get("corner") != corner:
            raise LibertyError(f"{cname}: results are for corner {r.get('corner')!r}, the library is {corner!r}")
        for k in ("slews", "loads", "pins", "outputs", "leakage", "resolve_time"):
            if k not in r:
                raise LibertyError(f"{cname}: results lack '{k}' (not a characterisation result?)")
        slews, loads = list(r["slews"]), list(r["loads"])
        if axes.setdefault("slews", slews) != slews or axes.setdefault("loads", loads) != loads:
            raise LibertyError(f"{cname}: table axes differ from the other cells "
                               f"(slews {slews} vs {axes['slews']}, loads {loads} vs {axes['loads']})")
        if not r["leakage"]:
            raise LibertyError(f"{cname}: no leakage states")
        for lk in r["leakage"]:
            out.append("        leakage_power () {")
            out.append(f"            value : {_num(lk['power'], cname + ' leakage')};")
            out.append(f'            when : "{lk["when"]}";')
            out.append("        }")
    out.append(f"        area : {_num(area, cname + ' area')};")
    out.append(f'        cell_footprint : "{library.LIB}__{c["function"]}";')
    if outputs:
        mean = sum(float(lk["power"]) for lk in r["leakage"]) / len(r["leakage"])
        out.append(f"        cell_leakage_power : {_num(mean, cname + ' leakage')};")
        out.append(f"        resolve_time : {_num(r['resolve_time'], cname + ' resolve_time')};")
        ref = r.get("resolve_ref") or {}
        out.append(f'        resolve_time_ref : "input transition {ref.get("slew")} ns, '
                   f'output load {ref.get("load")} pF, worst arc";')
    else:
        out.append("        dont_touch : true;")
        out.append("        dont_use : true;")
        flag = {"WELLTAP": "is_tap_cell", "SPACER": "is_filler_cell", "DECAP": "is_decap_cell"}.get(c["cls"])
        if flag:
            out.append(f"        {flag} : true;")
    _pg_pins(out)
    if not outputs:
        out.append("    }")
        return
    slews, loads = axes["slews"], axes["loads"]
    tmpl_d = f"del_{len(slews)}x{len(loads)}"
    tmpl_p = f"pwr_{len(slews)}x{len(loads)}"
    comp = {}
    for a, b in c["pairs"]:
        comp[a], comp[b] = b, a
    for p in c["inputs"]:
        pr = r["pins"].get(p)
        if pr is None:
            raise LibertyError(f"{cname}: results have no capacitance for input {p}")
        out.append(f'        pin ("{p}") {{')
        out.append(f"            capacitance : {_num(pr['capacitance'], f'{cname}/{p} capacitance')};")
        if p in comp:
            out.append(f'            complementary_pin : "{comp[p]}";')
        out.append('            direction : "input";')
        out.append(f"            fall_capacitance : {_num(pr['fall_capacitance'], f'{cname}/{p}')};")
        out.append(f"            max_transition : {_num(max(slews), cname)};")
        out.append('            related_ground_pin : "VGND";')
        out.append('            related_power_pin : "VPWR";')
        out.append(f"            rise_capacitance : {_num(pr['rise_capacitance'], f'{cname}/{p}')};")
        out.append("        }")
    if c.get("bias"):
        out.append(f'        pin ("{c["bias"]}") {{')
        out.append('            direction : "input";')
        out.append("            " + _comment("CML tail bias from the row's bias track (nt_dcv__cmlbias_1): a DC level, "
                                             "no timing arcs"))
        out.append('            related_ground_pin : "VGND";')
        out.append('            related_power_pin : "VPWR";')
        out.append("        }")
    for o in outputs:
        orr = r["outputs"].get(o)
        if orr is None:
            raise LibertyError(f"{cname}: results have no output {o}")
        if o not in c["functions"]:
            raise LibertyError(f"{cname}: output {o} has no function in the registry")
        arcs = orr.get("arcs") or {}
        extra = sorted(set(arcs) - set(c["inputs"]))
        if extra:
            raise LibertyError(f"{cname}/{o}: arcs from {', '.join(extra)}, which are not inputs")
        if not arcs:
            raise LibertyError(f"{cname}/{o}: no timing arcs")
        out.append(f'        pin ("{o}") {{')
        if o in comp:
            out.append(f'            complementary_pin : "{comp[o]}";')
        out.append('            direction : "output";')
        out.append(f'            function : "{_liberty_function(c["functions"][o])}";')
        for q in (q for q in c["inputs"] if q in arcs):
            a = arcs[q]
            w = f"{cname} {q}->{o}"
            out.append("            internal_power () {")
            _table(out, 16, "fall_power", tmpl_p, slews, loads, a["fall_power"], w)
            out.append(f'                related_pin : "{q}";')
            _table(out, 16, "rise_power", tmpl_p, slews, loads, a["rise_power"], w)
            out.append("            }")
        out.append(f"            max_capacitance : {_num(max(loads), cname)};")
        out.append('            power_down_function : "(!VPWR + VGND)";')
        out.append('            related_ground_pin : "VGND";')
        out.append('            related_power_pin : "VPWR";')
        for q in (q for q in c["inputs"] if q in arcs):
            a = arcs[q]
            w = f"{cname} {q}->{o}"
            sense = a.get("timing_sense")
            if sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise LibertyError(f"{w}: bad timing_sense {sense!r}")
            out.append("            timing () {")
            for od in ("rise", "fall"):
                if a.get(f"{od}_comment"):
                    out.append("                " + _comment(a[f"{od}_comment"]))
            _table(out, 16, "cell_fall", tmpl_d, slews, loads, a["cell_fall"], w)
            _table(out, 16, "cell_rise", tmpl_d, slews, loads, a["cell_rise"], w)
            _table(out, 16, "fall_transition", tmpl_d, slews, loads, a["fall_transition"], w)
            out.append(f'                related_pin : "{q}";')
            _table(out, 16, "rise_transition", tmpl_d, slews, loads, a["rise_transition"], w)
            out.append(f'                timing_sense : "{sense}";')
            out.append('                timing_type : "combinational";')
            out.append("            }")
        out.append("        }")
    out.append("    }")


def write_liberty(results_by_cell, corner):
    """Liberty text of the library `nt_dcv_<corner name>` from characterisation results."""
    from nesttile.char.models import CORNERS
    name = lib_name(corner)
    _, vdd, temp, cname = CORNERS[corner]
    if not isinstance(results_by_cell, dict) or not results_by_cell:
        raise LibertyError("results_by_cell must be a non-empty dict {cell name: results}")
    cells = []
    for key, r in results_by_cell.items():
        try:
            c = library.cell(key)
        except library.UnknownCell as e:
            raise LibertyError(e.args[0]) from None
        if not isinstance(r, dict):
            raise LibertyError(f"{c['name']}: results must be a dict, got {type(r).__name__}")
        cells.append((c, r))
    order = {n: i for i, n in enumerate(library.CELLS)}
    cells.sort(key=lambda cr: order[cr[0]["name"]])
    names = [c["name"] for c, _ in cells]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise LibertyError(f"cells given twice (full and short name?): {', '.join(dup)}")

    axes = {}
    body = []
    for c, r in cells:
        _cell(body, c, r, corner, axes)
    if "slews" not in axes:   # no logic cell: templates still need axes
        from nesttile.char.char import LOADS, SLEWS
        axes = dict(slews=list(SLEWS), loads=list(LOADS))
    slews, loads = axes["slews"], axes["loads"]
    n1, n2 = len(slews), len(loads)
    idx1 = ", ".join(str(i + 1) for i in range(n1))
    idx2 = ", ".join(str(i + 1) for i in range(n2))
    L = [f'library ("{name}") {{',
         "    " + _comment(f"{library.LIB}: DCVSL standard cells for SKY130, corner {corner} "
                           f"({vdd:g} V, {temp:g} C); generated by nesttile.views.liberty"),
         "    " + _comment(SIGNOFF_NOTE),
         "    define (resolve_time, cell, float);",
         "    define (resolve_time_ref, cell, string);",
         '    technology ("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    leakage_power_unit : "1nW";',
         '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit (1.0000000000, "pf");',
         "    revision : 1.0000000000;",
         "    default_cell_leakage_power : 0.0000000000;",
         "    default_fanout_load : 1.0000000000;",
         "    default_inout_pin_cap : 0.0000000000;",
         "    default_input_pin_cap : 0.0000000000;",
         f"    default_max_transition : {_num(max(slews), 'slews')};",
         "    default_output_pin_cap : 0.0000000000;",
         f'    default_operating_conditions : "{cname}";',
         f'    operating_conditions ("{cname}") {{',
         f"        voltage : {_num(vdd, 'vdd')};",
         "        process : 1.0000000000;",
         f"        temperature : {_num(temp, 'temp')};",
         '        tree_type : "balanced_tree";',
         "    }",
         f'    power_lut_template ("pwr_{n1}x{n2}") {{',
         '        variable_1 : "input_transition_time";',
         '        variable_2 : "total_output_net_capacitance";',
         f'        index_1 ("{idx1}");',
         f'        index_2 ("{idx2}");',
         "    }",
         f'    lu_table_template ("del_{n1}x{n2}") {{',
         '        variable_1 : "input_net_transition";',
         '        variable_2 : "total_output_net_capacitance";',
         f'        index_1 ("{idx1}");',
         f'        index_2 ("{idx2}");',
         "    }",
         f'    voltage_map ("VGND", 0.0000000000);',
         f'    voltage_map ("VNB", 0.0000000000);',
         f'    voltage_map ("VPB", {_num(vdd, "vdd")});',
         f'    voltage_map ("VPWR", {_num(vdd, "vdd")});',
         "    input_threshold_pct_fall : 50.0000000000;",
         "    input_threshold_pct_rise : 50.0000000000;",
         "    nom_process : 1.0000000000;",
         f"    nom_temperature : {_num(temp, 'temp')};",
         f"    nom_voltage : {_num(vdd, 'vdd')};",
         "    output_threshold_pct_fall : 50.0000000000;",
         "    output_threshold_pct_rise : 50.0000000000;",
         "    slew_derate_from_library : 1.0000000000;",
         "    slew_lower_threshold_pct_fall : 20.0000000000;",
         "    slew_lower_threshold_pct_rise : 20.0000000000;",
         "    slew_upper_threshold_pct_fall : 80.0000000000;",
         "    slew_upper_threshold_pct_rise : 80.0000000000;",
         '    switching_power_split_model : "true";']
    L += body
    L.append("}")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- reader

class Group:
    """A Liberty group: name (args) { attrs; complex attrs; subgroups }."""

    def __init__(self, name, args):
        self.name, self.args = name, args
        self.attrs = {}        # simple attribute -> value (string)
        self.complex = {}      # complex attribute -> [args lists]
        self.groups = []

    def find(self, name, arg=None):
        return [g for g in self.groups if g.name == name and (arg is None or (g.args and g.args[0] == arg))]


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(//[^\n]*)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))',
                    re.S)


def _tokens(text):
    pos, n = 0, len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"Liberty syntax error at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) or m.group(2) or m.group(5):
            continue
        if m.group(3):
            yield ("str", m.group(3)[1:-1].replace("\\\n", ""))
        elif m.group(4):
            yield ("p", m.group(4))
        elif m.group(6):
            yield ("word", m.group(6))


def parse_liberty(text):
    """Parse Liberty text into a Group tree (the library group)."""
    toks = list(_tokens(text))
    pos = 0

    def peek(k=0):
        return toks[pos + k] if pos + k < len(toks) else ("eof", "")

    def expect(p):
        nonlocal pos
        t = peek()
        if t != ("p", p):
            raise LibertyError(f"Liberty syntax error: expected '{p}', got {t[1]!r} (token {pos})")
        pos += 1

    def args():
        nonlocal pos
        expect("(")
        out = []
        while peek() != ("p", ")"):
            t = peek()
            if t[0] == "eof":
                raise LibertyError("Liberty syntax error: unterminated '('")
            if t != ("p", ","):
                out.append(t[1])
            pos += 1
        expect(")")
        return out

    def body(g):
        nonlocal pos
        while True:
            t = peek()
            if t == ("p", "}"):
                pos += 1
                return
            if t[0] == "eof":
                raise LibertyError(f"Liberty syntax error: group {g.name} not closed")
            if t[0] not in ("word", "str"):
                raise LibertyError(f"Liberty syntax error: unexpected {t[1]!r} in group {g.name}")
            name = t[1]
            pos += 1
            if peek() == ("p", ":"):
                pos += 1
                v = peek()
                pos += 1
                g.attrs[name] = v[1]
                if peek() == ("p", ";"):
                    pos += 1
            elif peek() == ("p", "("):
                a = args()
                if peek() == ("p", "{"):
                    pos += 1
                    sub = Group(name, a)
                    body(sub)
                    g.groups.append(sub)
                else:
                    g.complex.setdefault(name, []).append(a)
                    if peek() == ("p", ";"):
                        pos += 1
            else:
                raise LibertyError(f"Liberty syntax error after {name!r} in group {g.name}")

    t = peek()
    if t[1] != "library":
        raise LibertyError("not a Liberty library: text does not start with library (...)")
    pos += 1
    lib = Group("library", args())
    expect("{")
    body(lib)
    return lib


def _values(g, what):
    rows = g.complex.get("values")
    if not rows:
        raise LibertyError(f"{what}: table has no values")
    try:
        return [[float(x) for x in row.split(",")] for row in rows[0]]
    except ValueError:
        raise LibertyError(f"{what}: non-numeric table values") from None


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def read_liberty_value(lib_text, cell, pin, related, table, i, j):
    """One entry [i][j] (i: input transition index, j: output load index) of the
    table `table` (cell_rise, cell_fall, rise_transition, fall_transition,
    rise_power, fall_power) of the arc related_pin `related` -> `pin` of `cell`."""
    lib = parse_liberty(lib_text)
    where = f"{cell}/{pin} related {related} {table}"
    cells = lib.find("cell", cell)
    if not cells:
        raise LibertyError(f"{where}: no cell {cell} in the library")
    pins = cells[0].find("pin", pin)
    if not pins:
        raise LibertyError(f"{where}: cell {cell} has no pin {pin}")
    kind = "timing" if table in TIMING_TABLES else "internal_power" if table in POWER_TABLES else None
    if kind is None:
        raise LibertyError(f"{where}: unknown table {table} (known: {', '.join(TIMING_TABLES + POWER_TABLES)})")
    arcs = [g for g in pins[0].groups if g.name == kind and g.attrs.get("related_pin") == related]
    if not arcs:
        raise LibertyError(f"{where}: no {kind} group related to {related}")
    tabs = arcs[0].find(table)
    if not tabs:
        raise LibertyError(f"{where}: no {table} table")
    vals = _values(tabs[0], where)
    if not (0 <= i < len(vals)) or not (0 <= j < len(vals[i])):
        raise LibertyError(f"{where}: index ({i}, {j}) outside the {len(vals)} x {len(vals[0])} table")
    return vals[i][j]


def _flatten(lib):
    """{key tuple: float} of every numeric table entry and numeric cell/pin attribute."""
    out = {}

    def num(v):
        try:
            return float(v)
        except (TypeError, ValueError):
            return None
    for c in lib.groups:
        if c.name != "cell" or not c.args:
            continue
        cn = c.args[0]
        for a, v in sorted(c.attrs.items()):
            if num(v) is not None:
                out[(cn, "", a)] = num(v)
        for lk in c.find("leakage_power"):
            if num(lk.attrs.get("value")) is not None:
                out[(cn, "", "leakage_power", lk.attrs.get("when", ""))] = num(lk.attrs["value"])
        for p in c.find("pin"):
            pn = p.args[0] if p.args else ""
            for a, v in sorted(p.attrs.items()):
                if num(v) is not None:
                    out[(cn, pn, a)] = num(v)
            for g in p.groups:
                rel = g.attrs.get("related_pin", "")
                for t in g.groups:
                    if "values" not in t.complex:
                        continue
                    for i, row in enumerate(_values(t, f"{cn}/{pn} {g.name} {t.name}")):
                        for j, v in enumerate(row):
                            out[(cn, pn, g.name, rel, t.name, i, j)] = v
    return out


def compare_liberty(a_text, b_text, tol):
    """Entries of two Liberty texts that differ by more than `tol` (relative, of the
    larger magnitude) or exist in only one.  Returns a sorted list of
    dict(key=..., a=value or None, b=value or None, rel=relative difference)."""
    try:
        tol = float(tol)
    except (TypeError, ValueError):
        raise LibertyError(f"tol must be a number, got {tol!r}") from None
    if not (0 <= tol < 1):
        raise LibertyError(f"tol must be a relative tolerance in [0, 1), got {tol}")
    fa, fb = _flatten(parse_liberty(a_text)), _flatten(parse_liberty(b_text))
    if not fa or not fb:
        raise LibertyError("a library without any cell values cannot be compared")
    diffs = []
    for k in sorted(set(fa) | set(fb), key=lambda k: tuple(str(x) for x in k)):
        va, vb = fa.get(k), fb.get(k)
        if va is None or vb is None:
            diffs.append(dict(key=k, a=va, b=vb, rel=None))
            continue
        scale = max(abs(va), abs(vb))
        rel = 0.0 if scale == 0 else abs(va - vb) / scale
        if rel > tol and abs(va - vb) > 1e-12:
            diffs.append(dict(key=k, a=va, b=vb, rel=rel))
    return diffs


def compare_files(ref, new, tol, most=20):
    """compare_liberty on two files, as readable lines (at most `most` entries
    and a count of the rest); a missing file is one line naming it."""
    missing = [f"{f}: missing" for f in (ref, new) if not os.path.isfile(f)]
    if missing:
        return missing
    base = os.path.basename(ref)
    diffs = compare_liberty(open(ref).read(), open(new).read(), tol)
    out = [f"{base}: {'/'.join(map(str, d['key']))}: committed {d['a']} regenerated {d['b']}" for d in diffs[:most]]
    if len(diffs) > most:
        out.append(f"{base}: ... {len(diffs) - most} more differences")
    return out
