# Keep the instantiated kit cells
set kept_cells [get_cells -quiet {sampler_enable_gate sampler_gate sample_gate capture_gate freeze_latch sampler_stop_latch count_run_flop clkf_inverter bank_clock_delay bank_a_gate bank_b_gate bank*latch_*}]
if {[info exists ::release_clock_cells] && $::release_clock_cells} {
  unset_dont_touch $kept_cells
} else {
  set_dont_touch $kept_cells
}
