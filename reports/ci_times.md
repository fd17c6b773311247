# CI wall time on 2 cores

Command: `taskset -c 0,1 bash .ci/run` on a fresh clone of main (run 2026-12-16 07:05, commit 0f2773e),
`make -j2 test`, pinned to 2 of the 8 cores while the other cores were mostly idle (the same build ran in
519 s at 06:51 while ngspice trials loaded the machine; the 07:05 run has 6 more tests).

| stage | wall s |
|---|---|
| cells: gds drc pins lvs pex func char arc + abutment array (22 cells) | 268.7 |
| liberty: both corners from all cells | 0.6 |
| views + reports + P&R smoke + checks + summary | 18.8 |
| pytest (249 tests: incl. the adder macro's DRC/LVS, 632-vector subset at tt and ss, Liberty deck re-simulation, and the routed block with the macro) | 336.9 |
| **total (.ci/run)** | **633 (10 min 33 s)** |

The stage table is written by `make test` into build/stage_times.md on every run. Within the cells stage
the largest part is characterisation (xor3 ~55 s per corner under load) and DRC (Magic + KLayout deck).
The previous measurement (03:12, heavier load, before the macro tests were in CI) was 798 s.
