# Magic R+C extraction (extresist). Inputs (env): GDS, TOP, OUT. Run in a scratch dir:
# it leaves .ext/.sim/.nodes/.res.ext files in the cwd.
gds read $::env(GDS)
load $::env(TOP)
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
# ext2spice lvs resets the thresholds, so set them after it
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $::env(OUT)
quit -noprompt
