# nest-tile

DCVSL (differential cascode voltage switch logic) standard cells for SkyWater
SKY130 (`sky130A`), in our own row template **2.38 um tall** (7 x 0.34 um
tracks, site `nt_dcv_site` 0.46 um) instead of sky130_fd_sc_hd's 2.72 um.
Library prefix: `nt_dcv` (cells `nt_dcv__<function>_<drive>`).

## Two commands

```
make          # set up .venv, build every cell from source, all views, all checks, summary table
make test     # the same, then the pytest suite (this is what .ci/run calls)
```

Needs the open EDA stack on PATH (magic, netgen, klayout, ngspice, iverilog,
verilator, yosys, openroad, sta) and the kit at `$PDK_ROOT/$PDK` (`$PDK_ROOT` must be set; `$PDK` defaults to `sky130A`).
`make` creates `.venv` and installs `requirements.txt` (klayout from PyPI for
`klayout.db`, pytest). `make -j2` is safe. Everything generated lands in
`build/` (never committed).

## Figures not yet met, skips, releases

- `FIGURES.md` is the one list of figures the project targets and does not yet meet (what, target,
  measured, the command that measures it, date, issue). `.ci/run` prints it at the end of every run,
  pass or fail (`python -m nesttile.ledger print`). A row leaves only when its command shows the
  figure met.
- Nothing is skipped: a test whose tool or kit is missing fails with a message naming it
  (`tests/need.py`, marker `@requires(...)`); a skip or xfail that reaches the run turns the session
  red (`conftest.py`); `tests/test_ledger.py` scans `tests/` for skip markers.
- `make release` writes `build/release/nt_dcv-<VERSION>.tar.gz` (a GDS per cell drawn fresh from its
  script, LEF, Verilog, CDL, datasheets, every Liberty corner in `lib/`, the macro(s), the platform
  folder, `MANIFEST.sha256`) after the full check chain, and refuses while `FIGURES.md` holds a row,
  naming the rows.

## What is in the repository

