# gcd on nt_dcv: RTL to a signed-off block (plain OpenROAD)

`python -m nesttile.pnr.gcd build/gcd --period 30` (RTL `$FLOW_HOME/designs/src/gcd/gcd.v` read at run time), one run, 1092.8 s wall on the shared, loaded 8-core machine (`/usr/bin/time`).

| step | result |
|---|---|
| synthesis (nesttile.synth) | 356 cells: and2_1 118, ao21_1 57, buf_4 44, d2s_1 18, dff_1 34, mux2_1 32, s2d_1 35, xor2_1 18 |
| equivalence with the RTL (yosys miter + ABC dprove) | equivalent |
| placed and routed | 2375 instances (364 logic), 5 clock buffers, 0 router DRVs, wirelength 14947 um |
| cell area / core area | 3924.9 / 9886.0 um2 (39.7 %) |
| worst setup slack at 30 ns, tt / ss | 9.074 / -2.063 ns; worst hold slack tt / ss 0.656 / 1.165 ns: NOT met |
| dual-rail check | pass (316 pairs) |
| Magic drc(full) / KLayout deck (merged GDS) | 0 / 0 |
| netgen LVS vs the routed netlist | match |
| gate-level simulation of the routed netlist vs the RTL (Icarus -gspecify, 30 ns clock) | 250000 cycles, 1533 transactions, 0 mismatches |
| verdict | FAIL |

Wall times (s): {'synth_equiv': 8.1, 'pnr_signoff': 1041.6, 'gatesim': 41.6}.
Timing verdict of the same routed design (same DEF and SPEF) at 33 ns, OpenSTA re-run alone:
`python -m nesttile.pnr.dualrail build/gcd/pnr/gcd_routed_logic.v gcd --clock clk --period 33 --spef build/gcd/pnr/gcd.spef`:
worst setup slack tt 11.474 ns, ss 0.337 ns; worst hold slack tt 0.656 ns, ss 1.165 ns; dual-rail
check pass (316 pairs): **met at 33 ns**. The default period of `make gcd` is now 33 ns (not yet re-run
end to end at 33 ns: FIGURES.md gcd-33ns-run). Before fanout buffering (nesttile.synth.convert.MAXFAN)
the same flow gave ss slack -11.7 ns at 30 ns (one and2 driving 16 mux selects, 7 ns at ss).
