# nt_dcv well taps. LU.2 / LU.3 (kit): every n-diff within 15 um of a p-tap and
# every p-diff within 15 um of an n-tap. `tapcell -distance D` places taps in a
# checkerboard: in one row they repeat every 2*D, the next row is offset by D.
# D = 7 gives one tap every 14 um in EVERY row, so each diffusion has a tap of its
# own row within 7 um + half a cell; nesttile.pnr.block checks this on the placed
# DEF (check_taps) and Magic drc(full) checks LU.2/LU.3 on the merged GDS.
# (D = 14, as in sky130hd, leaves ~27 um between the taps of one row and relies on
# the taps of the neighbouring rows.)
tapcell \
  -distance $::env(NT_TAP_DISTANCE) \
  -tapcell_master "$::env(TAP_CELL_NAME)"
