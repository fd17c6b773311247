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

# tapcell leaves a row segment that is cut around a hard macro (ROW_<n>_L / _R, see
# nesttile/pnr/block.tcl cut_macro_rows) without taps; a cell placed there would rely on
# the neighbouring rows' taps only. Tap every row that holds none: at its first site,
# then every NT_TAP_DISTANCE um (on the site grid) while the tap fits in the segment.
proc nt_tap_bare_rows {master_name distance_um} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if {$master eq "NULL"} { error "tapcell.tcl: no master $master_name" }
  set dbu [$block getDbUnitsPerMicron]
  set w [$master getWidth]
  set taps {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $master_name} { lappend taps [$inst getBBox] }
  }
  set n 0
  foreach row [$block getRows] {
    set rb [$row getBBox]
    set has 0
    foreach tb $taps {
      if {[$tb yMin] == [$rb yMin] && [$tb xMin] >= [$rb xMin] && [$tb xMax] <= [$rb xMax]} { set has 1 ; break }
    }
    if {$has} continue
    set site [$row getSpacing]
    set step [expr {max(1, int(floor($distance_um * $dbu / $site))) * $site}]
    for {set x [$rb xMin]} {$x + $w <= [$rb xMax]} {incr x $step} {
      set inst [odb::dbInst_create $block $master "TAP_BARE_ROW_$n"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$rb yMin]
      $inst setPlacementStatus FIRM
      incr n
    }
  }
  puts "TAP_BARE_ROWS: $n taps"
}
nt_tap_bare_rows "$::env(TAP_CELL_NAME)" $::env(NT_TAP_DISTANCE)
