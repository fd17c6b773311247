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
| exhaustive-adder8f | nt_dcv__adder8f (fast variant) exhaustive proof, 65,536 pairs at tt and ss (the committed reports/adder_exhaustive.md is of the dense layout, unchanged as nt_dcv__adder8d) | PASS at tt and ss | not run (CI subset of 632 vectors passes at tt and ss) | `make adder-exhaustive ADDER_VARIANT=f` | 2026-12-16 | 14 |
| block-clock-tt | integration block meets its clock at tt (block.v with the dense adder nt_dcv__adder8d; the fast nt_dcv__adder8f is not yet timed in the block: liberty-adder8f-ss) | slack >= 0 at 5.0 ns | -2.303 ns | `make block` (reports/block.md) | 2026-12-16 | 13, 14 |
| block-clock-ss | integration block meets its clock at ss (block.v with the dense adder nt_dcv__adder8d; the fast nt_dcv__adder8f is not yet timed in the block: liberty-adder8f-ss) | slack >= 0 at 5.0 ns | -7.829 ns | `make block` (reports/block.md) | 2026-12-16 | 13, 14 |
| adder-carry-tt | adder8 worst carry delay vs 8 x sky130_fd_sc_hd__fa_1, same ngspice run, tt (the fast variant nt_dcv__adder8f; the dense nt_dcv__adder8d in the same run: 3.08 x, 5.970 ns) | <= 1.0 x | 1.45 x (2.814 / 1.939 ns) | `make adder-compare` (reports/adder_vs_fa1.md) | 2026-12-16 | 13, 14 |
| adder-carry-ss | adder8 worst carry delay vs 8 x sky130_fd_sc_hd__fa_1, same ngspice run, ss (the fast variant nt_dcv__adder8f; the dense nt_dcv__adder8d in the same run: 3.17 x, 10.576 ns) | <= 1.0 x | 1.51 x (5.038 / 3.335 ns) | `make adder-compare` (reports/adder_vs_fa1.md) | 2026-12-16 | 13, 14 |
| liberty-adder8f-ss | nt_dcv__adder8f Liberty at ss (macro/adder8/nt_dcv__adder8f_ss_100C_1v60.lib; 153 ngspice decks; the block cannot time the fast adder without it) | committed, within 2 % of regenerated | not characterised: 17 of 153 decks in 15 min on the shared machine, stopped for the deadline | `python -m nesttile.macro.char --variant f --corner ss --resume` then `make adder-liberty` | 2026-12-16 | 14 |
| delay-xor2_1 | nt_dcv__xor2_1 worst delay at 0.1 ns / 5 fF vs hd xor2_1, tt | <= 1.5 x | 2.40 x (0.465 / 0.194 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor2_2 | nt_dcv__xor2_2 worst delay at 0.1 ns / 5 fF vs hd xor2_2, tt | <= 1.5 x | 2.68 x (0.508 / 0.190 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor2_4 | nt_dcv__xor2_4 worst delay at 0.1 ns / 5 fF vs hd xor2_4, tt | <= 1.5 x | 3.27 x (0.632 / 0.193 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor3_1 | nt_dcv__xor3_1 worst delay at 0.1 ns / 5 fF vs hd xor3_1, tt | <= 1.5 x | 1.86 x (0.790 / 0.424 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor3_2 | nt_dcv__xor3_2 worst delay at 0.1 ns / 5 fF vs hd xor3_2, tt | <= 1.5 x | 1.97 x (0.861 / 0.438 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-maj3_1 | nt_dcv__maj3_1 worst delay at 0.1 ns / 5 fF vs hd maj3_1, tt | <= 1.5 x | 1.79 x (0.677 / 0.379 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-maj3_2 | nt_dcv__maj3_2 worst delay at 0.1 ns / 5 fF vs hd maj3_2, tt | <= 1.5 x | 2.23 x (0.733 / 0.329 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-maj3_4 | nt_dcv__maj3_4 worst delay at 0.1 ns / 5 fF vs hd maj3_4, tt | <= 1.5 x | 2.51 x (0.890 / 0.355 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-and2_1 | nt_dcv__and2_1 worst delay at 0.1 ns / 5 fF vs hd and2_1, tt | <= 1.5 x | 1.84 x (0.343 / 0.186 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-and2_2 | nt_dcv__and2_2 worst delay at 0.1 ns / 5 fF vs hd and2_2, tt | <= 1.5 x | 1.76 x (0.380 / 0.216 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-and2_4 | nt_dcv__and2_4 worst delay at 0.1 ns / 5 fF vs hd and2_4, tt | <= 1.5 x | 2.69 x (0.479 / 0.178 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-ao21_1 | nt_dcv__ao21_1 worst delay at 0.1 ns / 5 fF vs hd a21o_1, tt | <= 1.5 x | 2.19 x (0.447 / 0.204 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-ao21_2 | nt_dcv__ao21_2 worst delay at 0.1 ns / 5 fF vs hd a21o_2, tt | <= 1.5 x | 2.13 x (0.496 / 0.233 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-ao21_4 | nt_dcv__ao21_4 worst delay at 0.1 ns / 5 fF vs hd a21o_4, tt | <= 1.5 x | 2.71 x (0.624 / 0.231 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-mux2_4 | nt_dcv__mux2_4 worst delay at 0.1 ns / 5 fF vs hd mux2_4, tt | <= 1.5 x | 1.99 x (0.630 / 0.317 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor3u_1 | nt_dcv__xor3u_1 worst delay at 0.1 ns / 5 fF vs hd xor3_1, tt | <= 1.5 x | 2.52 x (1.070 / 0.424 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-maj3u_1 | nt_dcv__maj3u_1 worst delay at 0.1 ns / 5 fF vs hd maj3_1, tt | <= 1.5 x | 2.50 x (0.948 / 0.379 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| build-xor3_4 | nt_dcv__xor3_4 (drawn, CDL, Magic/KLayout DRC 0, LVS match, func pass) through char: ngspice timed out (900 s) at tt and at ss on the loaded machine, so the cell is registered but not built | in the library through the whole chain | char timeout: tt 776 s, then ss > 900 s; second try tt > 900 s | `python -m nesttile.flow char nt_dcv__xor3_4` | 2026-12-16 | 14 |
| mc-1000-issue14 | reports/mc_1000.md regenerated on the issue-14 cells (buffered leaves, drives 2/4, u cells; internal rails sensed) | 1000 runs per DCVSL leaf at tt and ss, 1.5 x | not run (about 1.6 s per run and session on the loaded machine: 40 sessions x 1000 runs did not fit the day); the committed report is of the pre-issue-14 cells (its xor3_1 / maj3_1 = today's xor3u_1 / maj3u_1); CI runs 50 per leaf and corner | `make mc N=1000` | 2026-12-16 | 14 |
