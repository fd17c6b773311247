# nt_dcv layer and via RC. Our cells use the kit's metal stack (the sky130_fd_sc_hd
# tech LEF), so the layer RC is the one ORFS calibrated for sky130hd; it is read in
# place from $FLOW_HOME at run time (never copied).
if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl]} {
  error "nt_dcv setRC.tcl: \$FLOW_HOME/platforms/sky130hd/setRC.tcl not found (set FLOW_HOME to the ORFS flow directory)"
}
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
