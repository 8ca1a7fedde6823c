# Kit facts, measured

Measured by `python -m irqsync.kit.facts` from the kit's `sg13g2_stdcell.gds` and `sg13g2_stdcell.lef` (CORE macros only); lengths in um, the most frequent value where cells differ. Our cells' rails, NWell, pSD and tie strips are derived from these.

| fact | value |
|---|---|
| `cells` | 84 |
| `height` | 3.78 |
| `site` | 0.48 |
| `boundary_layer` | (189, 4) |
| `rail_width` | 0.44 |
| `rail_x_extent` | 0..W |
| `nwell_bottom_min` | 1.595 |
| `nwell_bottom_max` | 1.75 |
| `nwell_bottom_mode` | 1.75 |
| `nwell_top` | 4.17 |
| `nwell_side` | 0.24 |
| `psd_tie_y` | (-0.18, 0.18) |
| `psd_side` | 0.07 |
| `psd_pmos_bottom` | 1.76 |
| `psd_pmos_top` | 3.6 |
| `tie_vss_y` | (-0.15, 0.15) |
| `tie_vdd_y` | (3.63, 3.93) |
| `tie_cont` | 0.16 |
| `tie_cont_x0` | 0.16 |
| `tie_cont_pitch` | 0.48 |
