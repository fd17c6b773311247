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

# hard macros (e.g. macro/adder8): connect their met4 pins / rings, keep a halo
define_pdn_grid -name {macro_grid} -voltage_domains {CORE} -macro \
  -orient {R0 R180 MX MY} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {macro_grid} -layers {met1 met4}
