# CI wall time on 2 cores

Command: `taskset -c 0,1 bash .ci/run` on a fresh clone of main (run 2026-12-16 03:12, commit after the
reports refresh), `make -j2 test`. The machine's other 6 cores were busy with other jobs (load average
9-12 on 8 cores during the run), so these are upper bounds.

| stage | wall s |
|---|---|
| cells: gds drc pins lvs pex func char arc + abutment array (22 cells) | 624.5 |
| liberty: both corners from all cells | 1.4 |
| views + reports + P&R smoke + checks + summary | 80.4 |
| pytest (all tests) | 82.7 |
| **total (.ci/run)** | **798 (13 min 18 s)** |

The stage table is written by `make test` into build/stage_times.md on every run. Within the cells stage the
largest part is characterisation (xor3 ~55 s per corner, mux2/xor2/maj3 ~20-40 s per corner) and DRC
(Magic + KLayout deck, 4-10 s per cell under load).
