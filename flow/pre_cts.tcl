# Let the tree builder and the repair after it connect the kept cells
set ::release_clock_cells 1
source $::env(PROJECT_ROOT)/flow/dont_touch.tcl

# Drive the short CLKF, bank gate, SCLK and sample clock nets straight from their cells.
# The sampler clock's latency from CLKF delays the samplers' Q, which the
# capture and the bank freeze must take within a CLKF period.
set short_nets [get_nets -quiet {CLKF clkf_n clkf_late SCLK sample_clock}]
if {[llength $short_nets] > 0} {
  set_cts_config -skip_nets $short_nets
}
