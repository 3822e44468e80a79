# ----------------------------------------------------------------------
# filter_path.sdc       clock too fast for the filter path
# ----------------------------------------------------------------------

# The launch register and the filter take more than 0.4 ns together, so
# the path through the filter has negative setup slack.
create_clock -name clk -period 0.4 [get_ports clk]
set_input_delay  0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
