"""The dual-rail flip-flop nt_dcv__dff_1: sequential function check (nesttile.sim.seqfunc)
on its hand-written netlist, planted faults (one sense-stage device removed), the Verilog
model, and the flop's Liberty group.  Real ngspice / Icarus, nothing mocked."""
import os
import re

import pytest

from nesttile import library
from nesttile.sim import seqfunc
from nesttile.views.verilog import write_verilog

DFF = "nt_dcv__dff_1"
CDL = os.path.join(library.cell_dir(DFF), f"{DFF}.cdl")


def _without(tmp_path, device):
    """The cell's CDL with one device line removed."""
    text = open(CDL).read()
    new, n = re.subn(rf"^{device} .*\n", "", text, flags=re.M)
    assert n == 1, f"device {device} not in the CDL"
    p = tmp_path / f"dff_no_{device}.spice"
    p.write_text(new)
    return str(p)


def test_clean_flop_passes_tt(tmp_path):
    r = seqfunc.check_seq(DFF, CDL, "tt", str(tmp_path))
    assert r["ok"], r["problems"]
    assert len(r["rows"]) == 2 * (len(seqfunc.BITS) - 1)
    # every transition of the data sequence is exercised
    pairs = set(zip(seqfunc.BITS, seqfunc.BITS[1:]))
    assert pairs == {(0, 0), (0, 1), (1, 1), (1, 0)}


@pytest.mark.parametrize("device,why", [
    ("XNM1", "master write device of the D_N stack (M never pulled low: Q stuck at 1 once set)"),
    ("XNS3", "slave write device of the M_N stack (S never pulled low)"),
    ("XPM2", "master latch pull-up on M (M cannot rise: state lost)"),
])
def test_sense_device_removed_fails(device, why, tmp_path):
    r = seqfunc.check_seq(DFF, _without(tmp_path, device), "tt", str(tmp_path / "sim"))
    assert not r["ok"], f"removing {device} ({why}) was not caught"
    assert any("SPICE" in p for p in r["problems"])


def test_verilog_model_samples_on_rising_edge_and_x_on_illegal_pair(tmp_path):
    import subprocess
    m = tmp_path / "dff.v"
    m.write_text(write_verilog(DFF))
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg CLK=0, D=0, D_N=1; wire Q, Q_N;
nt_dcv__dff_1 u (.CLK(CLK), .D(D), .D_N(D_N), .Q(Q), .Q_N(Q_N));
initial begin
  #1 CLK=1; #1 CLK=0; #1 $display("A %b%b", Q, Q_N);
  D=1; D_N=0; #1 $display("B %b%b", Q, Q_N);
  CLK=1; #1 $display("C %b%b", Q, Q_N); CLK=0;
  D=1; D_N=1; #1 CLK=1; #1 $display("D %b%b", Q, Q_N);
  $finish;
end
endmodule
""")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(m), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout
    assert "A 01" in out and "B 01" in out and "C 10" in out and "D xx" in out, out


def test_registry_and_liberty_group():
    c = library.cell(DFF)
    assert c["cls"] == "SEQ" and c["seq"]["clock"] == "CLK"
    assert library.next_state(DFF, {"D": 1, "D_N": 0}) == {"Q": 1, "Q_N": 0}
    with pytest.raises(ValueError, match="sequential"):
        library.evaluate(DFF, {"CLK": 0, "D": 1, "D_N": 0})
    from nesttile.views.liberty import parse_liberty, lib_name
    for corner in ("tt", "ss"):
        lib = parse_liberty(open(os.path.join(library.ROOT, "lib", f"{lib_name(corner)}.lib")).read())
        cg = lib.find("cell", DFF)
        assert cg, f"{DFF} missing from the {corner} Liberty"
        ff = cg[0].find("ff")
        assert ff and ff[0].attrs["clocked_on"].strip('"') == "CLK"
        kinds = {}
        for p in cg[0].groups:
            if p.name == "pin":
                for t in p.find("timing"):
                    kinds.setdefault(p.args[0], set()).add(t.attrs["timing_type"].strip('"'))
        assert kinds["Q"] == {"rising_edge"} and kinds["Q_N"] == {"rising_edge"}
        assert kinds["D"] == {"setup_rising", "hold_rising"} == kinds["D_N"]
        assert kinds["CLK"] == {"min_pulse_width"}


def test_liberty_clk_to_q_halved_is_caught(tmp_path):
    """The sequential arc re-check (its own bench: 4 ns clock, first edge at 0.7 ns) against a
    Liberty whose CLK->Q cell_rise of Q is halved: must fail; against the committed one: pass."""
    from nesttile import flow
    from nesttile.views.liberty import lib_name
    text = open(os.path.join(library.ROOT, "lib", f"{lib_name('tt')}.lib")).read()
    ok, det = flow.seq_arc_check(DFF, text, str(tmp_path / "good"))
    assert ok, det
    i = text.index('cell ("nt_dcv__dff_1")')
    j = text.index('pin ("Q")', i)
    k = text.index("cell_rise", j)
    vals = text.index('values ("', k) + len('values ("')
    rows = text[vals:text.index(")", vals)]
    halved = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) / 2:.10f}", rows)
    bad = text[:vals] + halved + text[vals + len(rows):]
    ok, det = flow.seq_arc_check(DFF, bad, str(tmp_path / "bad"))
    assert not ok and det["CLK->Q rise"]["rel"] > 0.4
