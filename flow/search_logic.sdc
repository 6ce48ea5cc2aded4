# 1 MHz search clock from outside the IP, at the product's period
# the flip-flops take its falling edge, the comparator fires on its rising edge
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# clk must reach the pin with edges of 1 ns or less, inside the cells' 1.5 ns limit
set_input_transition 1 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs -no_clocks]
set_load 0.015 [all_outputs]

# comparator decision, at most 50 ns after the rising edge (decide_time), held until the next one
set_input_delay -clock clk -max 100 [get_ports {up done ready}]
set_input_delay -clock clk -min 0 [get_ports {up done ready}]

# reset and start code, changed at a rising edge
set_input_delay -clock clk -max 100 [get_ports {rst_n code_init[*]}]
set_input_delay -clock clk -min 0 [get_ports {rst_n code_init[*]}]

# code_init only changes while rst_n holds the logic, so its path through to code has no hold check
set_false_path -hold -from [get_ports {code_init[*]}]

# vout settles within 400 ns of a code step and hold_now samples it at the next rising edge
set_output_delay -clock clk -max 400 [get_ports {code[*] locked}]
set_output_delay -clock clk -min 0 [get_ports {code[*] locked}]

# hold_best tracks for at least 300 ns before the falling edge
set_output_delay -clock clk -clock_fall -max 300 [get_ports sample_best]
set_output_delay -clock clk -clock_fall -min 0 [get_ports sample_best]

# comparator clock and sampler switch, gated by flip-flops that settle before the next rising edge
set_output_delay -clock clk -max 0 [get_ports {fire sample_now}]
set_output_delay -clock clk -min 0 [get_ports {fire sample_now}]

# clk runs through gates to fire and sample_now, which must follow each of its edges within
# 10 ns, because the comparator's input delays above count from clk at the pin
set_max_delay 10 -from [get_ports clk] -to [get_ports {fire sample_now}]
