# OpenSTA must read both corner libraries without a warning or an error.
foreach f [glob $::env(LIBDIR)/*.lib] { read_liberty $f }
puts "STA_READ_OK [llength [get_lib_cells */*]] cells"
