# gcd on nt_dcv: the ORFS gcd constraints (clock on clk, 20 % of the period as input and
# output delay) at NT_CLOCK_PERIOD ns (default 1.1 ns, the design's own constraint)
current_design gcd
set clk_period [expr {[info exists ::env(NT_CLOCK_PERIOD)] ? $::env(NT_CLOCK_PERIOD) : 1.1}]
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock core_clock $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock core_clock [all_outputs]
