# nest-tile block flow: a gate-level netlist of nt_dcv cells, floorplanned in our
# rows, tapped, powered, placed, routed, extracted. Plain OpenROAD, driven by
# nesttile/pnr/block.py through env vars; the tracks, taps and power grid are the
# ORFS platform's own scripts (platform/nt_dcv/*.tcl), so both flows agree.
#   NT_TECH_LEF            kit tech LEF (read in place from $PDK_ROOT/$PDK)
#   NT_LEFS                our site LEF, then every cell LEF (and a macro LEF, if any)
#   NT_LIBS                Liberty files (read for the timing-aware steps / reports)
#   NT_VERILOG NT_TOP      the gate-level netlist and its top module
#   NT_SITE NT_DIE NT_CORE site name, die and core boxes (um)
#   NT_PLATFORM            platform/nt_dcv (make_tracks.tcl tapcell.tcl pdn.tcl)
#   TAP_CELL_NAME NT_TAP_DISTANCE   read by tapcell.tcl
#   NT_FILLS               filler masters, largest first
#   NT_MACRO_INST NT_MACRO_XY NT_MACRO_ORIENT NT_MACRO_HALO_X  (optional) a one-row hard
#                          macro instance, its fixed origin (um), orientation, row cut halo
#   NT_MACRO_OBS           Tcl file of the macro's cut-layer obstructions (block coordinates)
#   NT_CLOCK_PORT NT_CLOCK_PERIOD NT_CTS_BUFS NT_CTS_ROOT  (optional) a clocked design: the
#                          clock on that port, clock-tree synthesis with those buffers
#   NT_OUT_V               (with a clock) the routed netlist, clock buffers included
#   NT_DENSITY NT_THREADS NT_RCX_RULES
#   NT_OUT_DEF NT_OUT_SPEF NT_DRC_RPT  outputs
proc env {k} { return $::env($k) }
# cut the rows the macro overlaps into a left and a right segment on the same site
# grid, halo_x um clear of the macro; rows that only touch it stay whole (cut_rows
# also cuts those, even with -halo_width_y 0)
proc cut_macro_rows {inst_name halo_x} {
  set block [ord::get_db_block]
  set inst [$block findInst $inst_name]
  set b [$inst getBBox]
  set hx [expr {round($halo_x * [$block getDbUnitsPerMicron])}]
  foreach row [$block getRows] {
    set rb [$row getBBox]
    if {[$rb yMin] >= [$b yMax] || [$rb yMax] <= [$b yMin]} { continue }
    if {[$rb xMin] >= [$b xMax] + $hx || [$rb xMax] <= [$b xMin] - $hx} { continue }
    set site [$row getSite]
    set sw [$site getWidth]
    set x0 [$rb xMin] ; set x1 [$rb xMax] ; set y [$rb yMin]
    set o [$row getOrient] ; set name [$row getName]
    odb::dbRow_destroy $row
    set nl [expr {([$b xMin] - $hx - $x0) / $sw}]
    if {$nl > 0} { odb::dbRow_create $block ${name}_L $site $x0 $y $o HORIZONTAL $nl $sw }
    set xr [expr {$x0 + (([$b xMax] + $hx - $x0 + $sw - 1) / $sw) * $sw}]
    set nr [expr {($x1 - $xr) / $sw}]
    if {$nr > 0} { odb::dbRow_create $block ${name}_R $site $xr $y $o HORIZONTAL $nr $sw }
  }
}
# pdngen trims the met1 follow-pins of the rows below and above the macro around it
# (the macro's met1 OBS abuts its rails). Put them back: one met1 follow-pin strip
# of the macro's VPWR / VGND net on each of its met1 supply pins, halo_x longer at
# both ends so it overlaps the trimmed follow-pins. The macro is then powered by the
# grid's own met1 (and not only through the rails of the cells beside it).
proc macro_rail_followpins {inst_name halo_x} {
  set block [ord::get_db_block]
  set inst [$block findInst $inst_name]
  set m1 [[[ord::get_db] getTech] findLayer met1]
  set hx [expr {round($halo_x * [$block getDbUnitsPerMicron])}]
  set core [$block getCoreArea]
  set n 0
  foreach iterm [$inst getITerms] {
    set sig [[$iterm getMTerm] getSigType]
    if {$sig ne "POWER" && $sig ne "GROUND"} { continue }
    set net [$iterm getNet]
    if {$net eq "NULL" || $net eq ""} { error "macro $inst_name: supply pin [[$iterm getMTerm] getName] has no net" }
    set sw [lindex [$net getSWires] 0]
    if {$sw eq ""} { error "macro $inst_name: net [$net getName] has no special wiring (pdngen)" }
    set shapes 0
    foreach mpin [[$iterm getMTerm] getMPins] {
      foreach g [$mpin getGeometry] {
        if {[[$g getTechLayer] getName] ne "met1"} { error "macro $inst_name: supply pin not on met1 only" }
        incr shapes
      }
    }
    if {$shapes != 1} { error "macro $inst_name: supply pin [[$iterm getMTerm] getName] has $shapes shapes (expected one met1 rail)" }
    set r [$iterm getBBox]
    set x0 [expr {max([$core xMin], [$r xMin] - $hx)}]
    set x1 [expr {min([$core xMax], [$r xMax] + $hx)}]
    odb::dbSBox_create $sw $m1 $x0 [$r yMin] $x1 [$r yMax] FOLLOWPIN
    incr n
  }
  puts "MACRO_RAIL_FOLLOWPINS: $n"
}
proc env_or {k d} { if {[info exists ::env($k)] && $::env($k) ne ""} { return $::env($k) } ; return $d }

