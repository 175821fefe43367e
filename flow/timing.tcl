# Routed timing at one corner
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set libraries {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_100C_1v95.lib}
set corner $::env(CORNER)
set design $::env(DESIGN)

read_liberty $kit/$libraries($corner)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PROJECT_ROOT)/flow/$design.sdc
read_spef $::env(RESULTS)/6_final.spef

puts "design $design corner $corner library $libraries($corner)"
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3
report_check_types -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
