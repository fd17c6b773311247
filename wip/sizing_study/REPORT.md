# Issue 5 sizing study: loads and pull-downs of the DCVSL leaves (scratch study, nothing in the repository changed)

## Addendum (16 Dec, 08:25-09:30 UTC): the L 0.50 result was simulated on an invalid model; redone with the model checks on

Our decks set `ng_nomodcheck`, which hides the BSIM4 parameter checks. With the checks on (one pfet_01v8_hvt, W 0.42,
Vgs = Vds = -VDD, ngspice-45, trimmed kit models), the model bin ngspice picks (lmin <= L < lmax) and the on-current are:

| L um | bin | tt uA | ss uA | ss checks |
|---|---|---|---|---|
| 0.15 / 0.17 | .48 | 55.4 / 53.6 | 30.6 / 27.8 | clean |
| 0.18 / 0.20 / 0.24 | .47 | 52.3 / 47.7 / 40.8 | 26.8 / 25.0 / 22.0 | clean |
| 0.25 / 0.26 / 0.27 | **.46** | 39.5 / 37.8 / 36.3 | 21.1 / 20.3 / 19.6 | clean |
| 0.28 / 0.30 | .46 | 34.9 / 32.3 | 19.0 / 18.1 | Warning Pscbe2 < 0 |
| 0.35 / 0.40 | .46 | 27.3 / 23.7 | 19.8 / **80.0** | Pscbe2, A2 warnings; ss current rises with L (non-physical) |
| 0.44 / 0.45 | .46 | 21.4 / 20.9 | - | **Fatal** Dsub < 0, Pclm <= 0 |
| 0.50 | **.45** | 18.8 | - | **Fatal** Dsub < 0, Pclm <= 0 |

tt is clean at every length. So every ss result above for L >= 0.28 (L 0.30, 0.35 and the recommended xor3/maj3 L 0.50, with its
"ss faster than tt" finding) came from an invalid model, and the Liberty built on it had 678/684 nW ss leakage for xor3/maj3.
L 0.25 (and2 Y_N, ao21, mux2, xor2) lies in bin .46, not .47 as written above, but is clean at both corners, and the
earlier results for it stand. The actual leaves were re-run at tt and ss with the checks on
(probe + 20 runs each, the real extracted netlists). None has a Fatal. The only warning is `Eta0 < 0` of the nfet_01v8 bin
(nshort_model.48) at ss, in every leaf.

### Re-study of xor3_1 / maj3_1 (study.py, model checks on in every session)

