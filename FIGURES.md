# Figures not yet met

The one list of figures the project targets and does not yet meet. `.ci/run` prints it at the
end of every run, pass or fail; `make release` refuses while it holds a row
(`python -m nesttile.ledger` reads it). A row leaves only when its command shows the figure met.
Columns: `id` (unique, kebab-case), what, target, measured, the command that measures it, date
measured, issue.

| id | what | target | measured | command | date | issue |
|---|---|---|---|---|---|---|
| exhaustive-tt | adder8 exhaustive proof (65,536 pairs), one ngspice session, tt | <= 30 min on 8 cores | 80.9 min | `make adder-exhaustive` (reports/adder_exhaustive.md) | 2026-12-16 | 13 |
| exhaustive-ss | adder8 exhaustive proof (65,536 pairs), one ngspice session, ss | <= 30 min on 8 cores | 84.7 min | `make adder-exhaustive` (reports/adder_exhaustive.md) | 2026-12-16 | 13 |
| block-clock-tt | integration block meets its clock at tt | slack >= 0 at 5.0 ns | -2.303 ns | `make block` (reports/block.md) | 2026-12-16 | 13, 14 |
| block-clock-ss | integration block meets its clock at ss | slack >= 0 at 5.0 ns | -7.829 ns | `make block` (reports/block.md) | 2026-12-16 | 13, 14 |
| adder-carry-tt | adder8 worst carry delay vs 8 x sky130_fd_sc_hd__fa_1, same ngspice run, tt | <= 1.0 x | 3.20 x (6.211 / 1.939 ns) | `make adder-compare` (reports/adder_vs_fa1.md) | 2026-12-16 | 13, 14 |
| adder-carry-ss | adder8 worst carry delay vs 8 x sky130_fd_sc_hd__fa_1, same ngspice run, ss | <= 1.0 x | 3.27 x (10.899 / 3.335 ns) | `make adder-compare` (reports/adder_vs_fa1.md) | 2026-12-16 | 13, 14 |
| delay-xor2_1 | nt_dcv__xor2_1 worst delay at 0.1 ns / 5 fF vs hd xor2_1, tt | <= 1.5 x | 3.24 x (0.628 / 0.194 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor3_1 | nt_dcv__xor3_1 worst delay at 0.1 ns / 5 fF vs hd xor3_1, tt | <= 1.5 x | 2.52 x (1.070 / 0.424 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-maj3_1 | nt_dcv__maj3_1 worst delay at 0.1 ns / 5 fF vs hd maj3_1, tt | <= 1.5 x | 2.50 x (0.948 / 0.379 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-and2_1 | nt_dcv__and2_1 worst delay at 0.1 ns / 5 fF vs hd and2_1, tt | <= 1.5 x | 2.45 x (0.456 / 0.186 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-ao21_1 | nt_dcv__ao21_1 worst delay at 0.1 ns / 5 fF vs hd a21o_1, tt | <= 1.5 x | 3.01 x (0.614 / 0.204 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-mux2_1 | nt_dcv__mux2_1 worst delay at 0.1 ns / 5 fF vs hd mux2_1, tt | <= 1.5 x | 1.82 x (0.622 / 0.341 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| gcd-period-tt | gcd minimum clock period met at tt, ORFS on nt_dcv vs on sky130hd (one run) | <= 1.5 x | 5.65 x (17.740 / 3.143 ns) | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-period-ss | gcd minimum clock period met at ss, ORFS on nt_dcv vs on sky130hd (one run) | <= 1.5 x | 5.19 x (31.335 / 6.036 ns) | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-core-area | gcd core area, ORFS on nt_dcv vs on sky130hd (one run) | <= 1.0 x | 1.52 x (8445.3 / 5540.3 um2) | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-routed-ci | the routed, signed-off, gate-level-simulated gcd in CI (`make test`) | within the 60-min CI budget on 2 cores | not in CI: runs by `make gcd` / `make gcd-test` (one `make gcd`-equivalent run: 1092.8 s wall on the loaded 8-core machine, 2 OpenROAD threads) | `make gcd-test` | 2026-12-16 | 16 |
| dff-power | nt_dcv__dff_1 internal energy in the Liberty (clock and data arcs) | characterised like the leaves | absent: leakage only, so OpenSTA power of a clocked design misses the flops' internal energy | `make liberty` (lib/*.lib) | 2026-12-16 | 16 |
| dff-constraint-tables | dff setup / hold / min pulse width versus CLK and data transition | NLDM tables over the slew grid | scalar, at CLK 0.15 ns / data 0.04 ns / 5 fF | `python -m nesttile.flow char dff_1` | 2026-12-16 | 16 |
| synth-dual-ports | nesttile.synth option: dual-rail primary ports instead of s2d / d2s | offered | not implemented | `python -m nesttile.synth --help` | 2026-12-16 | 16 |
| gcd-power-common | gcd power at a common clock met by both libraries at ss, flops' internal energy included | one figure | at 30 ns: 240.13 uW (nt_dcv, no flop internal energy; ss needs 31.3 ns) vs 334.47 uW | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-33ns-run | `make gcd` end to end at its default 33 ns (verdict pass) | pass in one run | routed run at 30 ns: DRC 0/0, LVS match, gate-level sim 1533 transactions 0 mismatches, ss slack -2.063 ns (FAIL); the same design meets 33 ns (ss +0.337 ns) by STA alone | `make gcd` (reports/gcd_block.md) | 2026-12-16 | 16 |
