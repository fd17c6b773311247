# nt_dcv well taps. LU.2 / LU.3 (kit): every n-diff within 15 um of a p-tap and
# every p-diff within 15 um of an n-tap. `tapcell -distance D` places taps in a
# checkerboard: in one row they repeat every 2*D, the next row is offset by D.
# D = 7 gives one tap every 14 um in EVERY row, so each diffusion has a tap of its
# own row within 7 um + half a cell; nesttile.pnr.block checks this on the placed
# DEF (check_taps) and Magic drc(full) checks LU.2/LU.3 on the merged GDS.
# (D = 14, as in sky130hd, leaves ~27 um between the taps of one row and relies on
# the taps of the neighbouring rows.)
# Hard macros: tapcell cuts the rows around them with this halo. Our one-row macro
# (macro/adder8) is powered by the follow-pins of the rows just below and above
# it, so no row is cut in y (halo_y 0); NT_MACRO_HALO_X (default 2 um) is kept free
# left and right of it.
set nt_halo_x 2
if {[info exists ::env(NT_MACRO_HALO_X)] && $::env(NT_MACRO_HALO_X) ne ""} {
  set nt_halo_x $::env(NT_MACRO_HALO_X)
}
tapcell \
  -distance $::env(NT_TAP_DISTANCE) \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -halo_width_x $nt_halo_x -halo_width_y 0