Variants: `L0.15` = the single L 0.15 load of the original (reference); `S<n>x<L>` = each load n series pfets of length L
(one gate, uncontacted inner node); `L0.15+f2` = parallel finger on every nfet. Netlists: edited copies of the extracted
L 0.50 layouts (snapshot at 08:25). Criterion, events and planted fault are unchanged (1.5 x, 2x-wide load with no mismatch, on
the variant's own nominal; for a stack, every gate of that load is made 2x wide). "Fatal lines" counts every log of that row. Worst resolve = the
cell's slowest nominal sensitising transition from the probe, compared with L0.15.

| cell | variant | runs | tt fails (worst) | ss seed 1 fails (worst) | ss seed 2 fails (worst) | 2x load tt | 2x load ss | planted, slower corner (min over loads) | nominal worst resolve tt ps (vs L0.15) | ss ps (vs L0.15) | Fatal lines |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xor3_1 | L0.15 | 200 | 0 (1.42) | 44 (NR) | - | NR, NR | NR, NR | NR | 968 | 2177 | 0 |
| xor3_1 | **S2x0.15** | 1000 | 0 (1.22) | 0 (1.37) | 0 (1.33) | 1.70, 1.66 | NR, NR | NR | 1073 (+11 %) | 1876 (-14 %) | 0 |
| xor3_1 | S2x0.18 | 1000 | 0 (1.21) | 0 (1.32) | 0 (1.29) | 1.53, 1.50 | 2.09, 2.01 | 2.01 | 1133 (+17 %) | 1994 (-8 %) | 0 |
| xor3_1 | L0.15+f2 | 1000 | 0 (1.17) | 0 (1.28) | - | 1.63, 1.62 | NR, NR | NR | 665 (-31 %) | 1135 (-48 %) | 0 |
| xor3_1 | S2x0.25 | 200 | 0 (1.11) | 0 (1.17) | - | 1.32, 1.30 | 1.47, 1.43 | **1.43** | 1338 (+38 %) | 2285 (+5 %) | 0 |
| xor3_1 | S3x0.18 | 200 | 0 (1.10) | 0 (1.13) | - | 1.35, 1.32 | 1.48, 1.44 | **1.44** | 1479 (+53 %) | 2594 (+19 %) | 0 |
| xor3_1 | S3x0.25 | 200 | - | 0 (1.11) | - | - | 1.33, 1.30 | - (tt not run) | - | 3130 (+44 %) | 0 |
| maj3_1 | L0.15 | 200 | 0 (1.38) | 16 (NR) | - | NR, NR | NR, NR | NR | 774 | 1619 | 0 |
| maj3_1 | **S2x0.15** | 1000 | 0 (1.19) | 0 (1.34) | 0 (1.24) | 1.45, 1.46 | 2.16, 2.20 | 2.16 | 970 (+25 %) | 1698 (+5 %) | 0 |
| maj3_1 | S2x0.18 | 1000 | 0 (1.18) | 0 (1.29) | 0 (1.21) | 1.37, 1.38 | 1.69, 1.71 | 1.69 | 1029 (+33 %) | 1823 (+13 %) | 0 |
| maj3_1 | L0.15+f2 | 1000 | 0 (1.13) | 0 (1.19) | - | 1.33, 1.34 | 1.96, 2.00 | 1.96 | 562 (-27 %) | 954 (-41 %) | 0 |
| maj3_1 | S2x0.25 | 200 | 0 (1.10) | 0 (1.14) | - | 1.25, 1.26 | 1.36, 1.37 | **1.36** | 1235 (+60 %) | 2119 (+31 %) | 0 |
| maj3_1 | S3x0.18 | 200 | 0 (1.11) | 0 (1.14) | - | 1.27, 1.28 | 1.37, 1.39 | **1.37** | 1378 (+78 %) | 2435 (+50 %) | 0 |
| maj3_1 | S3x0.25 | 200 | - | 0 (1.12) | - | - | 1.28, 1.29 | - (tt not run) | - | 2966 (+83 %) | 0 |

* Two series L 0.15 gates (S2x0.15) pass 1000 runs at tt and at ss with both seeds, and the planted 2x load still fails (xor3 not
  resolved at ss, maj3 2.16 x at ss). Stacks of 0.25 or three gates weaken the load so much that the 2x-load fault falls under 1.5
  (1.36-1.44). They are rejected, as the single L 0.35 was before. S2x0.18 passes too, but it is slower at both corners and has less planted-fault margin.
* With a valid model, a weaker load no longer makes ss faster than today: S2x0.15 is xor3 -14 % / maj3 +5 % at ss and +11 % / +25 % at tt.
* +f2 is faster still and passes (1000 runs at ss, seed 1 only), but it doubles the nfets (about +10 sites, not drawn).

**Drawn: S2x0.15** (rules `pload` 0.15 + `pstack` 2, geom `gate_stack`). xor3_1 stays 18 sites and maj3_1 14, Magic 0 / KLayout 0,
LVS match (4 pfets in two series pairs). The `make mc N=1000` on the real extraction is in reports/mc_1000.md: xor3 worst 1.177 tt /
1.301 ss, maj3 1.178 / 1.282; 2x load xor3 ss not resolved, maj3 ss 2.13 / 2.17. New files: `study.py` (variants S<n>x<L>, checks on),
`stack_table.py` (the table above from $STUDY_DIR/results).

Everything here comes from simulation and arithmetic in $STUDY_DIR (a scratch folder), run between 05:39 and 07:05 UTC on 16 Dec.
The simulation is nesttile.mc.run (probe + run_mc, unchanged code imported from the repository) on edited copies of the Magic R+C
netlists (snapshot of build/pex/<cell>/<cell>.pexrc.spice in $STUDY_DIR/orig). The criterion was left as it is:
FRACTION 1.5, the same events and step rule, slew 150 ps, 5 fF, tt 1.80 V 25 C, ss 1.60 V 100 C, seed 1 unless a
seed is named. **Planted fault** means each cross-coupled load in turn made 2x wide, with no mismatch, on the *variant*
netlist; its slowdown is compared with the variant's own nominal. As in reports/mc_1000.md, the value that counts is the
slower of the two corners for each load, and it must stay above 1.5.
Cross-check: my base runs give the same numbers as reports/mc_1000.md (xor3 ss nominal 2149.5 ps, 53/200 failing runs ~ 226/1000;
planted-fault table identical, e.g. and2 ss X5 1.57, d2s ss X1 1.92; d2s 1000 runs pass at both corners, worst 1.392/1.257).

## Main findings

1. **A longer load L does fix the mismatch tail, but one L for every cell breaks the planted-fault bound.** With L 0.35 um on
   every load, all 7 leaves pass 1000 runs at tt and ss (seed 1). But a weaker load also makes a 2x-wide load matter less: the smallest
   planted-fault slowdown falls to 1.18 (and2 X5), and to 1.28-1.37 in ao21, mux2, xor2 and d2s. A 1.5 limit would then no longer
   catch a 2x ratio error. Because the limit must not be loosened, **the sizing has to be chosen per cell**.
2. **A seed-1 pass of 1000 runs is not enough on its own.** xor3 L0.30 and L0.35 and maj3 L0.30 pass 1000 runs with seed 1 at ss, then
   fail with seed 2 (xor3 L0.35: 3 runs, worst 1.67 x). I checked the recommended sizings at ss with a second seed (2000 runs in all).
3. At ss a longer L *speeds up* the slow cells: the nominal resolve time there is set by the ratio fight, which a weaker load shortens.
   At tt every cell whose loads were all lengthened gets slower.
4. Parallel (folded) fingers on every nfet of xor3 (`base+f2`) also fix xor3 at ss: 1000 runs, worst 1.245, planted fault not resolved at ss,
   nominal ss -48 %, tt 655 vs 955 ps. It is electrically the best candidate, but it doubles the n devices, and I did not plan that layout (see below).

## Recommended sizing (per cell; W stays 0.42 everywhere)

| cell | sizing | MC result (failing runs / runs, worst / nominal) | planted 2x load, slower corner (min over loads) | cell worst nominal resolve, tt / ss (ps, vs today) | layout (reading the scripts; not drawn, not DRC-checked) |
|---|---|---|---|---|---|
| xor3_1 | both loads L 0.50 | ss 0/1000 (1.316) + seed 2 0/1000 (1.416); tt 0/1000 (1.144) | NR at ss (tt 1.37) | tt 1301 vs 949 (+37 %); ss 1044 vs 2134 (-51 %) | 18 sites (+1) |
| maj3_1 | both loads L 0.50 | ss 0/1000 (1.312) + seed 2 0/1000 (1.370); tt 0/1000 (1.130) | NR at ss (tt 1.29) | tt 1184 vs 752 (+57 %); ss 887 vs 1578 (-44 %) | 14 sites (+2) |
| maj3_1 (cheaper alternative) | both loads L 0.35 | ss 0/1000 (1.414) + seed 2 0/1000 (**1.495**, thin); tt 0/1000 (1.175) | 1.53 (thin) | tt 961 vs 752 (+28 %); ss 1488 vs 1578 (-6 %) | 13 sites (+1) |
| and2_1 | L 0.25 on **X0 only** (the load on Y_N that fights the A-B series stack); X5 stays 0.15 | ss 0/1000 (1.467) + seed 2 0/1000 (1.458); tt 0/1000 (1.243) | 1.65 (X5 at ss) | tt 474 vs 495 (-4 %); ss 781 vs 897 (-13 %) | fits, 6 sites (30 nm slack left) |
| ao21_1 | both loads L 0.25 | ss 0/1000 (1.382) + seed 2 0/1000 (1.385); tt 0/1000 (1.234) | 1.85 | tt 625 vs 546 (+14 %); ss 1065 vs 976 (+9 %) | 9 sites; the pmos island must move ~85 nm left (see below) |
| mux2_1 | both loads L 0.25 | ss 0/1000 (1.431) + seed 2 0/1000 (1.472); tt 0/1000 (1.230) | 1.77 | tt 641 vs 555 (+16 %); ss 1099 vs 1021 (+8 %) | fits, 11 sites |
| xor2_1 | both loads L 0.25 | ss 0/1000 (1.315) + seed 2 0/1000 (1.463); tt 0/1000 (1.191) | 1.72 | tt 640 vs 555 (+15 %); ss 1105 vs 1028 (+8 %) | fits, 11 sites |
| d2s_1 | unchanged (L 0.15) | ss 0/1000 (1.392), tt 0/1000 (1.257) | 1.66 | unchanged 166 / 250 | unchanged |

With these choices the smallest planted-fault slowdown over all leaves (slower corner) is 1.65 (and2 X5), or 1.53 if maj3 takes L 0.35.
That is still above 1.5, so the 2x-load fault still fails everywhere. Rejected options, all measured (details in the tables):
* xor2/mux2 L0.18: mux2 ss fails 1/1000.
* ao21 L0.20: ss fails 1/1000. It is the largest L that fits the ao21 layout unchanged.
* and2 with both loads longer (L0.18/0.25/0.3/0.35): planted fault X5 1.16-1.42. and2 L0.35@X0: planted fault X0 1.36.
* xor3/maj3 L0.18 and L0.25: fail at 200 runs. L0.30: fails with seed 2.
* xor3 L0.35: fails with seed 2.
* xor2/mux2/d2s at L >= 0.30 (or d2s at L >= 0.25): planted fault < 1.5.

"Nominal resolve" = the cell's slowest nominal single-pair transition (the probe over every sensitising transition, at the
characterisation reference point) vs the same probe on today's netlist. The per-event nominal of the MC session is in the tables below.
The slower event can change with the sizing, e.g. xor3 today "C fall", with L >= 0.3 "C rise". I did not explain why ss comes out
faster than tt for xor3 and maj3 at L 0.5 (xor3 1044 vs 1301 ps, maj3 887 vs 1184 ps). The probe and the MC nominal agree on it, but it was not examined further.

