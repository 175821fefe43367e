# Kit pin order of the routed netlist through OpenROAD

read_db $::env(ROUTED_ODB)

# Tie the wells to the rails
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$} -ground
global_connect

write_cdl -masters $::env(CELL_CDL) $::env(NETLIST_CDL)
exit
