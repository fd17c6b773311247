# CI wall time on 2 cores

Command: a fresh clone of main (commit 489aa9b, 2026-12-16 19:48), `CI=true taskset -c 0,1 bash .ci/run`
(`make -j8 test` pinned to 2 of the 8 cores), while two exhaustive adder runs (2 threads each) used cores 2-7.
The views check of that run found three CML Verilog views stale (fixed in a5b9f1b); the remaining stages were
then run in the same clone on the same 2 cores (`make -j2 summary`, then `pytest -q tests`), with a second
fresh-clone CI (`taskset -c 2-7`) beside them.

| stage | wall s |
|---|---|
| cells: model check + gds drc pins lvs pex func char recheck + abutment array (27 cells incl. the flip-flop at 6 corners, 4 CML cells at tt/ss) | 1254.6 |
| liberty: every corner from all cells | 0.7 |
| views + reports + P&R smoke + checks + summary | 20.6 (+ 33.1 for the rerun after the fix) |
| pytest (377 tests) | 809.8 |
| **total (sum of stages, venv install not included)** | **about 2085 (35 min)** |

Against the previous measurement (1207 s, 298 tests): the cells stage grows by the four extra corners (ff, sf,
fs, ss_n40: func and char of every cell), the independent re-check at tt and ss, the flip-flop and the CML
cells; pytest by the re-check, synthesis, flip-flop, CML and ledger tests. Within the 60-minute CI limit.
`make test` writes the stage table into build/stage_times.md on every run.