## Layout consequence (read from cells/*/nt_dcv__*_1.py, nesttile/geom.py, nesttile/rules.py; nothing drawn)

* What all cells need: geom.py has no gate-length parameter. `Cell.gate()` draws every gate `R("poly","width")` (0.15) wide, and
  `contact_gate()` = licon/2 + licon.11 + poly.width/2 = 0.215 um is the one contact-to-gate distance for nmos and pmos. A long pmos
  needs a pmos gate width and a pmos contact-to-gate distance cg_p = 0.085 + 0.055 + L/2: 0.265 at L0.25, 0.315 at L0.35, 0.39 at L0.5.
  The gate can be wide only over the pdiff band plus endcap (y 1.585-2.265) and neck to 0.15 for its run to the row-2/row-1 pad.
  The hand-written .cdl files (`XP1/XP2 ... l=0.15`) must change with it for LVS. The kit has pfet_01v8_hvt bins for L 0.18-0.25
  and 0.25-0.5 (phighvt_model.6/.7), and every run had 0 warnings about them.
* Contact pitch: all loads already sit at the licon.11 minimum (0.055) on their VPWR side, and in and2/ao21/maj3/xor3 also on the drain
  side (measured on the GDS, $STUDY_DIR/pgeom.txt). So the pmos island grows by about 2 x (L-0.15)/2 per gate. In xor2/mux2 the drain
  side has 0.26 um of room (the gate is placed by li clearance), so only the VPWR contact and the row-2 pad move.
