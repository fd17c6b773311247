# gcd: ORFS on sky130hd and on nt_dcv, one run

`make gcd-compare` (`python -m nesttile.reports.gcd_compare build/reports/gcd.md`): the ORFS reference design gcd (`$FLOW_HOME/designs/src/gcd/gcd.v`, read at run time) through OpenROAD-flow-scripts `finish` on the kit's sky130hd platform (ORFS's own config: yosys/abc, the 1.1 ns constraint) and on platform/nt_dcv (our synthesis `nesttile.synth`, equivalence-checked, handed in; constraint 30 ns). Minimum periods: OpenSTA bisection on ORFS's 6_final.v + 6_final.spef, clock propagated, input/output delay 20 % of the period; power: OpenSTA report_power, input activity 0.1.

| figure | sky130hd | nt_dcv | nt_dcv / sky130hd |
|---|---|---|---|
| cell area after synthesis (um2) | 2313.5 | 3535.1 | 1.53 |
| cell area after place and route (um2; no taps, fill, decaps) | 5121.2 | 3890.9 | 0.76 |
| core area (um2) | 5540.3 | 8445.3 | 1.52 |
| die area (um2) | 6091.8 | 9217.9 | 1.51 |
| minimum clock period met, tt (ns) | 3.143 | 17.740 | 5.65 |
| minimum clock period met, ss (ns) | 6.036 | 31.335 | 5.19 |
| total power at 30 ns, tt (uW) | 334.47 | 240.13 | 0.72 |
| GDS written by ORFS finish | yes | yes | |

nt_dcv netlist: 356 cells (s2d/d2s converters at every port bit included).

Wall times (s, this run, NUM_CORES=2): nt_dcv synthesis + equivalence 6.6, ORFS sky130hd finish 856.4, ORFS nt_dcv finish 2333.8, OpenSTA / areas 9.6.
Notes (by hand, after the run). The run: `make gcd-compare`, 3207.4 s wall (`/usr/bin/time`) on the shared,
loaded 8-core machine. nt_dcv power omits the flip-flops' internal energy (their Liberty has
leakage only: FIGURES.md dff-power), and 30 ns is met by nt_dcv at tt, not at ss (31.3 ns). The
sky130hd "after place and route" area is ORFS's resized netlist chasing the unmet 1.1 ns constraint.
ORFS's resizer also buffered single rails of some nt_dcv pairs (logically correct; the plain flow,
reports/gcd_block.md, keeps every pair whole and passes the dual-rail check).