| path | what |
|---|---|
| `nesttile/rules.py` | the rule table: every width, spacing, enclosure and template number, tagged with its kit rule (`poly.2`, `licon.14`, ...) or `tmpl.*` with its derivation; consistency checks run on import |
| `nesttile/layers.py` | kit layer names -> GDS numbers, once |
| `nesttile/geom.py` | drawing primitives on `klayout.db` (no PCells) |
| `nesttile/library.py` | the one list of cells, their pins, functions and dual-rail pairs |
| `cells/<function>/` | per cell: layout script `.py`, hand-written `.cdl`, generated `.lef` and `.v` (committed, CI proves they equal the regenerated ones) |
| `nesttile/arrays.py` | sign-off contexts: tap\|cell\|tap, and the two-row abutment array (second row flipped) |
| `nesttile/signoff/` | Magic drc(full) + extraction, the kit KLayout deck (all flags), netgen LVS from its JSON, our pin check |
| `nesttile/sim/func.py` | ngspice on the Magic R+C netlist at every corner against the Verilog model in Icarus |
| `nesttile/synth/` | RTL -> dual-rail netlist (yosys mapping, rail-pair converter, formal equivalence vs the RTL, gate-level simulation vs the RTL) |
| `nesttile/views/` | LEF, Verilog (with specify), Liberty writers; `libgen` builds the corner libraries |
| `nesttile/char/` | ngspice characterisation (trimmed kit models generated at run time under `build/models`); `models.py` holds the one corner list |
| `nesttile/recheck/` | the independent Liberty re-check: its own deck writer (the kit's full model library) and measurements, every sensitising state of every arc |
| `lib/` | the corner Liberty files, one per corner (generated, committed) |
| `nesttile/reports/` | library table and datasheets beside sky130_fd_sc_hd |
| `nesttile/pnr/` | OpenROAD smoke: kit tech LEF + ours, our SITE, taps, met1 follow-pins, route, DRVs |
| `nesttile/flow.py` | one sign-off step for one cell (called by the Makefile), and the summary |
| `docs/template.md` | the row template: every band and edge, from the rule table |
| `reports/` | short committed results |

## Sign-off chain (per cell, `make` runs all of it)

0. `models` (once for the library): every (device, W, L) of the hand-written CDLs is simulated alone at tt and ss with the BSIM4 parameter checks ON (`nesttile/char/modelcheck.py`; our simulation decks set `ng_nomodcheck` for speed, which would hide an invalid model bin) and must give no `Fatal` and a lower on-current at ss than at tt. This found the kit's pfet_01v8_hvt W 0.42 bins invalid at ss from L 0.44 (Fatal) and non-physical from L 0.35; our loads and decaps stay at L 0.15-0.27 or >= 1.0 (rules `PFET_HVT_VALID_W420`).
1. `gds`: the cell's layout script draws it from the rule table.
2. `drc`: Magic `drc(full)` with the kit magicrc, counted on a flattened copy, and the kit's `sky130A_mr.drc` with `feol beol offgrid floating_met` on, both on tap|cell|tap; both also on the abutment array of every cell with itself and every other cell over two rows (second flipped). Zero errors required.
3. `pins`: every pin shape lies on its drawing layer, every label on a pin shape.
4. `lvs`: Magic extraction, netgen with the kit setup against the hand-written `.cdl`; pass decided from the JSON. Cells with no devices (tap, fill) get the stated structural test of `nesttile/signoff/ties.py` instead (netgen has nothing to compare).
5. `pex`: Magic extraction with R and C (extresist).
6. `func`: every legal (complementary) input vector on the R+C netlist in ngspice at every corner (`nesttile/char/models.py`: tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V -40 C, sf 1.60 V -40 C, fs 1.60 V 100 C, ss_n40 1.60 V -40 C; why sf/fs/ss_n40 sit there: `make corner-choice` and the table in `nesttile/char/models.py`); both rails sampled; same vectors on the Verilog model in Icarus (`-gspecify`); all three must agree and every output pair be complementary.
7. `char`: NLDM characterisation (5 slews x 5 loads) of the R+C netlist at every corner, dual-rail aware: every input pair is driven complementarily; every output rail is timed from BOTH rails of every input pair it depends on (a DCVSL rail falls through the complement tree: and2's Y from A, A_N, B, B_N), timing_sense from the legal (complementary) states (and2 A -> Y positive, A_N -> Y negative; xor2 non_unate); every table value is the worst over ALL sensitising side states at that point (no `when` arcs; stated in the Liberty header and the datasheets); `complementary_pin` marks the pairs; the resolve time (input pair crossing -> both output rails past 50 %) is the cell attribute `resolve_time`. `lib/nt_dcv_<corner>.lib` are generated from all cells; the build proves the committed files equal the regenerated ones within 2 % for every corner (numbers come from ngspice) and OpenSTA reads them all without a warning.
8. `recheck`: the independent re-check (`nesttile/recheck`, no code shared with the characteriser: the kit's full `sky130.lib.spice` section, its own deck and crossings measured on the written waveforms) at tt and ss: it derives every arc and its timing_sense from the function, requires each in the committed Liberty, simulates every sensitising side state at one table point per arc (rotating over the grid), and requires the Liberty delay and transition to be no faster than the slowest state (within 1 % / 1 ps: the measured deck-to-deck agreement on correct tables is -0.6 % at worst) and at most 10 % above it. `make corners` runs it at every corner.
9. views: LEF and Verilog (specify delays from the committed tt Liberty) regenerated and compared byte for byte with the committed ones; OpenROAD places and routes a block of the cells (0 DRVs required); the library table (`reports/library.md`), the datasheets (`docs/datasheets/`, layout pictures drawn into `build/datasheets/`) and the kit XOR check (`reports/kit_xor.md`: no cell equals a same-width sky130_fd_sc_hd cell) are regenerated and compared.

After a deliberate change: `make update-views update-reports` rewrites the committed views and reports.

## Which Python

Every `python -m nesttile...` command below means the project's interpreter,
`.venv/bin/python` (created by `make setup` with klayout and pytest), run from the
repository root; or any interpreter after `pip install -e .` (pyproject.toml; with an
old setuptools and no network, `pip install --no-build-isolation -e .` needs the
`wheel` package; `python setup.py develop` works without it). The tools (yosys,
openroad, sta, magic, netgen, klayout, ngspice, iverilog) come from PATH, the kit from
`$PDK_ROOT/$PDK`, OpenROAD-flow-scripts from `$FLOW_HOME`.

## Putting your own design on the library

1. From RTL (one clock, positive-edge flops, synchronous reset; no latches):
       python -m nesttile.synth my.v my_top           # or: make synth RTL=my.v TOP=my_top
   yosys maps the RTL to a single-rail gate set whose every gate is one of our DCVSL
   functions with free inversions (`abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX,NMUX,AOI3,OAI3`:
   ABC sees only this gate list, never our dual-rail Liberty); `nesttile.synth.convert`
   makes every net a rail pair (an inverter is a rail swap, constants one tiehi/tielo pair,
   each input bit an nt_dcv__s2d_1, each output bit an nt_dcv__d2s_1, each register bit an
   nt_dcv__dff_1 on the single-rail clock). Ports are scalar (`req_msg_3` for bit 3 of
   `req_msg`); `<top>_bus.v` beside the netlist gives it the RTL's vector ports.
   Every synthesis runs the formal equivalence check of the dual-rail netlist (cells'
   Verilog models) against the RTL: yosys miter, ABC `dprove` (sequential, flops from 0).
   A latch, an asynchronous reset, a negative-edge flop or an unknown cell is refused
   with a message naming it. Out: `build/synth/<top>/<top>.v`.
   Or write a gate-level netlist yourself (structural Verilog, named connections, scalar
   nets) in nt_dcv cells: DCVSL cells take both rails of every input (A and A_N, ...) and
   drive both output rails (Y, Y_N); swapping the rails of a pair is a free inversion.
2. Check the dual-rail structure and timing (both corners):
       python -m nesttile.pnr.dualrail my.v my_top [--clock clk --period 10]
3. Place, (clock-tree synthesise,) route and sign off with plain OpenROAD:
       python -m nesttile.pnr.block build/mine --netlist my.v --top my_top [--clock clk] --period 10 --report build/mine/report.md
   This writes the routed DEF, SPEF and (with a clock) the routed netlist, the merged GDS,
   Magic / KLayout DRC, netgen LVS, tap-distance, STA (tt, ss) and dual-rail results to
   build/mine/result.json. The verdict includes timing: negative worst slack at tt or ss
   at `--period` fails the block. `make gcd` runs the whole path on the ORFS gcd,
   with a gate-level simulation of the routed netlist against the RTL
   (`python -m nesttile.synth.gatesim`).
4. Sign a routed design off in one command (DEF or GDS):
       python -m nesttile.signoff build/mine/my_top.def --netlist ROUTED_NETLIST.v --top my_top
5. Or with OpenROAD-flow-scripts, using the platform in platform/nt_dcv (nothing is
   written into $FLOW_HOME; `make orfs-block`): copy platform/nt_dcv/gcd/config.mk (or
   block/config.mk) anywhere, set DESIGN_NAME, SYNTH_NETLIST_FILES (your netlist; ORFS
   yosys is skipped), SDC_FILE and CORE_UTILIZATION or DIE_AREA/CORE_AREA, and run with
   NT_ROOT pointing at this checkout:
       make -C $FLOW_HOME DESIGN_CONFIG=$PWD/my/config.mk NT_ROOT=<nest-tile> WORK_HOME=$PWD/build/orfs finish
   `finish` writes the GDS through a KLayout tech file generated at run time from the
   kit's sky130A.lyt (platform/nt_dcv/klayout_tech.py, under build/platform/). ORFS's
   resizer may buffer single rails of a pair (logically correct, but the dual-rail check
   then reports the pair); the plain flow does not buffer.

## Other make targets

| target | what |
|---|---|
| `make synth` | `RTL=... TOP=...` (default: the ORFS gcd) through nesttile.synth, with the equivalence check |
| `make gcd` | the ORFS gcd from RTL: synthesis + equivalence, place, CTS, route, DRC/LVS, STA at tt/ss at `GCD_PERIOD`, dual-rail check, gate-level simulation of the routed netlist vs the RTL (`build/gcd/gcd.md`) |
| `make gcd-test` | `longtests/test_gcd.py`: the routed gcd's checks as pytest, and a pair swapped in the routed netlist caught by the gate-level simulation (not in `make test`: FIGURES.md gcd-routed-ci) |
| `make gcd-compare` | gcd through ORFS on sky130hd and on nt_dcv in one run (`reports/gcd.md`) |
| `make block` | the integration block (tests/cases/block.v): every leaf cell and the adder8 hard macro placed and routed by OpenROAD, merged GDS through Magic, the KLayout deck and netgen, STA at tt and ss with the dual-rail check; `reports/block.md` |
| `make orfs-block` | the leaf-cell part of the block (tests/cases/block_cells.v) through OpenROAD-flow-scripts with `platform/nt_dcv` (the macro is not yet placed there) |
| `make density` | pin density and area beside sky130_fd_sc_hd (`reports/density.md`) |
| `make viastack` | lumped inter-cell R/C (our extraction and the reference paper's) on the buffers and the adder chain (`reports/viastack.md`, plot in `build/viastack/`) |
| `make mc N=1000` | local-mismatch Monte Carlo of the DCVSL leaves at tt and ss (`reports/mc_1000.md`): every run must resolve within 1.5 x nominal; CI runs 50 runs per leaf and corner plus the planted faults (one load 2x wide, an inner node cut) in `tests/test_mc.py` |

| `make corners` | every corner: function on the R+C netlist, characterisation, `lib/nt_dcv_<corner>.lib` rewritten, the independent re-check of every arc of every cell, Monte Carlo of the DCVSL leaves (`CORNER_MC_N`, default 100 runs per leaf and corner, the 1.5 x criterion), `reports/corners.md` compared |
| `make corner-choice` | the nominal resolve time of every leaf at ss / sf / fs, 1.60 V, -40 C and 100 C: why the skewed and cold corners sit where they do (`build/reports/corner_choice.md`) |
| `make mc-skew` | 1000 mismatch runs per leaf at sf and fs (`reports/mc_1000_sf_fs.md`: sf passes, fs fails in every leaf, FIGURES.md mc-fs) |
| `make adder-corners` | the adder macro's CI subset (632 vectors on the R+C extraction against the Verilog model and a + b) at every corner |
| `make adder` | the 8-bit dual-rail adder macro `nt_dcv__adder8`: tiles by abutment, Magic drc(full) + KLayout deck, netgen LVS vs `macro/adder8/nt_dcv__adder8.cdl`, R+C extraction, LEF/Verilog compared with `macro/adder8/` (CI runs it in `tests/test_adder.py`, with a 632-vector subset at tt and ss and one re-simulated Liberty deck) |
| `make adder-exhaustive` | all 65,536 operand pairs at tt and ss, one ngspice session per corner, against the Verilog model and a + b (`reports/adder_exhaustive.md`; wall time per corner in the report, both corners side by side) |
| `make adder-trials` | the 1000-vector timing trials behind the exhaustive run's method (input sources, macro copies in one deck, OpenMP threads; table in the same report), one after the other |
| `make adder-compare` | the macro beside an 8-bit ripple of the kit's `sky130_fd_sc_hd__fa_1` in one ngspice run per corner (`reports/adder_vs_fa1.md`) |
| `make adder-liberty` | the macro's Liberty (`macro/adder8/nt_dcv__adder8_{tt_025C_1v80,ss_100C_1v60}.lib`) from ngspice, compared with the committed files (2 %) |

## Phase 2: current-mode logic (CML)

| cell | what |
|---|---|
| `nt_dcv__cmlbias_1` | bias generator: 2 pfet_01v8_hvt (gate at VGND, the CML load device) into 3 diode nfet_01v8; drives `BIAS`, one per CML row |
| `nt_dcv__cmlbuf_1` | CML buffer: nfet_01v8 pair, tail 2 x nfet_01v8 on `BIAS`, pfet_01v8_hvt loads with the gate at VGND |
| `nt_dcv__cmlxor2_1` | CML xor2, stacked pairs (lower B pair on the tail, two cross-wired A pairs) |
| `nt_dcv__cml2d_1` | CML in, full-swing dual rail out (pair + pfet mirror load + two inverters) for the DCVSL cells |

- **Bias track**: a met1 strip y 0.750-0.980 um through every CML cell, abutting like the rails (rules `bias.*`,
  `docs/template.md`). CML cells sit in rows of their own (the DCVSL cells use that met1 channel inside);
  the LEF pin `BIAS` is USE SIGNAL, so the router joins the track across taps and fills.
- **Checks** (`make` runs them for every CML cell: `nesttile.flow` steps gds drc pins lvs pex func char, and
  the CML abutment array in four orientations): `func` is `nesttile.sim.cml`: on the R+C netlists, the bias
  cell, CML drivers fed by full-swing rails (DCVSL levels into CML), fan-out 4 + 5 fF, a Gray walk of the
  input pairs; every step must end at the stated minimum swing (`nesttile.sim.cml.STATED`) with the right
  sign and exactly one output crossing per change. Corners: tt and ss in CI; any corner of
  `nesttile.char.models.CORNERS` by `python -m nesttile.sim.cml CELL CORNER` (ff/sf/fs plug in there);
  `--plant-half-tail` runs the check on a copy with the tail half as wide (it fails). `make cml-corners` runs
  every CML check at every corner the corner machinery lists.
- **Views**: LEF/Verilog in `cells/cml*/`; Liberty `lib/nt_dcv_cml_{tt_025C_1v80,ss_100C_1v60}.lib`
  (`nesttile.char.cml`: delays at the differential crossing, static tail power as leakage; header says so);
  datasheets `docs/datasheets/nt_dcv__cml*.md` (pictures and swing/delay-vs-load plots in `build/datasheets/`).
- `make cml-compare`: `reports/cml.md`, the CML xor2 beside the DCVSL xor2 and sky130_fd_sc_hd__xor2_1
  (one ngspice run). `python -m nesttile.pnr.cmlchain [WORKDIR]`: the CML chain of `tests/cases/cml_chain.v`
  placed, routed and signed off (CI runs `tests/cases/cml_chain_buf.v`, see FIGURES.md).

Work in progress: see `wip/README.md` (the issue-5 sizing study behind the load lengths).
