# Pribal gain-step control constraints

set period 31.25
set io_delay [expr {0.2 * $period}]

# Reference clock at 32 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n request_low}]
set_load 0.01 [get_ports gain_low]

# Reset and output budgets
set_input_delay -clock clk -max $io_delay [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max $io_delay [get_ports gain_low]
set_output_delay -clock clk -min 0 [get_ports gain_low]

# The AGC request is asynchronous and meets only the first synchroniser flop.
# Its clock only anchors the port, so bound its wire and drop the hold check.
set_input_delay -clock clk 0 [get_ports request_low]
set_max_delay 5 -ignore_clock_latency -from [get_ports request_low]
set_false_path -hold -from [get_ports request_low]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
