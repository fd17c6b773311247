# Work in progress (not collected by pytest, not run in CI)

`test_mc.py`: the issue-5 Monte Carlo tests. They run (`.venv/bin/python -m pytest wip/test_mc.py`,
~4 min on 2 cores) and currently FAIL for real reasons: with 50 mismatch runs at the stated
resolve criterion, xor3_1 (tt and ss), maj3_1 ss and and2_1 ss have runs that resolve too slowly
or not at all (reports/mc_1000.md: xor3_1 ss 291/1000 failing runs, 43 of them functional).
The trees must be resized before this file moves into tests/; the criterion is not to be loosened.


`sizing_study/`: the issue-5 sizing study (2026-12-16): longer pfet_01v8_hvt loads per cell (xor3/maj3 L 0.50,
and2 L 0.25 on one load, ao21/mux2/xor2 L 0.25, d2s unchanged) pass 1000 mismatch runs at tt and ss (two seeds at ss)
with the unchanged 1.5x criterion while the 2x-wide-load fault still fails everywhere (smallest slowdown 1.65).
Simulation only, on edited copies of the extracted netlists (REPORT.md; the scripts expect their scratch folder
$STUDY_DIR (a scratch folder) with copies of build/res/pex and the cell netlists, see their docstrings). Not yet drawn: geom.py needs a
pmos gate length, the layouts and CDLs must change, then every view, Liberty, report and the adder proof are rebuilt.
