# tof_decode constraints
current_design tof_decode

# RCLK at 50 MHz. The specification gives no rate; at 50 MHz the longest
# decode, 16383 cycles, takes 328 us, inside the frame-off time of a 20 us
# frame read out once every few frames of an array.
create_clock -name rclk -period 20.0 [get_ports RCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# START and RST_N come from the readout logic on RCLK; the pixel's outputs hold
# still from the capture to the next frame and are copied on START
set_input_delay -clock rclk -min 0.5 [all_inputs -no_clocks]
set_input_delay -clock rclk -max 6.0 [all_inputs -no_clocks]
set_output_delay -clock rclk -min 0.0 [all_outputs]
set_output_delay -clock rclk -max 6.0 [all_outputs]
