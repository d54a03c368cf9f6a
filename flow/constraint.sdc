create_clock -name clk -period 390.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bs leaves the comparator latch a few ns after clk rises, and rst is released on the same edge, so both are
# timed from the rising edge and reach the falling-edge registers with half a period to spare
set_input_delay -clock clk -max 20 [get_ports {bs rst}]
set_input_delay -clock clk -min 1 [get_ports {bs rst}]

# words are read on the falling edge that follows the one that launched them
set_output_delay -clock clk -clock_fall -max 40 [get_ports {data[*] valid}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {data[*] valid}]
