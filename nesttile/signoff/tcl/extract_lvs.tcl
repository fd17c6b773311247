# Magic extraction for LVS. Inputs (env): GDS, TOP, OUT (spice file). Run in a scratch dir.
gds read $::env(GDS)
load $::env(TOP)
select top cell
puts "BBOX: [box values]"
extract path .
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
