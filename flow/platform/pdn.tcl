# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# CORE GRID
# The Metal4 straps are the block's supply pins. The offset centres them on a Metal4 track, 0.24 + 0.48k from the
# core edge, so that each strap takes three tracks instead of four.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.96 -pitch 9.60 -offset 2.16 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
