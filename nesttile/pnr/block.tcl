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
#   NT_MACRO_INST NT_MACRO_XY  (optional) a hard macro instance and its fixed origin (um)
#   NT_DENSITY NT_THREADS NT_RCX_RULES
#   NT_OUT_DEF NT_OUT_SPEF NT_DRC_RPT  outputs
proc env {k} { return $::env($k) }
proc env_or {k d} { if {[info exists ::env($k)] && $::env($k) ne ""} { return $::env($k) } ; return $d }

set_thread_count [env NT_THREADS]
read_lef [env NT_TECH_LEF]
foreach f [env NT_LEFS] { read_lef $f }
foreach f [env_or NT_LIBS {}] { read_liberty $f }
read_verilog [env NT_VERILOG]
link_design [env NT_TOP]

initialize_floorplan -site [env NT_SITE] -die_area [env NT_DIE] -core_area [env NT_CORE]
source [env NT_PLATFORM]/make_tracks.tcl

# ---- hook: hard macro (macro/adder8) placed beside the standard cells, fixed
set macro_inst [env_or NT_MACRO_INST ""]
if {$macro_inst ne ""} {
  set xy [env NT_MACRO_XY]
  place_macro -macro_name $macro_inst -location $xy -orientation R0
  cut_rows -halo_width_x 2 -halo_width_y 2
}

source [env NT_PLATFORM]/tapcell.tcl
place_pins -hor_layers met3 -ver_layers met2

source [env NT_PLATFORM]/pdn.tcl
pdngen

global_placement -density [env NT_DENSITY] -skip_initial_place
detailed_placement
check_placement -verbose
filler_placement [env NT_FILLS]
check_placement -verbose

set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -output_drc [env NT_DRC_RPT] -verbose 1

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
