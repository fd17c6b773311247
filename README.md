# nest-tile

DCVSL (differential cascode voltage switch logic) standard cells for SkyWater
SKY130 (`sky130A`), in our own row template **2.38 um tall** (7 x 0.34 um
tracks, site `nt_dcv_site` 0.46 um) instead of sky130_fd_sc_hd's 2.72 um.
Library prefix: `nt_dcv` (cells `nt_dcv__<function>_<drive>`).

## The DCVSL cells (issue 14)

Every DCVSL logic function (xor2, xor3, maj3, and2, ao21, mux2) drives its pins
through a static output stage (`nesttile/outstage.py`: one nfet_01v8 +
pfet_01v8_hvt inverter per rail), so no external load hangs on the ratioed
cross-coupled node; the cross-coupled rails are internal nets `q` (= Y) and
`q_n` (= Y_N) and the stage inverts them (Y = ~q_n, Y_N = ~q), so the pin
functions are unchanged.  Drives 1, 2 and 4 (`_1`, `_2`, `_4`) differ only in
the stage (1, 2 or 4 fingers per inverter); core and loads are drive 1's.
`nt_dcv__xor3u_1` and `nt_dcv__maj3u_1` (u = unbuffered) keep the ratioed
rails as the pins: denser, slower under load; the adder macro's dense tile
uses them.

## Two commands

```
make          # set up .venv, build every cell from source, all views, all checks, summary table
make test     # the same, then the pytest suite (this is what .ci/run calls)
```

Needs the open EDA stack on PATH (magic, netgen, klayout, ngspice, iverilog,
openroad, sta) and the kit at `$PDK_ROOT/$PDK` (`$PDK_ROOT` must be set; `$PDK` defaults to `sky130A`).
`make` creates `.venv` and installs `requirements.txt` (klayout from PyPI for
`klayout.db`, pytest). `make -j2` is safe. Everything generated lands in
`build/` (never committed).

## What is in the repository

| path | what |
|---|---|
| `nesttile/rules.py` | the rule table: every width, spacing, enclosure and template number, tagged with its kit rule (`poly.2`, `licon.14`, ...) or `tmpl.*` with its derivation; consistency checks run on import |
| `nesttile/layers.py` | kit layer names -> GDS numbers, once |
| `nesttile/geom.py` | drawing primitives on `klayout.db` (no PCells) |
| `nesttile/outstage.py` | the one drawing of the DCVSL output stage (one inverter per rail, 1/2/4 fingers), placed beside a cell's core |
| `nesttile/library.py` | the one list of cells, their pins, functions and dual-rail pairs |
| `cells/<function>/` | per cell: layout script `.py`, hand-written `.cdl`, generated `.lef` and `.v` (committed, CI proves they equal the regenerated ones) |
| `nesttile/arrays.py` | sign-off contexts: tap\|cell\|tap, and the two-row abutment array (second row flipped) |
| `nesttile/signoff/` | Magic drc(full) + extraction, the kit KLayout deck (all flags), netgen LVS from its JSON, our pin check |
| `nesttile/sim/func.py` | ngspice on the Magic R+C netlist at tt and ss against the Verilog model in Icarus |
| `nesttile/views/` | LEF, Verilog (with specify), Liberty writers; `libgen` builds the corner libraries |
| `nesttile/char/` | ngspice characterisation (trimmed kit models generated at run time under `build/models`) |
| `lib/` | the two corner Liberty files (generated, committed) |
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
6. `func`: every legal (complementary) input vector on the R+C netlist in ngspice at tt (1.80 V, 25 C) and ss (1.60 V, 100 C); both rails sampled; same vectors on the Verilog model in Icarus (`-gspecify`); all three must agree and every output pair be complementary.
7. `char`: NLDM characterisation (5 slews x 5 loads) of the R+C netlist at tt and ss, dual-rail aware: every input pair is driven complementarily, both output rails are arcs, `complementary_pin` marks the pairs, the resolve time (input pair crossing -> both output rails past 50 %) is the cell attribute `resolve_time`. `lib/nt_dcv_{tt_025C_1v80,ss_100C_1v60}.lib` are generated from all cells; the build proves the committed files equal the regenerated ones within 2 % (numbers come from ngspice) and OpenSTA reads both without a warning.
8. `arc`: one arc per cell re-simulated and required within 10 % of its committed Liberty entry.
9. views: LEF and Verilog (specify delays from the committed tt Liberty) regenerated and compared byte for byte with the committed ones; OpenROAD places and routes a block of the cells (0 DRVs required); the library table (`reports/library.md`), the datasheets (`docs/datasheets/`, layout pictures drawn into `build/datasheets/`) and the kit XOR check (`reports/kit_xor.md`: no cell equals a same-width sky130_fd_sc_hd cell) are regenerated and compared.

After a deliberate change: `make update-views update-reports` rewrites the committed views and reports.

## Putting your own design on the library

1. Write a gate-level netlist (structural Verilog, named connections, scalar nets)
   in nt_dcv cells. DCVSL cells take both rails of every input (A and A_N, ...)
   and drive both output rails (Y, Y_N). Convert single-rail signals with
   nt_dcv__s2d_1 and back with nt_dcv__d2s_1. Swapping the rails of a pair is a
   free inversion. Tie a constant pair with nt_dcv__tielo_1 on one rail and
   nt_dcv__tiehi_1 on the other. yosys/abc cannot map dual-rail cells: write or
   generate the netlist yourself (see tests/cases/block.v).
2. Check the dual-rail structure and timing (both corners):
       python -m nesttile.pnr.dualrail my.v my_top
