# PDN for a small block (the kit's pdn.tcl needs a ~100 um core).
# Metal1 follow-pins on the rows, extended to a Metal2 (vertical) / Metal3 (horizontal) core ring
# and joined to it only there: no via stack inside the core.  A via stack through Metal3 on a rail
# would land on the full-height Metal3 clock spine of a CEDAR slice placed under it (seen: M3.a
# notch + CLK-to-supply short with Metal4 straps), so the core holds no PDN shape above Metal1.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE}
add_pdn_ring -grid {grid} -layers {Metal3 Metal2} -widths {1.2} -spacings {0.6} -core_offsets {0.8}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
add_pdn_connect -grid {grid} -layers {Metal2 Metal3}
