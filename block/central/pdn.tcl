# Metal1 followpins, a Metal4/Metal5 ring around the core, and one pair of TopMetal1 straps of the
# platform's width (2.2 um) across the rows. The straps cross the middle of the core, where the
# placer puts pvr cells, so the blockages of block/common/strap_blockages.tcl must keep the cells
# out from under their via stacks.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE}

add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.0} -spacings {0.5} -core_offsets {1.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -spacing {2.0} -pitch {48.0} -offset {16.32} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
