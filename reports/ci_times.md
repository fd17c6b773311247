# CI wall time on 2 cores

Command: `taskset -c 0,1 bash .ci/run` on a fresh clone of main (run 2026-12-16 10:41, commit after
"docs/template.md regenerated (pdecap entry)"), `make -j2 test`, pinned to 2 of the 8 cores while two
single-threaded ngspice processes (the exhaustive adder proof, tt and ss) ran on the other cores.

| stage | wall s |
|---|---|
| cells: model check + gds drc pins lvs pex func char arc + abutment array (22 cells) | 429.7 |
| liberty: both corners from all cells | 0.6 |
| views + reports + P&R smoke + checks + summary | 23.2 |
| pytest (298 tests: incl. the Monte Carlo tests (50 runs per DCVSL leaf and corner, planted faults), the model check, the adder macro's DRC/LVS, 632-vector subset at tt and ss, Liberty deck re-simulation, and the routed block with the macro) | 743.9 |
| **total (.ci/run)** | **1207 (20 min 7 s)** |

The stage table is written by `make test` into build/stage_times.md on every run.  Against the
previous measurement (633 s, 249 tests, 07:05): the cells stage grew by the larger
xor3/maj3 characterisation, the pytest stage grows by the Monte Carlo file (116 s alone on 2 cores)
and the run shared the machine with the exhaustive proof.  Within the 60-minute CI limit.