3. Place, route and sign off with plain OpenROAD (`make block` does this for tests/cases/block.v):
       python -m nesttile.pnr.block build/mine --netlist my.v --top my_top --report build/mine/report.md
   This writes the routed DEF and SPEF, the merged GDS (our cells' layouts), and
   Magic / KLayout DRC, netgen LVS, tap-distance, STA (tt, ss) and dual-rail
   results to build/mine/result.json.
4. Or with OpenROAD-flow-scripts, using the platform in platform/nt_dcv (nothing
   is written into $FLOW_HOME; `make orfs-block`): copy platform/nt_dcv/block/config.mk, set
   DESIGN_NAME, SYNTH_NETLIST_FILES (your netlist; yosys is skipped), SDC_FILE,
   DIE_AREA and CORE_AREA (core origin and size on the 0.46 x 2.38 um site/row
   grid), then
       make -C $FLOW_HOME DESIGN_CONFIG=$PWD/my/config.mk WORK_HOME=$PWD/build/orfs route
   Keep DONT_BUFFER_PORTS=1 if you want LVS against your own netlist. Write the
   DEF from results/.../5_route.odb (openroad: read_db; write_def) and stream it
   with python -m nesttile.pnr.merge, then sign off with nesttile.signoff.

## Other make targets

| target | what |
|---|---|
| `make block` | the integration block (tests/cases/block.v): every leaf cell and the adder hard macro `nt_dcv__adder8d` placed and routed by OpenROAD, merged GDS through Magic, the KLayout deck and netgen, STA at tt and ss with the dual-rail check; `reports/block.md`. `python -m nesttile.pnr.block --adder f` swaps in the fast `nt_dcv__adder8f` (CI routes and signs it off; its STA waits for its ss Liberty, FIGURES.md) |
| `make orfs-block` | the leaf-cell part of the block (tests/cases/block_cells.v) through OpenROAD-flow-scripts with `platform/nt_dcv` (the macro is not yet placed there) |
| `make density` | pin density and area beside sky130_fd_sc_hd (`reports/density.md`) |
| `make viastack` | lumped inter-cell R/C (our extraction and the reference paper's) on the buffers and the adder chain (`reports/viastack.md`, plot in `build/viastack/`) |
| `make mc N=1000` | local-mismatch Monte Carlo of the DCVSL leaves at tt and ss (`reports/mc_1000.md`): every run must resolve within 1.5 x nominal; CI runs 50 runs per leaf and corner plus the planted faults (one load 2x wide, an inner node cut) in `tests/test_mc.py` |
| `make adder` | the 8-bit dual-rail adder macro in both variants (below): tiles by abutment, Magic drc(full) + KLayout deck, netgen LVS vs `macro/adder8/<macro>.cdl`, R+C extraction, LEF/Verilog compared with `macro/adder8/` (CI runs it in `tests/test_adder.py` for both, with a 632-vector subset at tt and ss and one re-simulated Liberty deck) |
| `make adder-exhaustive` | all 65,536 operand pairs at tt and ss of one variant (`ADDER_VARIANT=f` or `d`), one ngspice session per corner, against the Verilog model and a + b (`reports/adder_exhaustive.md`; wall time per corner in the report, both corners side by side) |
| `make adder-trials` | the 1000-vector timing trials behind the exhaustive run's order and ngspice options (table in the same report) |
| `make adder-compare` | both variants beside an 8-bit ripple of the kit's `sky130_fd_sc_hd__fa_1` in one ngspice run per corner (`reports/adder_vs_fa1.md`: carry delay, energy per operation, area, and the issue-14 targets met or not) |
| `make adder-liberty` | each variant's Liberty (`macro/adder8/<macro>_{tt_025C_1v80,ss_100C_1v60}.lib`, the corners of `variant.lib_corners`: the fast variant's ss is not yet characterised, FIGURES.md) from ngspice, compared with the committed files (2 %); `python -m nesttile.macro.char --variant f --corner ss --resume` keeps the decks an interrupted run finished |

### The adder macro: two variants, picked like a drive strength

| macro | what | per bit | pick it for |
|---|---|---|---|
| `nt_dcv__adder8d` | dense | `tapvpwrvgnd_1` \| `xor3u_1` \| `maj3u_1`, the unbuffered DCVSL leaves; 290 um2, carry 5.97 / 10.58 ns tt / ss (3.1 / 3.2 x 8 x hd fa_1) | area |
| `nt_dcv__adder8f` | fast | `inv_1` x 2 \| `xor3u_1` \| `tapvpwrvgnd_1` \| `maj3u_1` \| `inv_1` x 2 (395 um2, carry 2.81 / 5.04 ns tt / ss: 1.45 / 1.51 x fa_1, energy 3.9 x): the same DCVSL leaves with a static inverter on every rail that leaves the tile (the carry chain runs on the pull-down's falling edge and the inverters drive the wire to the next tile; no external load on a ratioed node); the carry enters the sum cell on its steering pair next to the outputs (A) and the carry cell on its top device (C) | speed |

Both are 8-bit ripple adders by abutment with the same 52 signal pins (A, A_N, B, B_N bus pairs,
CI/CI_N, S, S_N, CO/CO_N) and the same LEF pin places on met3 / met2, so swapping the cell name in a
netlist swaps the variant (`python -m nesttile.pnr.block --adder d` does that for the block).
The variants are plain data in `nesttile/macro/variant.py` (leaf cells, which leaf pin goes to which
tile net, via-stack kinds); every macro tool takes `--variant d|f`; committed views of both lie side
by side in `macro/adder8/` (`.cdl` hand-written, `.lef`, `.v`, `.md` datasheet, `.lib` per corner).
Figures of both beside the kit: `reports/adder_vs_fa1.md`.

Work in progress: see `wip/README.md` (the issue-5 sizing study behind the load lengths).
