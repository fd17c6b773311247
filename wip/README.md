# Work in progress (not collected by pytest, not run in CI)

`sizing_study/`: the issue-5 sizing study (2026-12-16; see its addendum: the xor3/maj3 L 0.50 result was on an invalid ss model, now two series L 0.15 gates per load): longer pfet_01v8_hvt loads per cell (xor3/maj3 L 0.50,
and2 L 0.25 on one load, ao21/mux2/xor2 L 0.25, d2s unchanged) pass 1000 mismatch runs at tt and ss (two seeds at ss)
with the unchanged 1.5x criterion while the 2x-wide-load fault still fails everywhere (smallest slowdown 1.65).
Simulation only, on edited copies of the extracted netlists (REPORT.md; the scripts expect their scratch folder
$STUDY_DIR (a scratch folder) with copies of build/res/pex and the cell netlists, see their docstrings). The sizing is now drawn
(rules.py `pload` entries, geom.py pmos gate length, the six cells' scripts and CDLs); the Monte Carlo tests moved to
tests/test_mc.py and reports/mc_1000.md passes for every leaf at tt and ss. Still to rebuild on the new leaves: the adder
macro (xor3_1 and maj3_1 changed width and pins) and its proofs.

## Issue 14 (speed redesign): branches recorded in main's history, not in its tree (2026-12-16)

Two branches of this session did not land: they were finished (green on their own) too late to go
through the six-corner characterisation, the independent re-check and a CI run with the rest. Their
commits are parents of main's merge commit "Record branches i14 and i14m" (merge strategy `ours`:
main's files did not change), so they travel with main and can be taken later:

| branch tip | what | state |
|---|---|---|
| `724519f` (i14) | static output stage per rail (`nesttile/outstage.py`) on xor2, xor3, maj3, and2, ao21, mux2; drives 2 and 4 (xor3_4 drawn, not characterised); today's xor3_1 / maj3_1 kept as `xor3u_1` / `maj3u_1`; MC senses the internal rails; library.md ratio column; pin access fixed | its own pytest 383 passed (tt/ss only); delay vs hd at 0.1 ns / 5 fF tt: mux2_1 1.37 x, maj3_1 1.82 x, xor3_1 1.86 x, and2_1 1.86 x, ao21_1 2.22 x, xor2_1 2.40 x; drives 2/4 slower than drive 1 at 5 fF (stage grows, core does not) |
| `9792401` (i14m, on i14 at 5f530fe) | adder macro generic over a variant (`nesttile/macro/variant.py`): `nt_dcv__adder8d` (dense, today's) and `nt_dcv__adder8f` (fast: inverters on every outgoing rail, carry on the top devices) | carry vs 8 x fa_1, one run: fast 1.45 x tt / 1.51 x ss, 3.86 x energy, 2.47 x area; dense 3.08 / 3.17 x; fast ss Liberty and exhaustive proof not run; block test on i14's pre-fix cells |

To take them: `git cherry-pick 89c72b6..724519f` (i14) then the i14m commits not in i14
(`git log --oneline 5f530fe..9792401`), resolve against main (Makefile, flow.py, FIGURES.md: the
corners and re-check of issue 15 landed in between), then regenerate every corner
(`make update-views`) and measure the CI time on 2 cores: i14 measured its MC test file alone at
2136 s on 2 cores (20 leaves x 2 corners x 50 runs), so the CI budget needs a decision (fewer MC
runs per drive, or drives 2/4 by make target).
