# gcd: ORFS on sky130hd and on nt_dcv

**Not yet one `make gcd-compare` run** (FIGURES.md gcd-compare-one-run): the two ORFS `finish` runs
below were started by hand the same afternoon (`make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/orfs_* NUM_CORES=2 finish`;
sky130hd 375.7 s wall, nt_dcv 774.8 s wall, on the shared, loaded 8-core machine), then measured
by `python -m nesttile.reports.gcd_compare build/reports/gcd.md --skip-orfs`. The nt_dcv run took the
netlist of nesttile.synth before fanout buffering (312 cells; ORFS's resizer buffered it) with a
12 ns constraint. The full one-run `make gcd-compare` (buffered netlist, 30 ns) was still in its
detailed router (one violation left) at the deadline.

`make gcd-compare` (`python -m nesttile.reports.gcd_compare build/reports/gcd.md`): the ORFS reference design gcd (`$FLOW_HOME/designs/src/gcd/gcd.v`, read at run time) through OpenROAD-flow-scripts `finish` on the kit's sky130hd platform (ORFS's own config: yosys/abc, the 1.1 ns constraint, not met there either) and on platform/nt_dcv (our synthesis `nesttile.synth`, equivalence-checked, handed in; constraint 12 ns). Minimum periods: OpenSTA bisection on ORFS's 6_final.v + 6_final.spef, clock propagated, input/output delay 20 % of the period; power: OpenSTA report_power, input activity 0.1.

| figure | sky130hd | nt_dcv | nt_dcv / sky130hd |
|---|---|---|---|
| cell area after synthesis (um2) | 2313.5 | 3197.9 | 1.38 |
| placed cell area, final (um2; this run counted hd fill/decap cells: not comparable) | 5121.2 | 4246.7 | - |
| core area (um2) | 5540.3 | 7606.7 | 1.37 |
| die area (um2) | 6091.8 | 8356.7 | 1.37 |
| minimum clock period met, tt (ns) | 3.143 | 14.807 | 4.71 |
| minimum clock period met, ss (ns) | 6.036 | 26.150 | 4.33 |
| total power at 20 ns, tt (uW; ours without the flops' internal energy, FIGURES.md dff-power; 20 ns is not met by ours at ss) | 501.71 | 387.70 | - |
| GDS written by ORFS finish | yes | yes | |

nt_dcv netlist: 312 cells (s2d/d2s converters at every port bit included).

Wall times (s, this run, NUM_CORES=2): nt_dcv synthesis + equivalence 3.5, OpenSTA / areas 12.8.
