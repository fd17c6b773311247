# Work in progress (not collected by pytest, not run in CI)

`sizing_study/`: the issue-5 sizing study (2026-12-16; see its addendum: the xor3/maj3 L 0.50 result was on an invalid ss model, now two series L 0.15 gates per load): longer pfet_01v8_hvt loads per cell (xor3/maj3 L 0.50,
and2 L 0.25 on one load, ao21/mux2/xor2 L 0.25, d2s unchanged) pass 1000 mismatch runs at tt and ss (two seeds at ss)
with the unchanged 1.5x criterion while the 2x-wide-load fault still fails everywhere (smallest slowdown 1.65).
Simulation only, on edited copies of the extracted netlists (REPORT.md; the scripts expect their scratch folder
$STUDY_DIR (a scratch folder) with copies of build/res/pex and the cell netlists, see their docstrings). The sizing is now drawn
(rules.py `pload` entries, geom.py pmos gate length, the six cells' scripts and CDLs); the Monte Carlo tests moved to
tests/test_mc.py and reports/mc_1000.md passes for every leaf at tt and ss. Still to rebuild on the new leaves: the adder
macro (xor3_1 and maj3_1 changed width and pins) and its proofs.
