# PDN of the irqsync block: Metal1 followpins fed from a TopMetal1/TopMetal2 core ring only.
# Why no TopMetal stripes across the core: a stripe drops a Via1..TopVia1 stack on every rail it
# crosses, and that stack's Metal2 pad (about 0.15 um each side of the rail centre) lands on the
# in-cell Metal2 clock lines our cells run along their rails (cn near VSS, cp near VDD), shorting
# them (found by LVS of the routed block); pdngen does not look at the cells' Metal2 OBS. On a
# 100 um core the rails are fed from both ends by the ring.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} -core_offsets {4.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
