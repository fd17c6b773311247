# Magic full-style DRC on a flattened copy of the top cell.
# Inputs (env): GDS = layout file, TOP = top cell name.
gds read $::env(GDS)
load $::env(TOP)
flatten -nolabels nt_flat
load nt_flat
select top cell
# empty-top guard: the wrapper fails on a degenerate box (an empty cell gives 0 0 1 1)
puts "BBOX: [box values]"
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT: [drc list count total]"
foreach {msg boxes} [drc listall why] {
    puts "RULE: [llength $boxes] $msg"
}
quit -noprompt
