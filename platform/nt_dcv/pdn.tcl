# nt_dcv power grid (sourced by ORFS floorplan/pdn step and by nesttile/pnr/block.tcl;
# the caller runs pdngen). Nets VPWR / VGND, as the cells' pins are named.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# standard-cell grid: met1 follow-pins on the 0.48 um rails of our 2.38 um rows,
# met4 straps, block power pins on met4 (so the merged GDS has VPWR/VGND ports)
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.800} -offset {6.900}
add_pdn_connect -grid {grid} -layers {met1 met4}

# Hard macros: the adder (macro/adder8) is one row tall with met1 VPWR / VGND rails
# like a cell and no met4 pins. It sits in a row of its own (cut under it) between
# two whole rows, whose follow-pins above run over its rails: it is powered by
# abutment, as a cell. No macro grid on purpose: a `define_pdn_grid -macro` grid
# takes the macro out of this grid, which then drops its met1-met4 via stacks onto
# the follow-pins over the macro without looking at the macro's OBS, right onto its
# met2 carry wires (they run over its rails): VGND shorted to the carry (LVS).
# Without it the via stacks over the macro are left out (its met2 OBS blocks them)
# and the rails are strapped by the via stacks beside it.
