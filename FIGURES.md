# Figures not yet met

The one list of figures the project targets and does not yet meet. `.ci/run` prints it at the
end of every run, pass or fail; `make release` refuses while it holds a row
(`python -m nesttile.ledger` reads it). A row leaves only when its command shows the figure met.
Columns: `id` (unique, kebab-case), what, target, measured, the command that measures it, date
measured, issue.

| id | what | target | measured | command | date | issue |
|---|---|---|---|---|---|---|
| exhaustive-tt | adder8 exhaustive proof (65,536 pairs), one ngspice session, tt | <= 30 min on 8 cores | 80.9 min (f86657a, PWL inputs); PULSE inputs, 2 threads: run stopped for the deadline at 36,859 of 65,536 vectors after 66 min wall / 39 CPU min on the shared machine (load 15-21), i.e. about 70 CPU min for the order; 1000-vector trial, 1 thread: 56 CPU s = 61 CPU min; again on a quiet machine (cores 2-7, load about 4, ss beside it): 19,975 vectors in 27.5 min, about 90 min for the order at that rate, stopped for the session end | `make adder-exhaustive` (reports/adder_exhaustive.md); `make adder-trials` | 2026-12-16 | 13 |
| exhaustive-ss | adder8 exhaustive proof (65,536 pairs), one ngspice session, ss | <= 30 min on 8 cores | 84.7 min (f86657a, PWL inputs); PULSE inputs, 2 threads: run stopped for the deadline at 17,068 of 65,536 vectors after 30 min wall / 18 CPU min on the shared machine (load 18-21), i.e. about 70 CPU min for the order; again on a quiet machine (cores 2-7, load about 4, tt beside it): 18,740 vectors in 27.5 min, about 96 min for the order at that rate, stopped for the session end | `make adder-exhaustive` (reports/adder_exhaustive.md) | 2026-12-16 | 13 |
| block-clock-tt | integration block meets its clock at tt | slack >= 0 at 5.0 ns | -2.303 ns | `make block` (reports/block.md) | 2026-12-16 | 13, 14 |
| block-clock-ss | integration block meets its clock at ss | slack >= 0 at 5.0 ns | -7.829 ns | `make block` (reports/block.md) | 2026-12-16 | 13, 14 |
| adder-carry-tt | adder8 worst carry delay vs 8 x sky130_fd_sc_hd__fa_1, same ngspice run, tt | <= 1.0 x | 3.20 x (6.211 / 1.939 ns) | `make adder-compare` (reports/adder_vs_fa1.md) | 2026-12-16 | 13, 14 |
| adder-carry-ss | adder8 worst carry delay vs 8 x sky130_fd_sc_hd__fa_1, same ngspice run, ss | <= 1.0 x | 3.27 x (10.899 / 3.335 ns) | `make adder-compare` (reports/adder_vs_fa1.md) | 2026-12-16 | 13, 14 |
| delay-xor2_1 | nt_dcv__xor2_1 worst delay at 0.1 ns / 5 fF vs hd xor2_1, tt | <= 1.5 x | 3.24 x (0.628 / 0.194 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-xor3_1 | nt_dcv__xor3_1 worst delay at 0.1 ns / 5 fF vs hd xor3_1, tt | <= 1.5 x | 2.52 x (1.070 / 0.424 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-maj3_1 | nt_dcv__maj3_1 worst delay at 0.1 ns / 5 fF vs hd maj3_1, tt | <= 1.5 x | 2.54 x (0.961 / 0.379 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-and2_1 | nt_dcv__and2_1 worst delay at 0.1 ns / 5 fF vs hd and2_1, tt | <= 1.5 x | 2.45 x (0.456 / 0.186 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-ao21_1 | nt_dcv__ao21_1 worst delay at 0.1 ns / 5 fF vs hd a21o_1, tt | <= 1.5 x | 3.01 x (0.614 / 0.204 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| delay-mux2_1 | nt_dcv__mux2_1 worst delay at 0.1 ns / 5 fF vs hd mux2_1, tt | <= 1.5 x | 1.82 x (0.622 / 0.341 ns) | `make reports` (reports/library.md) | 2026-12-16 | 14 |
| adder8-lib-states | adder8 Liberty: every table value the worst over the sensitising side states of `nesttile.macro.char.variants` (both propagate polarities, both carry-in / other-operand settings) | committed = regenerated with the variants (2 %) | committed tables are the (A,B)=(1,0) state only: up to 4.7 % below the (0,1) state (CI -> CO_N cell_fall 5.357 vs 5.610 ns, tt, 0.15 ns / 5 fF); regeneration ~558 decks per corner | `python -m nesttile.macro.char arc --corner tt`, then `make adder-liberty` | 2026-12-16 | 15 |
| cml-chain-xor2 | CML chain with the xor2 (tests/cases/cml_chain.v: bias + 5 cmlbuf + cmlxor2 + cml2d) routed by OpenROAD and signed off | 0 DRVs, Magic 0 / KLayout 0, LVS match | 9 DRVs after 55 router iterations (default density); 5 DRVs at utilisation 0.25 / density 0.35: met2 shorts where the router reaches the xor2's B/B_N pins under its Y met2 strap, one A/A_N met1 short; LVS no match (a 21-site variant with B/B_N reachable from y-track 1 also stopped at 5 after 21 iterations). The buffer chain without the xor2 (tests/cases/cml_chain_buf.v) meets it in CI | `python -m nesttile.pnr.cmlchain` | 2026-12-16 | 17 |
| cml-corners-ci | CML swing / function / bias checks at ff, sf, fs in CI (`make corners`) | run in CI at every corner | not in CI: the DCVSL corners (nesttile.char.models.CORNERS) now hold tt, ss, ff, sf, fs, ss_n40, but the CML checks in the build run at nesttile.flow.CML_CORNERS = tt, ss only; a trial with ff 1.95 V -40 C, sf/fs 1.8 V 25 C entries passes every CML cell (min swing cmlbuf ff/sf/fs 1.025/1.130/0.612 V vs stated 0.85/0.90/0.50, cmlxor2 0.843/0.945/0.499 V vs 0.70/0.75/0.40; tail current cmlbuf 63.3/35.2/44.5 uA; V(BIAS) 1.013/0.864/1.147 V, bias supply 115.5/63.4/87.2 uA) | `python -m nesttile.sim.cml CELL CORNER` | 2026-12-16 | 17, 15 |
| cml-arc-recheck | CML arc re-simulated independently of the characteriser (swing-check bench: real CML driver, fan-out load) within 10 % of lib/nt_dcv_cml_tt_025C_1v80.lib, every CML cell | <= 10 % | nt_dcv__cml2d_1 A->Y rise 10.2 % (0.3105 ns simulated vs 0.2818 ns Liberty), fall 8.1 %; cmlbuf 3.1 / 2.4 % and cmlxor2 5.7 / 3.2 % meet it (asserted in tests/test_cml.py). The converter's tables come from linear CML-level ramps; a real driver's slower tail delays it more | `python -m nesttile.flow arc cml2d_1` | 2026-12-16 | 17 |
| adder-corners | adder8 CI subset (632 vectors, R+C extraction vs Verilog and a + b) at ff, sf, fs, ss_n40, period >= 1.5 x worst settle | PASS | not run yet; periods provisional (ff 11 ns, sf / fs / ss_n40 19 ns as ss) | `make adder-corners` | 2026-12-16 | 15 |
| mc-fs | DCVSL leaves under local mismatch at fs (1.60 V 100 C), 1000 runs per leaf: every run resolves within 1.5 x nominal | 0 failing runs per leaf | all 7 leaves fail (runs over 1.5 x / worst): mux2 17 / 1.863 x, ao21 15 / 2.234 x, xor2 13 / 1.755 x, and2 10 / 1.813 x, xor3 9 / 1.746 x, maj3 3 / 1.696 x, d2s 1 / 1.559 x; no function failure; sigma 9-14 % of nominal (sf: all pass, worst 1.267 x) | `make mc-skew` (reports/mc_1000_sf_fs.md) | 2026-12-16 | 15, 14 |
| gcd-period-tt | gcd minimum clock period met at tt, ORFS on nt_dcv vs on sky130hd (one run) | <= 1.5 x | 5.65 x (17.740 / 3.143 ns) | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-period-ss | gcd minimum clock period met at ss, ORFS on nt_dcv vs on sky130hd (one run) | <= 1.5 x | 5.19 x (31.335 / 6.036 ns) | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-core-area | gcd core area, ORFS on nt_dcv vs on sky130hd (one run) | <= 1.0 x | 1.52 x (8445.3 / 5540.3 um2) | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-routed-ci | the routed, signed-off, gate-level-simulated gcd in CI (`make test`) | within the 60-min CI budget on 2 cores | not in CI: runs by `make gcd` / `make gcd-test` (one `make gcd`-equivalent run: 1092.8 s wall on the loaded 8-core machine, 2 OpenROAD threads) | `make gcd-test` | 2026-12-16 | 16 |
| dff-power | nt_dcv__dff_1 internal energy in the Liberty (clock and data arcs) | characterised like the leaves | absent: leakage only, so OpenSTA power of a clocked design misses the flops' internal energy | `make liberty` (lib/*.lib) | 2026-12-16 | 16 |
| dff-constraint-tables | dff setup / hold / min pulse width versus CLK and data transition | NLDM tables over the slew grid | scalar, at CLK 0.15 ns / data 0.04 ns / 5 fF; at ff the minimum pulse width is the narrowest pulse the bench draws (two ramps, it already passes there): a conservative bound, not a measured minimum | `python -m nesttile.flow char dff_1`; `python -m nesttile.flow char dff_1` (ff) | 2026-12-16 | 16 |
| synth-dual-ports | nesttile.synth option: dual-rail primary ports instead of s2d / d2s | offered | not implemented | `python -m nesttile.synth --help` | 2026-12-16 | 16 |
| gcd-power-common | gcd power at a common clock met by both libraries at ss, flops' internal energy included | one figure | at 30 ns: 240.13 uW (nt_dcv, no flop internal energy; ss needs 31.3 ns) vs 334.47 uW | `make gcd-compare` (reports/gcd.md) | 2026-12-16 | 16 |
| gcd-33ns-run | `make gcd` end to end at its default 33 ns (verdict pass) | pass in one run | routed run at 30 ns: DRC 0/0, LVS match, gate-level sim 1533 transactions 0 mismatches, ss slack -2.063 ns (FAIL); the same design meets 33 ns (ss +0.337 ns) by STA alone | `make gcd` (reports/gcd_block.md) | 2026-12-16 | 16 |
| recheck-seq | independent re-check of nt_dcv__dff_1 (own deck writer, every arc incl. setup / hold / min pulse width, every corner) | as for the combinational cells (nesttile.recheck) | clock-to-Q of both rails re-simulated at tt on a bench built from nesttile.char.seqchar's Bench (shares the characteriser's deck writer); setup, hold and pulse width not re-checked | `python -m nesttile.flow recheck dff_1` | 2026-12-16 | 15, 16 |
