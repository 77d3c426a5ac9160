# supply grid of the bijou rows
#
# Metal1 followpins of the rail width, with Metal4 and Metal5 straps and no ring, so that a small
# die can be served. The supply pins are the Metal5 straps.

source [file join [file dirname [info script]] template.tcl]

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# core grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $bijou(rail_width) -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {20.16} -offset {4.8}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.0} -pitch {13.44} -offset {3.36}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
