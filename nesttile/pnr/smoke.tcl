# nest-tile P&R smoke test. Driven by nesttile/pnr/smoke.py through env vars:
#   NT_TECH_LEF  kit tech LEF (read in place from $PDK_ROOT/$PDK)
#   NT_SITE_LEF  our SITE;  NT_CELLS_LEF  all cell MACROs
#   NT_VERILOG / NT_TOP   the gate-level block
#   NT_SITE NT_TAP NT_FILL  site, well-tap and filler names
#   NT_DIE NT_CORE        floorplan boxes (um);  NT_TAP_DIST  tap distance (um)
#   NT_OUT_DEF NT_DRC_RPT output files (in the work dir)
#   NT_THREADS
proc env {k} { return $::env($k) }

set_thread_count [env NT_THREADS]
read_lef [env NT_TECH_LEF]
read_lef [env NT_SITE_LEF]
read_lef [env NT_CELLS_LEF]
read_verilog [env NT_VERILOG]
link_design [env NT_TOP]

initialize_floorplan -site [env NT_SITE] -die_area [env NT_DIE] -core_area [env NT_CORE]

# routing tracks: the pitches/offsets of $FLOW_HOME/platforms/sky130hd/make_tracks.tcl
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

tapcell -distance [env NT_TAP_DIST] -tapcell_master [env NT_TAP]

place_pins -hor_layers met3 -ver_layers met2

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 6.9
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

global_placement -density [env NT_DENSITY] -skip_initial_place
detailed_placement
check_placement -verbose
filler_placement [env NT_FILL]
check_placement -verbose

set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -output_drc [env NT_DRC_RPT] -verbose 1

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set n 0 ; set nlogic 0 ; set area 0.0
foreach inst [$block getInsts] {
  incr n
  set m [$inst getMaster]
  set t [$m getType]
  if {$t eq "CORE"} {
    incr nlogic
  }
  if {$t ne "CORE_SPACER"} {
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  }
}
write_def [env NT_OUT_DEF]
puts "INSTANCES: $n"
puts "LOGIC_INSTANCES: $nlogic"
puts [format "AREA_UM2: %.4f" $area]
puts "DRVS: [detailed_route_num_drvs]"
