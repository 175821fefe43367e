# pixel_logic constraints
current_design pixel_logic

# Clocks
create_clock -name clkf -period 2.0 [get_ports CLKF]

# CLKC only enables the bank gates and feeds the PH sample, so it is data, with
# its edges within 150 ps of CLKF rising edges, either side
set_input_delay -clock clkf -max 0.15 [get_ports CLKC]
set_input_delay -clock clkf -min -0.15 [get_ports CLKC]

# Each bank gate passes the CLKF low phase inside one CLKC phase, so the banks
# open alternately every 4 ns. CLKC rises with CLKF at 0 ns: bank A opens at
# 1 ns and bank B at 3 ns.
create_generated_clock -name bank_a_clock -source [get_ports CLKF] -edges {2 3 6} \
  [get_pins bank_a_gate/GCLK]
create_generated_clock -name bank_b_clock -source [get_ports CLKF] -edges {4 5 8} \
  [get_pins bank_b_gate/GCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN is launched 0.3 to 1.5 ns after a CLKF rising edge
set_input_delay -clock clkf -min 0.3 [get_ports EN]
set_input_delay -clock clkf -max 1.5 [get_ports EN]

# RST_N is released into a two-stage synchronizer, whose first stage may go
# metastable: bound the release, and drop its removal check
set_input_delay -clock clkf 0 [get_ports RST_N]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# The samplers answer SCLK: 0.25 ns after its edge at the fast corner, up to 1.5 ns at ss_cold
set_input_delay -clock clkf -reference_pin [get_ports SCLK] -min 0.25 [get_ports {Q[*]}]
set_input_delay -clock clkf -reference_pin [get_ports SCLK] -max 1.5 [get_ports {Q[*]}]

# STOP is asynchronous to CLKF. Its path into the sampler gate is covered by the
# rising-edge delay ahead of the line, which is sized for the enable path, the
# gate's setup window and a whole CLKF high phase, so STA only bounds it: 0.8 ns
# from the pin through the gate's setup, and no hold check.
set_input_delay -clock clkf 0 [get_ports STOP]
set_max_delay -ignore_clock_latency 0.8 -from [get_ports STOP]
set_false_path -hold -from [get_ports STOP]

# The bank freeze, set by the first stage at e2, is aimed at the bank opening
# after e3 and may reach a bank gate in the setup window of the opening after
# e2. The bank it would stop there is no longer read, because the first stage
# took both banks at e2, so a gate that resolves late only shortens or drops
# that pulse. The freeze is checked against the opening after e3.
set freeze_pins [get_pins {bank_a_enable/A_N bank_b_enable/A}]
set_multicycle_path -setup 2 -through $freeze_pins
set_multicycle_path -hold 1 -through $freeze_pins

# TRIM is static while the pixel runs, and TUNE only decodes it
set_false_path -from [get_ports {TRIM[*]}]

# ARM goes to the stop latch, which DET clocks, and the other outputs are read
# by the decoder after the frame: each must settle within two CLKF periods
set outputs [get_ports {ARM HIT PH A[*] B[*] QCAP[*]}]
set_output_delay -clock clkf 0 $outputs
set_multicycle_path -setup 2 -to $outputs
set_multicycle_path -hold 1 -to $outputs
