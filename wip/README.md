# Work in progress (not collected by pytest, not run in CI)

`test_mc.py`: the issue-5 Monte Carlo tests. They run (`.venv/bin/python -m pytest wip/test_mc.py`,
~4 min on 2 cores) and currently FAIL for real reasons: with 50 mismatch runs at the stated
resolve criterion, xor3_1 (tt and ss), maj3_1 ss and and2_1 ss have runs that resolve too slowly
or not at all (reports/mc_1000.md: xor3_1 ss 291/1000 failing runs, 43 of them functional).
The trees must be resized before this file moves into tests/; the criterion is not to be loosened.

`test_adder.py`: the issue-4 adder macro tests (tile and 8-bit array DRC/LVS, views, a 512-vector CI
subset at tt and ss). The macro code is in nesttile/macro and its views in macro/adder8; the tests had
not finished a full run on 2 cores when this session ended, so they are not yet in tests/ (not in CI).
