# Figures not yet met

The one list of figures the project targets and does not yet meet. `.ci/run` prints it at the
end of every run, pass or fail; `make release` refuses while it holds a row
(`python -m nesttile.ledger` reads it). A row leaves only when its command shows the figure met.
Columns: `id` (unique, kebab-case), what, target, measured, the command that measures it, date
measured, issue.

| id | what | target | measured | command | date | issue |
|---|---|---|---|---|---|---|
| exhaustive-tt | adder8 exhaustive proof (65,536 pairs), one ngspice session, tt | <= 30 min on 8 cores | 80.9 min (f86657a, PWL inputs); PULSE inputs, 2 threads: run stopped for the deadline at 36,859 of 65,536 vectors after 66 min wall / 39 CPU min on the shared machine (load 15-21), i.e. about 70 CPU min for the order; 1000-vector trial, 1 thread: 56 CPU s = 61 CPU min | `make adder-exhaustive` (reports/adder_exhaustive.md); `make adder-trials` | 2026-12-16 | 13 |
| exhaustive-ss | adder8 exhaustive proof (65,536 pairs), one ngspice session, ss | <= 30 min on 8 cores | 84.7 min (f86657a, PWL inputs); PULSE inputs, 2 threads: run stopped for the deadline at 17,068 of 65,536 vectors after 30 min wall / 18 CPU min on the shared machine (load 18-21), i.e. about 70 CPU min for the order | `make adder-exhaustive` (reports/adder_exhaustive.md) | 2026-12-16 | 13 |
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
