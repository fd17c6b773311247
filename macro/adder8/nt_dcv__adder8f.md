# nt_dcv__adder8f

8-bit dual-rail ripple-carry adder, the **fast** variant (output inverters on the sum and carry rails, carry into the sum cell's top pair); pin compatible with nt_dcv__adder8d (dense): a user picks area or speed as one picks a drive strength.

A hard macro (LEF CLASS BLOCK) assembled by abutment from nt_dcv leaves: per bit nt_dcv__inv_1 (S_N inverter) | nt_dcv__inv_1 (S inverter) | nt_dcv__xor3u_1 (sum) | nt_dcv__tapvpwrvgnd_1 (tap) | nt_dcv__maj3u_1 (carry) | nt_dcv__inv_1 (CO inverter) | nt_dcv__inv_1 (CO_N inverter), operand and sum rails on met3, carry rails on met2.

Function: `{CO, S} = A + B + CI`; `S_N = ~S`, `CO_N = ~CO` (every input and output is a complementary pair: A[i]/A_N[i], B[i]/B_N[i], CI/CI_N, S[i]/S_N[i], CO/CO_N).

Size: 166.060 x 2.380 um = 395.223 um2 (one 2.38 um row), 52 signal pins (0.132 pins/um2); power VPWR / VGND on the met1 rails.

Views: macro/adder8/nt_dcv__adder8f.lef, .v (structural, leaf models), .cdl (hand-written), .lib per corner (ngspice on the Magic R+C extraction).

| figure (input slew 0.15 ns, load 5 fF per rail) | tt |
|---|---|
| CI -> CO / CO_N, worst ns (full ripple) | 3.020 |
| CI -> S[7] / S_N[7], worst ns | 3.076 |
| A[0] -> CO / CO_N, worst ns | 3.087 |
| A[7] -> S[7] / S_N[7], worst ns | 0.813 |
| input capacitance per rail, max fF | 8.21 |
| leakage nW | 0.542 |

**Not yet characterised: ss** (FIGURES.md); no Liberty file for this corner yet.

Proofs and comparisons: reports/adder_exhaustive.md (all 65,536 operand pairs on the extracted netlist at tt and ss), reports/adder_vs_fa1.md (beside an 8-bit ripple of sky130_fd_sc_hd__fa_1), reports/density.md (the bit tile beside fa_1).