* Per cell ($STUDY_DIR/layout/plan.py re-evaluates each script's own x plan with cg_p and the gate half width. It reproduces today's site counts at L 0.15):
  * xor2_1, mux2_1 at L0.25: the drain licon-to-gate edge is 0.21 um (>= 0.055), the pdiff island gap keeps 1.0 um over difftap.3, and the nmos plan does not change: **11 sites, no growth** (up to L0.35 too).
  * and2_1 X0 at L0.25: the right row-2 pad (pB) moves 0.10 um right. The script's check "pad B li meets the Y column" still holds
    (2005 <= 2035 nm): **6 sites, no growth**. Both loads at 0.25, or X0 at 0.30, miss by 70 and 20 nm.
  * ao21_1 at L0.25: pB moves 0.2 um right and its li misses the Y column by 85 nm. The island is anchored between the pad on the Y_N column
    and the pad on the Y column. It has to shift about 85-100 nm left, and pad A's li still overlaps the Y_N column for a shift below 250 nm.
    The nmos plan does not change, so I expect **9 sites, no growth**, but this needs a re-plan of the pmos part of the script. L0.20 fits unchanged but fails the MC.
  * maj3_1: L0.25/0.30 stay at **12 sites**; L0.35 gives **13 (+1)**; L0.50 gives **14 (+2)**. The left block pushes g2 and the nmos strip right,
    and the right block's `while` loop adds sites.
  * xor3_1: with the gate necked, L0.25 and 0.28 stay at **17 sites**. From L0.30 (including L0.5) `left_need` passes the 1.61 um track of the A_N pin, so g1 moves one
    track and the cell becomes **18 sites (+1)**.
  * d2s_1: unchanged.
  * Folded nfet fingers (`+f2`): the ndiff band caps W at 0.42, so a second finger means a second gate for every nfet in the single n strip.
    For xor3 that is 12 extra gates, roughly 12 x 0.43 um of strip, i.e. on the order of +10 sites. This is an estimate I did not plan; maj3 would get 10 extra gates.

