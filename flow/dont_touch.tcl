# Keep the instantiated kit cells
set kept_cells [get_cells -quiet {sampler_enable_gate sampler_gate tune_buffer sampler_run_flop sample_enable_gate bank_copy_enable_gate flag_enable_gate capture_gate_enable frame_enable_gate frame_gate clkf_delay sample_gate_? flag_gate capture_gate_q late* bank_a_enable bank_b_enable clkf_inverter bank_a_reset bank_b_reset bank_a_gate bank_b_gate bank*latch_*}]
if {[info exists ::release_clock_cells] && $::release_clock_cells} {
  unset_dont_touch $kept_cells
} else {
  set_dont_touch $kept_cells
}
