# Magic R+C extraction (extresist) of a FLATTENED copy of the top cell, so the
# macro's wiring couples to the leaf cells' internals and every device sits in one
# subcircuit.  Inputs (env): GDS, TOP, OUT.  Run in a scratch dir (.ext/.sim/.res.ext).
gds read $::env(GDS)
load $::env(TOP)
# (input is already flat: see tile.write_flat_gds)


select top cell
puts "BBOX: [box values]"
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $::env(OUT)
quit -noprompt
