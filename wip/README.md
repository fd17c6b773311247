# Work in progress (not collected by pytest, not run in CI)

`test_mc.py`: the issue-5 Monte Carlo tests. They run (`.venv/bin/python -m pytest wip/test_mc.py`,
~4 min on 2 cores) and currently FAIL for real reasons: with 50 mismatch runs at the stated
resolve criterion, xor3_1 (tt and ss), maj3_1 ss and and2_1 ss have runs that resolve too slowly
or not at all (reports/mc_1000.md: xor3_1 ss 291/1000 failing runs, 43 of them functional).
The trees must be resized before this file moves into tests/; the criterion is not to be loosened.

