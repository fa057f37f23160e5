# pin access study: a slow clock, so that the flow only routes
current_design pin_access

create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
