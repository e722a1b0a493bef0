current_design cal_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rdy cmp}]
set_load 0.01 [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# port budgets, counted from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n rdy}]
set_input_delay {*}$outside -max 100 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# cmp resolves after the falling edge that raises the strobe and is taken at the next rising edge.
# Its 300 ns budget still leaves 100 ns at a 60% duty, whose low time is 400 ns.
set_input_delay {*}$outside -clock_fall -max 300 [get_ports cmp]
# the latch holds its decision until the strobe falls, which the capturing edge itself starts
set_input_delay {*}$outside -min 0.1 -add_delay [get_ports cmp]
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
