# Metal1 followpins fed from a Metal4/Metal5 ring around the core.
# No strap crosses the rows: a via stack down to a VDD rail would land on the Metal2 that the
# double-height cells run across their middle rail.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE}

add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.0} -spacings {0.5} -core_offsets {0.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