## Files and how to reproduce (all under $STUDY_DIR (a scratch folder))

* `study.py`: one cell, corner, N and variant. It builds the edited netlist in `net/`, then runs `nesttile.mc.run.probe` and `run_mc(netlist=...)`.
  `run.BUILD` and the model-header directory are redirected to $STUDY_DIR (a scratch folder), and no png is written. Results go to `results/<cell>_<corner>_<variant>_n<N>[_s<seed>].json`, ngspice decks and logs to `work/`.
  Variants: `base`; `L<um>` = both cross-coupled pfet_01v8_hvt loads get l=<um>; `L<um>@X0` = only device X0; `+f2` = a duplicated card (own
  mismatch draw) for every pull-down nfet; `--wide` = planted fault on the variant; `--seed=S`.

      cd $STUDY_DIR (a scratch folder)
      nice -n 10 env PYTHONPATH=the repository the repository/.venv/bin/python study.py xor3_1 ss 1000 L0.5 --wide
      nice -n 10 env PYTHONPATH=the repository the repository/.venv/bin/python study.py and2_1 ss 1000 L0.25@X0 --wide --seed=2
* `queue.sh LIST LOG`: runs a list (one `study.py` argument line each) with 2 parallel workers, each under nice 10.
  The lists actually run were q1.txt (200-run sweep), q2.txt (L0.35 and base on all cells), q3.txt (planted-fault screens, n=1), q4-q9.txt, with logs in q*.log.
  A variant listed in `skip` is skipped; I used this to drop queued jobs.
* `tables.py`: regenerates the two tables below from results/*.json (`python3 tables.py`).
* `pgeom.py` (GDS copies in gds/): gaps of every pmos gate to licon and poly, and the shortfall per L. `pisland.py`: pdiff island extents.
  `layout/plan.py`: the script x plans re-evaluated for a pmos L. Outputs are in pgeom.txt, pisland.txt and layout/plan.txt.

## All measured MC runs and planted-fault screens

("NR" = not resolved within the step. The (limit-mean)/sigma column is the Gaussian margin as in reports/mc_1000.md.)