set_thread_count [env NT_THREADS]
read_lef [env NT_TECH_LEF]
foreach f [env NT_LEFS] { read_lef $f }
foreach f [env_or NT_LIBS {}] { read_liberty $f }
read_verilog [env NT_VERILOG]
link_design [env NT_TOP]
set clk_port [env_or NT_CLOCK_PORT ""]
if {$clk_port ne ""} {
  create_clock -name core_clock -period [env NT_CLOCK_PERIOD] [get_ports $clk_port]
  source [env NT_PLATFORM]/setRC.tcl
}

initialize_floorplan -site [env NT_SITE] -die_area [env NT_DIE] -core_area [env NT_CORE]
source [env NT_PLATFORM]/make_tracks.tcl

# ---- hard macro (macro/adder8, one row tall): fixed in a row of its own, that row
# cut under it (plus NT_MACRO_HALO_X left and right). The rows below and above stay
# whole, so their met1 follow-pins run over the macro's VGND / VPWR rails (same
# nets: NT_MACRO_ORIENT matches the row) and power it by abutment, as a cell.
set macro_inst [env_or NT_MACRO_INST ""]
if {$macro_inst ne ""} {
  place_macro -macro_name $macro_inst -location [env NT_MACRO_XY] -orientation [env NT_MACRO_ORIENT] -exact
  cut_macro_rows $macro_inst [env NT_MACRO_HALO_X]
  # the macro's cuts (its LEF OBS has none) as obstructions for the router
  source [env NT_MACRO_OBS]
}

source [env NT_PLATFORM]/tapcell.tcl
place_pins -hor_layers met3 -ver_layers met2

source [env NT_PLATFORM]/pdn.tcl
pdngen
if {$macro_inst ne ""} { macro_rail_followpins $macro_inst [env NT_MACRO_HALO_X] }

global_placement -density [env NT_DENSITY] -skip_initial_place
detailed_placement
check_placement -verbose
if {$clk_port ne ""} {
  # clock tree of our static buffers (single-rail clock; the flops' CLK is single-rail)
  estimate_parasitics -placement
  clock_tree_synthesis -buf_list [env NT_CTS_BUFS] -root_buf [env NT_CTS_ROOT] -sink_clustering_enable
  set_propagated_clock [all_clocks]
  detailed_placement
  check_placement -verbose
  puts "CTS_BUFFERS: [llength [get_cells -quiet clkbuf_*]]"
}
filler_placement [env NT_FILLS]
check_placement -verbose

set_routing_layers -signal met1-met5
if {$clk_port ne ""} {
  # clocked designs (gcd): as the ORFS platform (fastroute.tcl, MIN_CLK_ROUTING_LAYER):
  # 20 % of every layer's capacity held back for detailed routing, the clock on met3 and up
  # (without it the router kept 14-18 violations on gcd)
  set_global_routing_layer_adjustment met1-met5 0.2
  set_routing_layers -signal met1-met5 -clock met3-met5
}
global_route -verbose
set drt_iters [env_or NT_DRT_END_ITER ""]
if {$drt_iters ne ""} {
  detailed_route -output_drc [env NT_DRC_RPT] -verbose 1 -droute_end_iter $drt_iters
} else {
  detailed_route -output_drc [env NT_DRC_RPT] -verbose 1
}

# ---- figures
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set n 0 ; set nlogic 0 ; set area 0.0 ; set std_area 0.0
foreach inst [$block getInsts] {
  incr n
  set m [$inst getMaster]
  set t [$m getType]
  set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  puts "MASTER: [$m getName] $t"
  if {$t eq "CORE" || $t eq "BLOCK"} { incr nlogic }
  # utilisation counts every cell but fillers (decaps and taps are real cells)
  if {$t ne "CORE_SPACER" || [string match *decap* [$m getName]]} {
    set area [expr {$area + $a}]
  }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]

write_def [env NT_OUT_DEF]
if {$clk_port ne ""} { write_verilog [env NT_OUT_V] }

# parasitics of the routed wires for OpenSTA (kit OpenRCX rules, read in place)
define_process_corner -ext_model_index 0 nom
extract_parasitics -ext_model_file [env NT_RCX_RULES]
write_spef [env NT_OUT_SPEF]

puts "INSTANCES: $n"
puts "LOGIC_INSTANCES: $nlogic"
puts [format "CELL_AREA_UM2: %.4f" $area]
puts [format "CORE_AREA_UM2: %.4f" $core_area]
puts [format "DIE_AREA_UM2: %.4f" $die_area]
puts "DRVS: [detailed_route_num_drvs]"
