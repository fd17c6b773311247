"""Liberty cell group of a dual-rail flip-flop (cls SEQ), from nesttile.char.seqchar results.

    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }
    CLK: clock : true, min_pulse_width (rise_constraint = high pulse, fall_constraint = low pulse)
    D / D_N (complementary pair): setup_rising and hold_rising on CLK, scalar, from the reference
        point stated in the cell comment; the D_N figures are D's with the edges swapped
        (D_N rises when D falls)
    Q / Q_N (complementary pair): function IQ / IQ_N, timing_type rising_edge, related CLK,
        NLDM tables CLK transition x output load for both rails
"""
from nesttile import library


def seq_cell(out, c, r, corner, axes):
    from nesttile.views.liberty import LibertyError, _area, _comment, _num, _pg_pins, _table
    cname, s = c["name"], c["seq"]
    if r.get("corner") != corner:
        raise LibertyError(f"{cname}: results are for corner {r.get('corner')!r}, the library is {corner!r}")
    for k in ("slews", "loads", "pins", "outputs", "leakage", "setup", "hold", "min_pulse_width", "ref"):
        if k not in r:
            raise LibertyError(f"{cname}: results lack '{k}' (not a flip-flop characterisation?)")
    slews, loads = list(r["slews"]), list(r["loads"])
    if axes.setdefault("slews", slews) != slews or axes.setdefault("loads", loads) != loads:
        raise LibertyError(f"{cname}: table axes differ from the other cells")
    clk, d, q, qn = s["clock"], s["next_state"], s["q"], s["qn"]
    dn = dict(c["pairs"])[d]
    ref = r["ref"]
    tmpl = f"del_{len(slews)}x{len(loads)}"
    area = _area(cname, r)
    out.append(f'    cell ("{cname}") {{')
    out.append("        " + _comment(
        f"dual-rail positive-edge D flip-flop (master-slave of clocked DCVSL latches, static output "
        f"inverters per rail). Constraints and pulse widths at CLK transition {ref['clk_slew']} ns, data "
        f"transition {ref['data_slew']} ns, load {ref['load']} pF; setup/hold: clock-to-output pushout "
        f"<= 10 %; nesttile.char.seqchar"))
    for lk in r["leakage"]:
        out.append("        leakage_power () {")
        out.append(f"            value : {_num(lk['power'], cname + ' leakage')};")
        out.append(f'            when : "{lk["when"]}";')
        out.append("        }")
    out.append(f"        area : {_num(area, cname + ' area')};")
    out.append(f'        cell_footprint : "{library.LIB}__{c["function"]}";')
    mean = sum(float(lk["power"]) for lk in r["leakage"]) / len(r["leakage"])
    out.append(f"        cell_leakage_power : {_num(mean, cname + ' leakage')};")
    out.append(f'        ff ("{s["state"][0]}", "{s["state"][1]}") {{')
    out.append(f'            clocked_on : "{clk}";')
    out.append(f'            next_state : "{d}";')
    out.append("        }")
    _pg_pins(out)

    def scalar(name, v, what):
        out.append(f'                {name} ("scalar") {{')
        out.append(f'                    values ("{_num(v, what)}");')
        out.append("                }")

    def in_pin(p, comp=None, clock=False):
        pr = r["pins"][p]
        out.append(f'        pin ("{p}") {{')
        out.append(f"            capacitance : {_num(pr['capacitance'], f'{cname}/{p}')};")
        if clock:
            out.append("            clock : true;")
        if comp:
            out.append(f'            complementary_pin : "{comp}";')
        out.append('            direction : "input";')
        out.append(f"            fall_capacitance : {_num(pr['fall_capacitance'], f'{cname}/{p}')};")
        out.append(f"            max_transition : {_num(max(slews), cname)};")
        out.append('            related_ground_pin : "VGND";')
        out.append('            related_power_pin : "VPWR";')
        out.append(f"            rise_capacitance : {_num(pr['rise_capacitance'], f'{cname}/{p}')};")

    in_pin(clk, clock=True)
    w = r["min_pulse_width"]
    out.append("            timing () {")
    scalar("fall_constraint", w["low"], f"{cname} low pulse")
    out.append(f'                related_pin : "{clk}";')
    scalar("rise_constraint", w["high"], f"{cname} high pulse")
    out.append('                timing_type : "min_pulse_width";')
    out.append("            }")
    out.append("        }")
    for p, comp, swap in ((d, dn, False), (dn, d, True)):
        in_pin(p, comp)
        for kind, tt in (("hold", "hold_rising"), ("setup", "setup_rising")):
            v = r[kind]
            rise, fall = (v["fall"], v["rise"]) if swap else (v["rise"], v["fall"])
            out.append("            timing () {")
            scalar("fall_constraint", fall, f"{cname} {p} {kind}")
            out.append(f'                related_pin : "{clk}";')
            scalar("rise_constraint", rise, f"{cname} {p} {kind}")
            out.append(f'                timing_type : "{tt}";')
            out.append("            }")
        out.append("        }")
    for o, comp, fn in ((q, qn, s["state"][0]), (qn, q, s["state"][1])):
        t = r["outputs"].get(o)
        if t is None:
            raise LibertyError(f"{cname}: results have no output {o}")
        out.append(f'        pin ("{o}") {{')
        out.append(f'            complementary_pin : "{comp}";')
        out.append('            direction : "output";')
        out.append(f'            function : "{fn}";')
        out.append(f"            max_capacitance : {_num(max(loads), cname)};")
        out.append('            power_down_function : "(!VPWR + VGND)";')
        out.append('            related_ground_pin : "VGND";')
        out.append('            related_power_pin : "VPWR";')
        out.append("            timing () {")
        wh = f"{cname} {clk}->{o}"
        _table(out, 16, "cell_fall", tmpl, slews, loads, t["cell_fall"], wh)
        _table(out, 16, "cell_rise", tmpl, slews, loads, t["cell_rise"], wh)
        _table(out, 16, "fall_transition", tmpl, slews, loads, t["fall_transition"], wh)
        out.append(f'                related_pin : "{clk}";')
        _table(out, 16, "rise_transition", tmpl, slews, loads, t["rise_transition"], wh)
        out.append('                timing_sense : "non_unate";')
        out.append('                timing_type : "rising_edge";')
        out.append("            }")
        out.append("        }")
    out.append("    }")
