# Cells beside the kit's nearest cells

Written by `python -m irqsync.views.cellreport` (`make reports`) from each cell's LEF SIZE and
hand-written CDL, and the kit's `sg13g2_stdcell.lef` / `.cdl` read the same way. T = transistor
count; P/N = median PMOS/NMOS width ratio over complementary pairs (same gate and drain). A
synchroniser of N stages is set beside N x `sg13g2_dfrbp_1`.

| cell | width um | area um² | T | P/N | kit nearest | kit width | kit area | kit T | kit P/N | area ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| `irqsync_dff_x1` | 10.56 | 39.92 | 24 | 1.50 | sg13g2_dfrbp_1 | 13.92 | 52.62 | 34 | 1.51 | 0.76 |
| `irqsync_fill_1` | 0.48 | 1.81 | 0 | – | sg13g2_fill_1 | 0.48 | 1.81 | 0 | – | 1.00 |
| `irqsync_fill_2` | 0.96 | 3.63 | 0 | – | sg13g2_fill_2 | 0.96 | 3.63 | 0 | – | 1.00 |
| `irqsync_fill_4` | 1.92 | 7.26 | 0 | – | sg13g2_fill_4 | 1.92 | 7.26 | 0 | – | 1.00 |
| `irqsync_fill_8` | 3.84 | 14.52 | 0 | – | sg13g2_fill_8 | 3.84 | 14.52 | 0 | – | 1.00 |
| `irqsync_tap` | 0.96 | 3.63 | 0 | – | (none: the kit has no tap cell) | – | – | – | – | – |
| `irqsync_tiehi` | 1.44 | 5.44 | 2 | – | sg13g2_tiehi | 1.92 | 7.26 | 4 | – | 0.75 |
| `irqsync_tielo` | 1.44 | 5.44 | 2 | – | sg13g2_tielo | 1.92 | 7.26 | 4 | – | 0.75 |
