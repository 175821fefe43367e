# Let the tree builder and the repair after it connect the kept cells
set ::release_clock_cells 1
source $::env(PROJECT_ROOT)/flow/dont_touch.tcl

# Connect the supplies that the floorplan skipped on the kept cells, then keep
# the sampler clock's enable gate and clock gate as they are, because the
# transistor benches reproduce exactly that pair
global_connect
set_dont_touch [get_cells {sampler_enable_gate sampler_gate}]

# Keep the buffer that separates TUNE[15] from TRIM[4]
set_dont_touch [get_cells tune_buffer]

# Drive every clock net straight from its cell. Each gate drives at most 14
# registers or latches, and the tree builder would add latency that the capture paths
# can't spare at the slow corner.
set short_nets [get_nets -quiet {CLKF clkf_frame clkf_n clkf_late SCLK sample_clock* flag_clock
  bank_copy_clock_* capture_clock_* clock_a clock_b}]
if {[llength $short_nets] > 0} {
  set_cts_config -skip_nets $short_nets
}
